# Kickback onto the held input through the comparator's wiring

The kickback is the held input moving while STROBE is high, after the latch has decided. It is
measured by the comparator testbench on the extracted core, against 0.1 mV.

The mirrored draw first placed the input switches next to the SR latch's first stage, and the
gate wires of that stage coupled 0.26 fF to HLD and FOL, which gave 0.36 mV at typical. A
substrate tie between them brought it to 0.065 mV. Once the input switches were gated by CMP_EN,
with their pull-downs and NOR gates at the end of the comparator's rows, the kickback rose to
0.1106 mV at fast_hot (0.0858 mV at typical and 0.0659 mV at slow_cold). It was largest with CHOP
high and the decision low.

## Cause

The pull-downs of xa and xb stood next to the strobe inverter and the output buffer, and the xa
and xb tracks started there and ran across both halves of the latch band. The Metal4 stubs of
strb, q, ob and OUT, which switch at every decision, crossed both of the pair's input nets.
Placing the pull-downs elsewhere in the same band gave 0.1176 mV and 0.1087 mV at fast_hot, and
moved the latch's balance, so the wiring of one band could not keep the decision away from the
inputs.

## Fix

The comparator now has four bands: the latch, the input pair, the inputs with the bias, and the
loads. The latch band alone carries the nets that switch at a decision, and only the pair and
input bands carry xa, xb, HLD and FOL, so the extraction holds no capacitance between a decision
net and any of them. The comparator testbench on the extracted core (run outside CI) gives
0.0135, 0.0126 and 0.0153 mV at typical, slow_cold and fast_hot, with no wrong decision at any
corner.
