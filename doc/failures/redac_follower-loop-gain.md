# Follower and buffer loop gain at the bottom of the span

The block budgets ask for at least 80 dB of loop gain, over 0.2 to 1.3 V for the follower and
over 0.25 to 1.25 V for the buffer. Both amplifiers meet it in the middle and at the top of
the range and miss it at the bottom, worst at fast_hot.

The cause is the same in both. Near the bottom of the range the output NMOS has only 0.2 V
(follower) or 0.25 V (buffer) across it, close to its saturation voltage at 105 C (0.19 V in
both). Its output conductance then rises to 6 to 10 uS, and the output stage gives only 25 to
35 dB. The buffer's PMOS input pair also runs with only 0.26 to 0.33 V across it at 0.25 V,
because its drains sit at the NMOS mirror's gate voltage. A cascode on the follower's input
pair has no room at AVDD = 3.0 V with inputs up to 1.3 V, because the first-stage output sits
at AVDD less the output PMOS's gate voltage (1.9 V at slow_cold).

Follower, loop gain at 0.2 V (typical, slow_cold, fast_hot), from the follower_loop bench with
0.2, 0.75 and 1.3 V:

| attempt | 0.2 V | phase margin, worst |
|---|---|---|
| first design (8 um output NMOS) | 75.0, 78.9, 67.1 dB | 65.6 degrees |
| output NMOS 16 um, faster loop | 76.5, 79.6, 69.5 dB | 50.6 degrees |
| output NMOS 32 um | 75.3, 77.3, 69.3 dB | 60.6 degrees |
| output NMOS 48 um by 2 um | 77.9 dB (typical), 70.5 dB (fast_hot) | 51.1 degrees |
| input pair 6 um by 4 um | 74.6 dB (typical), 66.7 dB (fast_hot) | 51.7 degrees |
| present design | 73.2, 76.4, 65.8 dB | 62.9 degrees |

The present follower gives 82.8 to 84.5 dB at 0.75 and 1.3 V. Every step that raised the gain
at 0.2 V put a pole on the output NMOS's gate or on the pair's gate and cost the phase margin,
so the present design keeps the margin and the settling and stands 14 dB short at fast_hot.

Buffer, loop gain at 0.25 V at fast_hot, from the buffer_loop bench:

| attempt | 0.25 V, fast_hot | phase margin, worst |
|---|---|---|
| first design (40 um by 2 um output NMOS) | 67 dB | |
| output NMOS 100 um by 2.5 um | 77.8 dB | 73.5 degrees |
| tail 7.5 uA, pair 16 um by 2 um | 77.1 dB | 68.7 degrees |
| tail 7.5 uA, pair 12 um by 1.5 um | 75.7 dB | 69.5 degrees |
| tail 7.5 uA, pair 8 um by 2 um | 75.5 dB | 76.9 degrees |
| tail 6 uA, pair 8 um by 1 um | 72.9 dB | 73.0 degrees |
| tail 6 uA, pair 5 um by 1 um | 72.5 dB | 77.2 degrees |
| present design, tail 7.5 uA, pair 8 um by 1 um | 72.5 dB | 69.8 degrees |

That buffer gave 81.5 and 85.0 dB at 0.25 V at typical and slow_cold and more than 90 dB at
0.75 and 1.25 V. Its small input pair was kept against the gain, because the charge that a
larger pair draws from HLD while it slews kept FOL from settling (see the note Follower settling
while it recharges the hold). The buffer's row was closed later by tying the input pair's wells
to AVDD and widening the output NMOS (see the note Buffer loop gain at the bottom of the span).
The follower's row stays open.
