# Search off the nearest word with 3 sigma of offset

The model bench judges the search with the comparator's offset at its measured figure (0.05 mV) and 16 mV (3 sigma) either side, 8 noise seeds each. At slow_cold every stored word lay within one step of the nearest word (422), and the offset left after the shift was at most 0.85 mV, but only 6, 4 and 2 of the 8 seeds stored 422 at the three offsets, against at least 5 (model bench, signoff sim outside CI). Typical (5, 5 and 6 of 8) and fast_hot (8, 8 and 7 of 8) meet the row.

## Cause

The null lies 0.06 step from the half. On the model without noise or offset the calibration codes leave |V_A - V_B| of 0.187 mV at 422 and 0.234 mV at 423, so a bias of a tenth of a step moves most seeds to 423. A trial whose live code is shifted by k nulls V_A - V_B averaged over the held code C and the live code C + k, not at one code. On the model at word 422, V_A - V_B less the residue gap of the logic's arithmetic is +0.15 to +0.21 mV for codes 355 to 383 and +0.26 to +0.31 mV for 384 to 402 (cycle job without noise on the slow_cold parameters, run outside CI). With a shift of 16 codes the passes mix in codes of the upper group. The nulls of the four CHOP and ORDER states without noise lay at 423.14, 422.69, 421.05 and 423.55 with +16 mV of offset (mean 422.61), and at 422.13, 422.76, 421.81 and 423.00 with the measured offset (mean 422.42).

## Attempts

Each attempt ran the 24 searches of the model bench on the same slow_cold parameters, outside CI. The shares are of the measured offset, +16 mV and -16 mV.

1. Held code chosen from its 32 candidates by the residue gap of its own two forms, the live steps' distance from the measured offset and their difference between the forms (the procedure as kept): 0.75, 0.50 and 0.25.
2. Held code chosen so that the residue gaps of the held and the live code cancel in their mean, which is what the two ORDER states null in the logic's arithmetic: 0.75, 0.125 and 0.0.
3. The normal form kept on the calibration code's candidates and only the withheld form shifted, down by k when held (ORDER 0) and up by k when live (ORDER 1), so that the passes null V_B of one code against the mean of V_A a shift either side: 0.625, 0.125 and 0.375. At typical the same variant gave 0.625, 0.875 and 1.0.

The row stays open with 0.25. The shift cannot stay on one code, because the live code moves by whole codes, and V_A - V_B on the model differs by about 0.1 mV between codes 16 apart. Offset storage in the comparator (both inputs on FOL in clock 18) would keep the calibration code on both inputs and remove this part of the error.

With the comparator drawn by hand the clean-clone run at commit 59bc1a1 put 4, 6 and 7 of the 8 seeds on the nearest word 271 at typical (measured offset, +16 mV, -16 mV), 6, 5 and 4 on 422 at slow_cold, and 8, 8 and 7 on 85 at fast_hot. At typical the seeds that missed all stored 270, one step below, with the offset at its nominal figure, so the null there also lies near the middle of a step.
