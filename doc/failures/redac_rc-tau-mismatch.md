# Tau mismatch too large for one trim word a corner

The first RC network (about 190 kOhm and 1 pF) matched its time constant to about 0.26% of R over 12 mismatch seeds at the typical corner. The 0.5 um by 3.54 um rhigh section gave 0.19% of it, the rppd string 0.17%, and the capacitor about 0.04%. Because the trim word is found once for each corner, a part whose tau is 0.1% off moves V_A - V_B by about 0.3 LSB, and the words of 8 typical samples spread from 261 to 268.

The network now trades R for C by four. The pair is about 45 kOhm (rhigh 5 um by 10.87 um, rppd 16 sections 3 um wide) and the capacitor is 4.1 pF (52.3 um square), so each resistor has about ten times its former area and the string's own delay grows only about twofold. The driver's switches, the end switch and their gate drivers are four times wider, so Ron keeps its share of tau and its temperature coefficient. The ratio of the pair was moved by 0.2% towards rhigh, because wider rppd sections have a smaller share of contact resistance, whose TC1 is -950 ppm/K. The split section of the well under the string moved by 2 um to keep the last digit on its length.

A run of the network alone over 12 seeds at the typical corner (AC impedance at 1 kHz, mismatch models on) gave 0.058% for R, 0.027% for C and 0.068% for RC. The rc testbench gives a drift of 0.29, 0.44 and 0.47% at typical, slow_cold and fast_hot (before: 0.29, 0.42 and 0.46%), and the end_charge testbench a last digit of 6, 2 and 7 ps.
