# Shift chosen per trial word made V_A - V_B jump

The offset that the procedure measures is a fraction of an LSB, and the live code moves by whole codes. A version of the procedure chose, for each trial word, the whole shift on either side of the measured offset whose live steps (from the residues of both forms in the logic's arithmetic) came nearest to it. Where the measured offset lay near a half code, the choice flipped between the two whole numbers from one trial word to the next, so the offset that the passes saw jumped by one LSB (about 2.7 word steps at typical) across the words of one pass, and V_A - V_B was no longer monotonic in the word. On the stand-in tester of the tests (null at 261.65, no noise, no offset) the passes of ORDER 0 ended on 261 and those of ORDER 1 on 258, and the stored word was 260 against a nearest of 262.

## Fix

Each CHOP state takes one whole shift, the measured offset rounded with halves going up, for every trial word of its passes. Only the held code is still chosen by the residues, from its 32 candidates, so that both forms' live steps lie nearest the measured offset and the held code's two forms nearest each other. The listed misses of the procedure's tests without noise are again exactly the fractions below one half.
