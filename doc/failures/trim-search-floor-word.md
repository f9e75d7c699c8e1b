# Trim search stored the floor of the null

The trim procedure searches the nine bits of the word MSB first and keeps a bit while V_A > V_B. Each pass therefore ends on the floor of its null, not on the nearest word, and the rounded mean of the four passes was still a floor. At typical the four passes ended on 269, 269, 269 and 270 and stored 269 (model bench, signoff sim outside CI), while the model's calibration cycle without noise reads V_A - V_B of +0.601 mV at 269, +0.130 mV at 270 and -0.197 mV at 271, so the null lies at 270.4. One word step is worth up to 0.57 mV of V_A - V_B at fast_hot, 0.4 LSB of DNL and up to 3 dB of SNDR (architecture, Error budget).

## Fix

The procedure now runs sixteen passes, four in each CHOP and ORDER state, takes the mean of their floor words, adds half a step and rounds, halves going up. Where noise spreads the floors about the null, their mean lies half a step below it, so the sum rounds to the nearest word. The model bench at typical now stores 270 for five of its 8 noise seeds and 271 for three, at slow_cold 422 (null at 422.3) for seven and 423 for one, and at fast_hot 84 and 85 for four each, where the null lies within 2 uV of the half step (model bench, signoff sim outside CI).

The rule is unbiased, but the mean of sixteen floors still spreads by about a fifth of a step, so a null near the half can land on either side. In the trim bench at fast_hot (105 C and 3.6 V) the model without noise reads +0.421 mV at word 88 and -0.291 mV at 89 (null at 88.6). Seeds 2, 3, 4, 5 and 8 store 89 there, and seeds 1, 6 and 7 store 88, so the trim bench, which searches with seed 1, judges va_vb at 88. More passes would narrow the spread by the square root of their number.

The fake tester of the procedure's tests moves the null across one step (word 261 plus 0.1 to 0.9) with 0.4 step rms of Gaussian noise on V_A - V_B and 8 seeds. Every stored word lies within one step of the nearest, and every seed lands on it while the null lies more than 0.2 step from the half.

## Offset removed before the search

Averaging the CHOP states cancels the comparator's offset only where V_A - V_B is straight in the word, and the drawn comparator's offset (sigma 5.3 mV) puts each state's null tens of steps away. The procedure therefore measures each CHOP state's offset in LSB with the macro, below B where both forms of a code are one conversion, and shifts the live code of every trial by it (246 calibration cycles against 144). The passes then see at most about half an LSB, and the ORDER states cancel that within the straight part. The model bench judges the search with the comparator's offset at its measured figure and 16 mV (3 sigma) either side. At typical every one of the 24 searches stored 270 or 271, and the nearest word was 271 (|V_A - V_B| of 0.138 mV against 0.187 mV at 270 on the model without noise), stored by 5, 5 and 6 of the 8 seeds (model bench, signoff sim outside CI).

## Still open

Without noise the sixteen floors of one ORDER state are equal, and the rule stores the floor plus one whatever the null's fraction. It is right only for a fraction of at least one half. These cases stay in the tests as listed misses. The model always searches with noise at the comparator's inputs (the follower's 0.17 mV rms on each input at typical, about 0.7 word steps on their difference), so the rule works there, but a rule that is also right without noise needs more than the signs of one calibration code. One way is a last comparison at the stored floor with a calibration code whose two forms differ by half a step in the logic's arithmetic, so that its sign tells on which side of the half the null lies.

A null near the half can land on either side for any noise. On the ideal recursion at an exact word of 420.4 the calibration codes leave V_A - V_B at +0.16 mV on word 420 and -0.19 mV on 421, so the null lies at 420.46, and with 0.15 mV rms of noise only 2 to 4 of 8 seeds store 420, with an offset of plus or minus 20 mV and without one. That case stays in the tests as a listed miss, while every stored word lies within one step.
