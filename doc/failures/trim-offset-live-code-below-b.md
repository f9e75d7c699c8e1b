# Shifted live code fell below B and lost the comparison

The trim procedure takes the comparator's offset off the live code of each trial, so that each CHOP state's null stays near the true word. In the first version the held code was the calibration code C of the trial word, and the live code C + k. With a negative shift the live code fell below B for most trial words. In ORDER 0 the live code is converted in the normal form, and below B that form has no digit 15, so both inputs of the comparator carried the same form and the decision saw only the shift, not V_A - V_B. On the ideal recursion (8 seeds, 0.3 mV of noise, 0.3 mV of pedestal) passes ended up to 24 steps from the null, and with an offset of -10 or -20 mV at typical only 1 or 2 of 8 seeds stored the nearest word.

## Fix

The held code of a trial is chosen from B - k to B - k + 31 when the shift k is negative, so that the live code keeps digit 15 in the normal form. In ORDER 1 the live code is converted in the withheld form, which is the same conversion below B, so no code is lost there. On the same cases every stored word then lay within one step of the nearest word.
