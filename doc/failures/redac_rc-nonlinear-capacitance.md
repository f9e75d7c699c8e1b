# Nonlinear capacitance on RCN

The capacitance on RCN changed by 0.57% over 0.25 to 1.25 V with the end switch closed (rcn_cap testbench, typical), against 0.5%. Removing devices one at a time in that testbench showed that the capacitor itself changes by 0.004%, and that the end switch and its dummy share the rest. The dummy had source and drain on RCN with 16 fingers, so most of its junction area sat on the node.

Attempts, each at the typical corner on the 4.1 pF network:

1. The dummy replaced by a cap_cmim from the inverted END onto RCN: 0.35% closed, but the step on RCN at the opening then has a slope of 44 mV/V, a gain error of 4.4%, and sits 50 mV below the level at 0.25 V.
2. A long dummy with the same gate area (24 um by 1.5 um, 4 fingers): 0.42% closed, 0.46% with the switch open, and the step at the opening is -7.8 to -7.0 mV over the span, flatter than before (9 mV/V).
3. Lengths from 1.35 to 2.4 um moved the step by 5 mV for each 0.1 um, so the length sets the offset and the width sets the junction area.

The second is in use. The figure is 0.39, 0.42 and 0.48% at slow_cold, typical and fast_hot (project row rcn_nonlinear_cap). With the switch open it reaches 0.52% at fast_hot, which shapes no digit, because RCN keeps its charge once the switch is open.
