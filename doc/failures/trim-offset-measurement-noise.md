# Offset measurement of four searches left up to 1.1 mV

The procedure measures each CHOP state's offset as the floor of a sign search of the live code over 64 codes, and takes the mean of the middles of several searches. With four full searches at the word of the short round, the budget arithmetic on the ideal recursion (40 seeds, 0.25 mV rms of noise on each comparison, 0.3 mV of pedestal, exact words 64.3 to 422.2, offsets from -16 to +25 mV) left up to 1.11 mV of offset at the stored word, against the row's 1.0 mV. Four floors of the same code happen in a few percent of draws when the offset lies near a code's middle, and then the mean is off by half a code. A second short round and measurement, which removes the error of the live step's scale, did not lower the worst case (1.07 mV).

## Fix

The measurement at the word of the short round now runs eight searches: one over the whole span and seven over the eight codes around its floor (three cycles each). The worst offset left in the same arithmetic fell to 0.87 mV at 0.25 mV of noise and to 0.76 mV at 0.45 mV, with every stored word within one step of the nearest, for 102 cycles on top of the 144 of the passes. Without noise the floors cannot tell the two halves of a code apart, so up to one LSB (0.98 mV) can remain there.
