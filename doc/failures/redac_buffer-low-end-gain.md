# Buffer loop gain at the bottom of the span

The first buffer used a 40 um by 2 um output NMOS. At 0.25 V out its drain sits close to its
saturation voltage, and the loop gain fell to 79 dB at the typical corner and 67 dB at
fast_hot, against the budget of 80 dB. The fix lowers the device's current density with a
100 um by 2.5 um device, which gives 85 dB at typical and 78 dB at fast_hot. The nulling
resistor was raised to about 20 kOhm to keep the phase margin above 70 degrees with the larger
gate on the first-stage output.
