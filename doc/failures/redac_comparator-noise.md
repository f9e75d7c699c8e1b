# Comparator preamplifier noise

The first preamplifier had a 10 um by 2 um pair on each side and 75 fF loads. Its gain was 5 and
its bandwidth 20 MHz, and .noise gave 144 uV rms at the input, against 100 uV. The pair ran in
strong inversion, so its transconductance was only about 70 uS for 10 uA.

Each side now has two 20 um by 1 um devices, close to weak inversion at the same current and the
same 40 um2 of gate area, and a capacitor on each output sets an 8 MHz pole. With the loads
that the fast and hot corner later required (51 kOhm and 0.36 pF), the estimate is 71 uV rms at
the typical corner, 57 uV at slow and cold and 89 uV at fast and hot. The pole still settles
well within the 1.9 us before the strobe.
