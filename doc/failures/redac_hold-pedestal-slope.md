# Hold pedestal changed over the span

The first hold had dummies of exactly half the width of each switch. Its pedestal was within
the 0.5 mV budget, but it went from -0.26 mV at 0.25 V to +0.03 mV at 1.25 V at the typical
corner, a change of 0.29 mV against the budget of 0.1 LSB. The NMOS switch carries most of the
channel charge at the low end, and less than half of that charge reaches HLD, because FOL is the
low-impedance side, so a half-width NMOS dummy takes back too little.

The fix widens the NMOS dummy to 0.8 um (0.8 of its switch) and the PMOS dummy to 2 um (the full
width of its switch). In the hold's own test, with the follower driving it and the buffer as its
load, the pedestal is 0.09 to 0.22 mV and changes by at most 0.05 mV over 0.25 to 1.25 V at the
typical, slow_cold and fast_hot corners.
