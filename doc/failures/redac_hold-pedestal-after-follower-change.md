# Hold pedestal after the follower was made faster

After the follower was given a smaller input pair, a 0.33 pF Miller capacitor and a larger
output stage, the hold pedestal went from 0.26 mV at 0.25 V to 0.13 mV at 1.25 V at the
typical corner, a change of 0.13 mV against the budget of 0.1 LSB (0.098 mV). The settle
bench showed the same, 0.25 to 0.27 mV after code 0 and 0.12 to 0.14 mV after code 1023. The
dummies had been sized with the earlier follower, and the share of the switch charge that
goes to FOL rather than HLD follows the follower's output impedance.

The NMOS dummy was narrowed from 0.8 um to 0.7 um. A testbench with the follower driving the
hold and the buffer as its load, at 0.25, 0.5, 0.75, 1.0 and 1.25 V, then gave these figures
(the pedestal is HLD 100 ns after the opening less FOL before it, the droop is the change of
HLD over the next 2 us):

| corner | pedestal | change over the span | droop in 2 us |
|---|---|---|---|
| typical | -0.03 to -0.07 mV | 0.041 mV | under 0.001 mV |
| slow_cold | -0.04 to -0.08 mV | 0.041 mV | under 0.006 mV |
| fast_hot | -0.03 to -0.08 mV | 0.051 mV | 0.011 to 0.031 mV |

A 0.6 um dummy gave -0.28 to -0.34 mV at the typical corner, so the pedestal moves by about
0.3 mV for each 0.1 um of the NMOS dummy and must be checked again whenever the follower's
output stage changes.
