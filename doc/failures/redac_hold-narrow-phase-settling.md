# Held level late in the narrow phase

With the narrow path, the hold tracked through its wide switch for the first 100 ns after HOLD
fell in clock 17, and through the narrow path alone for the last 100 ns, from the falling edge in
clock 18 to the opening in clock 19. HLD must be within 0.1 LSB (0.1 mV) of the follower's final level at the opening
edge, and FOL within 0.1 mV about 175 ns after the end switch opens (architecture, Error budget).
The follower_settle testbench prints both at slow_cold: FOL 75 ns before each opening
(follower_early_mv) and HLD at it (hold_settle_mv), each against the final level of FOL - RCN
with the hold open.

At slow_cold both are missed by far:

| follower and narrow path | FOL at the opening | FOL 75 ns before it | HLD at the opening |
|---|---|---|---|
| 8 um pair, 8 uA, 0.33 pF, 14 kOhm with a 0.5 um and 1 um switch | 0.006 mV | 3.41 mV | 1.59 mV |
| 8 um pair, 8 uA, 0.49 pF, 10 kOhm with a 1 um and 2 um switch | 0.579 mV | 10.77 mV | 3.07 mV |
| 4 um pair, 7 uA, 0.33 pF, 10 kOhm with a 1 um and 4 um switch | 0.097 mV | 5.88 mV | 1.23 mV |

When the wide switch opens, 100 ns into the track, FOL is still 4 to 20 mV from its final level
after a full-scale step, and the wide switch kicks it by a further 7 to 14 mV. The narrow path
alone has a time constant of 28 to 30 ns at slow_cold (an AC run of the hold cell), but HLD
closes on FOL far more slowly than that, and after the opening HLD stays 0.9 to 1.2 mV above
FOL's final level for both step directions, where the pedestal testbench reads about 0.1 mV.
A wider PMOS in the narrow path did not change this (1.48 mV against 1.47 mV), and in a DC
solution HLD and FOL agree. The cause is the follower's ringing on the hold capacitor's
charge past the wide phase, and the buffer's input, which returns current into HLD through the
10 kOhm while it slews. The hold now tracks from the end switch's opening (note on the held
level after a full-scale step).

The row that was met before (FOL within 0.1 mV at the opening, 250 ns after the end switch)
still holds at slow_cold with the kept design, at 0.097 mV.
