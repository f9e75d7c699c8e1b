# Preamplifier start-up kick on the held input

With CMP_EN low the preamplifier tail sits at VSS, so that it draws no current and has a DC path.
When CMP_EN rises, the tail climbs by about 2 V and the gate capacitance of the input pair
couples the step onto INP. On the 2 pF hold node this moved the held value by 38, 60 and 91 mV
at common modes of 0.25, 0.75 and 1.25 V, and it stayed there until CMP_EN fell again, which
took it back to within 0.04 mV.

The comparator cannot avoid the step while it must draw no current when idle. CMP_EN must
therefore rise while HLD still tracks, that is before HOLD opens in the frame whose value is
held, so that the follower absorbs the step. The comparator testbench drives it that way, and its
held input starts to hold only 0.9 us after CMP_EN rises.
