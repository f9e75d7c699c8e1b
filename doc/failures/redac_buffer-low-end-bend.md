# Buffer transfer bent at the bottom of the span

The output's true bottom is about 0.24 V, because the end switch's opening steps RCN about
7 mV below VREFL. With the input pair's wells on its sources, VOUT - HLD of the buffer fell
from -1.03 mV at 0.40 V to -3.02 mV at 0.24 V at fast_hot, and departed from the straight line
through its ends over 0.24 to 1.25 V by 1.66 mV at 3.6 V and 1.60 mV at 3.0 V (0.27 mV at
typical, 0.07 mV at slow_cold). That is up to 2 LSB of endpoint INL on VOUT. The buffer_loop
bench missed it, because it measures the differential gain at 0.25 V, and the error came from
the pair's common-mode range. The pair's drains sit at the NMOS mirror's gate voltage (0.72 V
on the diode side at fast_hot and 0.24 V in), which is more than the gate plus the PMOS
threshold allows for saturation.

The buffer_line bench now sweeps HLD through the tracking hold from 0.24 to 1.25 V into the
2 pF load at AVDD of 3.0, 3.3 and 3.6 V and prints the largest departure from the line.

| attempt | buffer_line_mv, typical, slow_cold, fast_hot | why it was left |
|---|---|---|
| folded-cascode first stage, 5 uA tail into 4.2 uA sinks, 1.6 pF Miller capacitor | 0.001, 0.000, 0.006 | the settle bench failed (see the note Folded buffer too slow for the track) |
| folded cascode with 8.6 uA sinks above a 7.5 uA tail, 1.0 pF | not run | 41.6 uA at typical, 60 degrees of phase margin at fast_hot, 0.225 mV of noise at fast_hot |
| present design, pair's wells on AVDD | 0.010, 0.005, 0.038 | |

The first row comes from a DC sweep of the same circuit in a scratch deck, and the last from
the buffer_line bench through `signoff sim`, both run outside CI on the schematic. With the
wells on AVDD the body effect raises the pair's Vsg by about 0.7 V at 0.24 V in, and the pair
stays saturated down to the bottom at every corner without extra current. The supply moves VOUT - HLD by 0.03 to 0.07 mV between 3.0 and 3.6 V,
as an offset and a gain that the line takes up.
