# Folded buffer too slow for the track

A folded-cascode first stage was the first cure for the bend at the bottom of the span. Its
PMOS pair fed two 4.2 uA NMOS sinks at about 0.3 V, with cascodes and a PMOS mirror above
them, from a 5 uA tail. To keep the noise low it had a 1.6 pF Miller capacitor. Its transfer
was straight within 0.006 mV, and it gave 87 to 90 dB of loop gain and 76 to 79 degrees of
phase margin, but the settle bench failed at typical and slow_cold. VOUT at the end of a frame
was 1.1 mV (typical) and 2.8 mV (slow_cold) from the same code one frame later.

There were two causes. The stage slews at the sink current into the Miller capacitor, 2.6 V/us
against 9.5 V/us before, so a falling full-scale step was still slewing when the hold opened.
And while the pair steered all of the tail into one sink smaller than the tail, that side's
drain rose towards the tail node and put the pair in triode. Its gate-drain charge then came
off HLD after the opening, and HLD lost 8.5 mV in the settle bench at typical.

A folded stage with sinks above the tail keeps the pair saturated, but the sinks then carry
twice the tail for the same slew. It needed about 41.6 uA at typical against 36.9 uA (at the
buffer's supply pin, bias current included), and its phase margin fell to 60 degrees at
fast_hot. The present buffer keeps the mirror-loaded pair and moves the pair's wells to AVDD
instead (see the note Buffer transfer bent at the bottom of the span).
