# Sign-off run over its 30 minutes

A clean clone's `.ci/run` took 44 minutes (2645 s) on 8 cores at commit 51718dc, against the 30 minutes that it must stay within.

## Cause

The run folders of that run show where the time went. Each run of a bench takes about twice its own CPU time, because signoff starts 12 runs of signoff/redac.toml and 6 of signoff/redac_core.toml at once on 8 cores, so the spec phase is bound by the CPU time of all runs together. The rc bench was the largest part of it: 9 runs (6 in signoff/redac.toml, 3 in signoff/redac_core.toml) of 300 to 370 s of CPU each, for twelve transients of 2.3 us at twelve temperatures on the extracted core. The comparator's slow_cold run (584 s) was the last to end, with most cores idle for its last 330 s, because signoff starts the benches in the order of the rows and the comparator's rows came late. The planted follower fault reruns the model bench at three corners, two at a time, and its nine points ran in turn, so that phase took 624 s alone.

## Fix

- The rc testbench runs seven temperatures (-40, -20, 0, 27, 50, 80 and 105 C) and stops 50 ns after the end switch opens. Tau is lowest near 35 C and rises on both sides, so the ends of the range set the drift. At typical it reads tau_drift 0.2897% at 3.0 V as the twelve temperatures did, in 143 s for both supplies instead of about 290 s.
- The model bench measures its nine points in three worker processes, so it takes about 150 s when cores are free (173 s at typical beside other runs, against 410 s), with the same figures.
- The project's own rows start with the comparator and end_charge, the longest runs.
- The power bench now routes the logic with the stock flow itself, which adds about 700 s of CPU time (two threads for about 400 s) beside its own transient.

## After the searched word everywhere

The clean-clone run at commit 0a469c1 took 2989 s for the tests and signoff (50 minutes), of which the spec phase took 2389 s and the fault check 461 s. Three changes added CPU time, each for a row that needs it. The trim bench's 27 runs each measure the corner's full parameters and search sixteen passes (119 to 155 s each, against 65 to 72 s), the convert bench measures its corner's parameters and searches its own word (662 to 685 s, against 483 to 540 s), and the model bench measures each point's stage curves and judges every word that 8 seeds store (761 to 777 s of CPU, against 427 to 433 s). Nothing is cached between benches, so every run of the nominal part's parameters is repeated in each of the trim bench's mismatch samples. A trim bench that measures the nominal part once for its eight samples is the next step, and it needs a rule for what may be shared between the runs of one bench.

## After the offset measurement in the search

The clean-clone run at commit 59bc1a1 took 5090 s, with two benches run beside it for about 35 minutes. Its spec phase took 3507 s and the fault check 1347 s. The search now measures the comparator's offset first (246 calibration cycles instead of 144), and the model bench judges it with the offset at three values for 8 seeds, 24 searches where there were 8. The model bench took 1195 to 1298 s of CPU a corner, and the planted follower fault, which runs the model bench again at each corner, grew with it. The searches still run one after another in each model run.

The clean-clone run at commit cc512d3, with nothing run beside it, took 4611 s for the tests and signoff and 4629 s in all. Its spec phase took 3274 s and the fault check 1160 s.
