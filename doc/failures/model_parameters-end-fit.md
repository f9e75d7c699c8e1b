# Block parameters that did not meet the frames

The model's RCN with the fitted parameters missed the four transistor frames by up to 0.42 mV at
the typical corner, although three parameters (last_digit_s and the two end steps) are fitted to
four frames. The residual had the one shape that three parameters cannot absorb, which pointed at
tau rather than at the end of the frame.

The relaxation fit used the wrong sign for the capacitance term of a falling relaxation, so tau_low
came out 0.5% high whenever the capacitance on RCN changes with the level (-0.44% per volt here).
With the fit corrected, tau_low and tau_high agree within 0.01% and the frames are met within
0.13 mV. The test of the fit now covers both directions and both signs of the coefficient.
