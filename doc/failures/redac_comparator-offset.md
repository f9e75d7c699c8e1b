# Comparator offset above its budget

The comparator_offset testbench bisects the input difference at which the decision flips, at common modes of 0.25, 0.75 and 1.25 V, over 8 mismatch samples at the typical corner. The offset before chopping came out with a sigma of 1.9 mV, so 3 sigma is about 5.7 mV against the block budget of 5 mV. The earlier figure of 3.9 mV was a hand estimate from the input pair alone.

A DC sweep of one sample showed why. The preamplifier's gain is only 6, and its own offset (pair and loads) was 0.63 mV of the 7.5 mV that sample showed, so most of the offset comes from the StrongARM latch behind it. The gain cannot rise much, because the load resistors must keep the output near 0.5 V for the input pair to stay saturated at 0.25 V, which caps gm R near 0.5 V times gm/Id.

Attempts on that sample (7), each with the same mismatch draw:

1. Input pair 20 um by 2 um instead of 1 um: offsets about twice as large over all 8 samples, because the lower gm lets the latch dominate further.
2. Latch devices with 4.4 times their area: 7.5 mV became 5.3 mV, and with the reset devices also 4 times larger 4.4 mV. Over 8 samples sigma was then 2.5 mV, which is no better within the spread of 8 samples.
3. Latch devices with 17.6 times their area and the larger reset devices: 3.6 mV on the same sample.

Averaging the words of both CHOP states cancels such an offset only where V_A - V_B is straight in the word, which it is not 10 or more steps from the null. The trim procedure therefore measures the offset in LSB with the macro before the word search and shifts each trial's live code by it (row comparator_offset judges what is left, on the model bench). On the comparator drawn by hand (commit a055596, comparator_offset testbench at typical outside CI) the 8 samples read 4.43, 6.04, 3.07, -0.78, 5.79, -5.86, 3.33 and 1.09 mV (sigma 3.96 mV) and the nominal core 0.02 mV, so the latch's mismatch, not its wiring, sets the spread. The raw row stays open in signoff/pending as comparator_offset_raw. A second gain stage ahead of the latch would shrink it.
