# Buffer overshoot at the hold's opening

To lower the buffer's noise, the Miller capacitor was raised from 0.79 to 0.94 pF with a
12 kOhm nulling resistor. The loop kept 65 to 69 degrees of phase margin, but the settle bench
failed at slow_cold. After the rising full-scale step VOUT ended its frame 0.67 mV from the
same code one frame later, against the band of 0.49 mV.

The rising step is limited by XM6's current into the load, and the larger capacitor slows the
loop's recovery from it. At slow_cold VOUT was still 32 mV above its final level when the hold
opened, 200 ns after tracking began. While the overshoot decayed, the input pair's gate charge
pulled HLD 0.6 mV above FOL through the switch, and the hold kept that error. The next frame,
without a step, held the correct level.

The fix keeps the capacitor at 0.79 pF and takes the noise from longer bias devices and a
15 kOhm nulling resistor instead (see the note Buffer noise at the held level). The settle
bench then reads 357 ns at slow_cold, and the rising frame ends 0.37 mV from the next one.
