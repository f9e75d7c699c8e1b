# Follower input kickback onto RCN

The first follower had its PMOS input pair on RCN directly. When the hold starts to track at
16.5 T, the 2 pF hold capacitor pulls FOL towards the previous output, the pair slews and its
common source node moves by several hundred millivolts. The gate-source capacitance of the input
device couples that move onto RCN (54 mV at first), and the part of it that has not recovered
when the end switch opens at 17 T stays on the floating capacitor. In the settle bench at the
typical corner RCN then differed by 3.8 mV between a frame that followed a full-scale step and
the same code repeated, which is about 4 LSB of history-dependent error.

The fix puts a PMOS source follower with a fixed bias current in front of each input of the
amplifier (XSI on IN, a matched XSF on the feedback side) and moves the differential pair behind
them. RCN now sees a gate whose bias does not depend on the amplifier's state, and the difference
between the two frames fell to under 0.01 mV in the follower's own frame test.
