# Model rows judged at one noise seed

The model bench searched the word once, with noise seed 1, and judged INL, DNL and SNDR at that word alone. The noise at the comparator's inputs moves the stored word by a step from one seed to the next, so a met row could rest on one lucky draw. At fast_hot, for example, seeds 1, 2, 6 and 7 store 84 and the others 85, and the two words differ by 0.16 dB of SNDR and 0.37 LSB of INL over temperature.

## Fix

The bench now runs the search for 8 fixed noise seeds (1 to 8), prints the word of each seed, and judges INL and DNL (noise off) and SNDR (noise on) at every word that a seed stored. Each row takes the worst of those words, and the bench names the word that gave it. The sine is converted once for each word found, with the noise of the first seed that stored it, and the record without noise (sndr_silent_db) is read from the transfer at 27 C and 3.3 V, since the model without noise keeps no state from one frame to the next.

The convert bench and the trim bench take their word from the same search with seed 1, on the parameters that each measures in its own run, so that the function rows and va_vb judge the word that the product stores.

Model bench, signoff sim outside CI, with the sixteen-pass search:

| corner | words (seeds) | inl_lsb | dnl_lsb | dnl_temp_lsb | sndr_db | sndr_silent_db | cpu_s |
|---|---|---|---|---|---|---|---|
| typical | 270 (1, 2, 5, 6, 8), 271 (3, 4, 7) | 1.9475 | 0.6427 | 1.5017 | 56.269 | 59.305 | 552.3 |
| slow_cold | 422 (all but 4), 423 (4) | 2.5062 | 0.5904 | 1.2116 | 55.908 | 57.925 | 568.1 |
| fast_hot | 84 (1, 2, 6, 7), 85 (3, 4, 5, 8) | 2.6775 | 0.6794 | 3.2742 | 55.689 | 59.548 | 637.5 |

With one seed and four floor passes the bench took 458.9 s at typical. The model's own part grew from about 50 s to about 130 s, for 8 searches of 3 s, nine transfers of 4 s for each word found and one noisy sine of 15 s for each word, and the nine points' block decks still take the rest.
