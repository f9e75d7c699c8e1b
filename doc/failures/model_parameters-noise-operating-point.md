# Noise operating point of the driver

The noise testbench needs the driver to hold a high digit with the end switch closed, so that RCN
sits at VREFH through the resistor. With CK held static, one latch of each driver register holds
its state, and the operating point has no way to choose it. Nodesets on the register nodes did not
hold: the first Newton solve failed, gmin stepping released them, and the operating point came out
with the reference switches off and RCN near 0.14 V.

A short transient now loads the registers with two clock edges and runs for 2 us. The voltages of
every node at its end are given to the noise testbench as nodesets, so that the first Newton solve
converges on the same state. The noise testbench checks that RCN is within 5 mV of VREFH and that
the end switch's gate is high, and fails otherwise.
