# Buffer noise at the held level

The buffer may add at most 0.22 mV rms to VOUT at the held level. With the hold open and HLD
at 0.65 V, .noise at VOUT from 100 Hz to 10 GHz read 0.216, 0.207 and 0.228 mV at typical,
slow_cold and fast_hot at 27 C, and 0.256 mV at fast_hot at 105 C. Most of it is white up to
the loop's bandwidth, and about two thirds came from the output stage: the output NMOS, the
PMOS current source above it and the nulling resistor. The output stage's noise at VOUT falls
as the Miller capacitor grows, and the current source's with its gm.

The fix makes XMB, XMT and XM6 8 um long, which lowers the current source's gm and its noise
at the same current, and shortens the nulling resistor from about 20 kOhm to about 15 kOhm.
A 0.94 pF Miller capacitor with a 12 kOhm resistor gave 0.146 to 0.202 mV, but the buffer then
settled too late for the hold at slow_cold (see the note Buffer overshoot at the hold's
opening), so the capacitor stays at 0.79 pF.

| corner | before | present design |
|---|---|---|
| typical, 27 C | 0.216 mV | 0.177 mV |
| slow_cold, -40 C | 0.183 mV | 0.150 mV |
| slow_cold process, 27 C | 0.207 mV | 0.170 mV |
| fast_hot, 105 C | 0.256 mV | 0.210 mV |
| fast_hot process, 27 C | 0.228 mV | 0.186 mV |

The figures come from a scratch deck run outside CI on the schematic, with the buffer's bias
from redac_bias and the 2 pF load. HLD was held at 0.65 V by a 100 MOhm resistor without
noise from the level source, with the hold switch open and FOL at the same level.
