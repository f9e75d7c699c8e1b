# Wrong decisions at fast and hot

At the fast_hot corner the comparator testbench counted wrong decisions against the 0.5 mV
overdrive. Two faults were found, one behind the other.

First, the 75 kOhm loads put the preamplifier outputs near 0.81 V. At a common mode of 0.25 V the
input pair's sources sit only 0.9 V up at 105 C, so the pair fell into triode and the gain dropped
from 8 to 1. The loads are now 51 kOhm, which puts the outputs near 0.5 V, and the gain is 5.3 to
6.4 over every corner and common mode. The load capacitors grew to 0.36 pF to keep the 8 MHz pole.

Second, with CHOP at 0 every decision then came out opposite to the previous one. The SR latch
loaded op and on directly, and its gate capacitances depend on the stored state, so the
StrongARM started each decision unbalanced. Two small inverters now buffer op and on, and the
latch is a NAND pair driven from them. All 18 decisions are right at the three corners.
