# Wires of the RC network coupled to the comparator

The first floorplan put the resistor string, the charge capacitor, the comparator's load
resistors and its two load capacitors into one band, with every row starting at the left and
every track running to the trunks at the right. The tracks of DRV, RCN and r16 then ran some
200 um beside those of the preamplifier outputs. The extraction gave 44 fF from DRV to each of
pa and pb, 37 fF from r16 to pa and 27.5 fF from RCN to DRV. On the extracted core the rc
testbench measured tau at 216.3 ns at the typical corner, against 191.8 ns on the schematic
(the network as sized before its resizing for matching).

The RC network now has its own band next to the driver, every row is flush with the trunks,
the nets DRV, RCN and r16 keep 1.5 um from other tracks and trunks, and the load resistors are
turned so that their VSS ends take the long way. With the resized network the wiring adds 38 fF
to RCN, and the capacitance on RCN is 4.400 pF on the extracted core against 4.351 pF on the
schematic (typical, 27 C, 0.75 V, both switches open).

A later floorplan put the trunk of r16 beside that of the driver's clock phase ckb, 0.7 fF
apart. Each clock edge then stepped RCN by about 0.5 mV through the closed end switch, and the
rc testbench on the extracted core failed its fit ("the window is not a single exponential") in
5 of its 6 runs. The trunks of the RC network now stand last in the spine, r16 between the AVDD
and VSS trunks and RCN outermost, which leaves 0.03 fF from r16 to either clock phase.
