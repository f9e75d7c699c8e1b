# Follower class AB bias on a quasi-floating gate

The follower needs more pull-down current than its quiescent output current while it recharges
the hold capacitor, so the second cut drove the output NMOS through a coupling capacitor from the
first-stage output, with its DC level set by two back-to-back pseudo-resistor PMOS devices. The
transients were good at the typical and fast corners, but at slow_cold the pseudo-resistors carry
only femtoamperes. The operating point did not converge, ngspice went on with the last iterate,
and the output stage sat at 180 uA. A real chip would also hold whatever level start-up left on
that gate for seconds.

A kit resistor in place of the pseudo-resistors defines the level, but every value that fitted
(100 to 300 kOhm) left a tail of 1.3 to 3.9 mV at 19.5 T, because charge leaks through it during
the slew. Driving the NMOS from a copy of the first-stage current settled no better and lost
phase margin.

The fix is a floating class AB control between the two output gates (XABP and XABN, biased by
replica stacks), which keeps both output devices on a DC-defined quiescent current of 8 uA and
pushes either one hard while the amplifier slews.
