# Trim bench over its CPU budget with the search on the model

The trim bench takes its word from the radix search on the real-number model. With the block simulations of the nominal part added in front of the whole-macro run, one run took 245 to 286 s of one core against 240 s (typical, nominal part and mismatch sample 1). The block simulations added 56 to 92 s, the whole macro on transistors took 174 to 191 s, and the model's own part about 2 s.

## Fix

The trim bench first measured only the RC path's parameters (one frames deck of 6 us, about 50 s), since the passes of the search cancel the comparator's offset and the bench compares the model with its noise off. It converts the calibration code in both forms on the core with its follower, hold, buffer and enabled comparator, driven by the logic's controls at the logic's edges, instead of the whole macro with the logic in d_cosim. At typical and word 270 the two decks gave FOL levels within 7 and 62 uV of each other, and the core deck took 46 s against 174 to 191 s. One trim run now takes 80 to 100 s of one core (signoff sim, every corner and sample).

## Full parameters for the search

A search with the comparator's offset and noise at zero is not the search that the product runs, and it hides what the offset and the noise do to the word. The trim bench now measures every block parameter of the nominal part (frames, comparator, noise) and runs the same sixteen-pass search as the model bench and the convert bench. The comparator and noise decks add about 20 s, and the search of sixteen passes 3 s. At typical one run took 94 to 126 s of one core (signoff sim outside CI, the nominal part and 8 mismatch samples), against 77 to 95 s with the RC path alone, within the 4 minutes allowed.
