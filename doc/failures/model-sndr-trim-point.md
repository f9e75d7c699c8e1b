# SNDR at the trim point on the model

The model bench converts a full-scale sine of 41 cycles in 4096 samples at 27 C and 3.3 V, with the word that it searched there and the noise of the RC network, the follower and the buffer from .noise added as seeded sequences. SNDR falls short of 56 dB at every corner. The model says why: with the noise off, the same record reads 59 to 60 dB, and the held level's noise from the follower, 0.30 to 0.36 mV rms (0.3 to 0.37 LSB), costs about 3 dB.

The hold switch and the 2 pF hold capacitor set the bandwidth of that noise, about 23 MHz of noise bandwidth. The follower's noise comes from its input side, not its output devices. Per-device .noise at HLD at typical (1.25 V, 357 uV rms from the follower as the hold samples it) gives the input source followers 25% of the power, their current sources 12%, the input pair 13%, the mirror 12%, the class AB control and its replica stacks 27%, the zero resistor 3% and the output devices 1%.

The noise figures of attempts 1 to 3 were measured with the buffer's .noise taken at an HLD that floated with the hold open (82 mV at typical, 5 mV at slow_cold, 0.50 V at fast_hot). With HLD at its held level in the middle of the span each held sample carries about 0.44 mV rms at typical, so the record needs less noise than these attempts assumed.

Attempts, each with the model bench at typical unless named:

1. The first model, without the skew of DRV's edges: 55.98 dB, with DNL 0.94 LSB at the same word. One word either way moved SNDR by 0.6 dB, because the follower's noise moved the mean of the four passes across a half step.
2. The driver's edges made to meet (note on DRV rising later than it falls), which brought the DNL after trim to 0.89 LSB: 55.64, 55.04 and 55.69 dB at typical, slow_cold and fast_hot.
3. Both hold switches and their dummies at half width, to halve the noise bandwidth: the follower's share fell only to 0.30 mV and the buffer's to 0.07 mV, and SNDR rose to 56.38 dB, but the follower then settled only to 0.29 mV at slow_cold against 0.1 mV (bench follower_settle), the hold testbench found no operating point at slow_cold, and DNL rose to 0.92 LSB. The change was taken back.

## At the searched words

The bench now converts the sine at each word that the search stores for 8 noise seeds, and prints the record without noise beside it (sndr_silent_db, quantisation included). The search stores the nearest word (note on the trim search's floor word). The figures below come from the model bench, run with signoff sim outside CI, before the follower's, hold's and buffer's curves entered the model:

| corner | words (seeds) | SNDR at the worst word | without noise | SNDR at the other word | without noise |
|---|---|---|---|---|---|
| typical | 270 (1, 2, 5, 6, 8), 271 (3, 4, 7) | 56.27 dB at 270 | 59.31 dB | 56.52 dB | 59.73 dB |
| slow_cold | 422 (all but 4), 423 (4) | 55.91 dB at 422 | 57.93 dB | 56.40 dB | 58.84 dB |
| fast_hot | 84 (1, 2, 6, 7), 85 (3, 4, 5, 8) | 55.69 dB at 84 | 59.55 dB | 55.85 dB | 59.91 dB |

The model without noise puts the null at 270.4, 422.3 and 84.5 (V_A - V_B on the calibration cycle at the words either side), so every seed stored the nearest word or its neighbour, and at fast_hot the two lie within 2 uV of a half step. At typical the nearest word reads 0.6 dB more than the floor word 269 of the earlier search and meets the 56 dB row, but slow_cold and fast_hot still miss it, and every corner stays 1.2 to 1.8 dB under the 57.5 dB aim. Without noise the record misses the 59.7 dB aim at typical and slow_cold by 0.4 and 1.8 dB, so the static error of the transfer at 27 C is too large there as well as the noise.

The row sndr stays open after these attempts. More output current would not help, since the output devices make 1% of the sampled noise. Meeting the row needs less noise from the follower's front end and bias branches, and a narrower noise bandwidth as the hold opens, at the same settling.

## With the narrow hold phase

The fix that met the row is in the follower and the hold: the follower's input source followers are twice as wide at 2.5 uA each, and the hold tracks through a narrow path (a small switch in series with 10 kOhm of rppd) for its last 100 ns, after NARROW opens the wide switch. The noise of each held sample fell from 0.44 to 0.248 mV at typical (0.173 mV from the follower, 0.178 mV from the buffer), and the model took the follower, the hold and the buffer as curves. The clean-clone run at commit 0a469c1 read SNDR of 57.59, 56.65 and 57.86 dB at typical, slow_cold and fast_hot at the worst word of the 8 seeds, and 59.08, 57.69 and 59.58 dB without noise. The 57.5 dB aimed at is missed at slow_cold, and the record without noise misses 59.7 dB at every corner, because the static error of the transfer at 27 C (INL 0.8 to 1.0 LSB at slow_cold) sets it there.
