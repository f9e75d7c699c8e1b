# Follower settling while it recharges the hold

With the hold tracking from the falling edge in clock 17, the follower must bring FOL back
within 0.1 mV of its final level by the hold opening, 200 ns after the hold starts to track
and 250 ns after the end switch opens. The first follower (4 uA tail, 0.66 pF Miller
capacitor, a 10 um by 2.5 um input pair, 8 uA in the output stage) missed this by far. In the
follower_settle bench at the typical corner FOL was 0.82 mV from its final level after a
rising full-scale step on the hold and 0.42 mV after a falling one.

Three causes added up:
- The slew rate was 6 V/us (tail over Miller capacitor), and the crossover at slow_cold was
  5.3 MHz, so the settling tail had a time constant of about 30 ns.
- The feedback source follower (1.5 uA) drove the gate of the large pair, and the mirror of
  4 um by 2 um devices had its pole near 25 MHz. Both poles forced the large Miller capacitor.
- The buffer's input device draws 0.4 to 0.6 uA from HLD while the buffer slews, and with a
  5 uA tail and a 0.79 pF Miller capacitor it slewed until about 19.3 T. FOL supplied that
  charge through the switch and sat 0.4 to 2 mV low when the hold opened. With the buffer
  removed the same follower settled to 0.02 mV.

The follower now has a 4 um by 2 um pair, a 3 um by 1 um mirror, a 6 uA tail, a 0.33 pF
Miller capacitor with a 36 kOhm zero resistor, and about 12 uA in the output stage (output
NMOS 16 um). The buffer has an 8 um by 1 um input pair and a 7.5 uA tail, so it ends its
slew about 100 ns into the track. XM6's 25 uA, not the tail, now limits a rising step, and
VOUT overshoots by 47 to 67 mV, which is gone well within the frame. A 6 uA tail, which keeps
the slew on the tail, left FOL 0.098 mV from its final level at the typical corner with an
8 um pair, and with a 5 um pair the buffer was still slewing at the opening at slow_cold, so
HLD was held 0.55 mV off and the settle bench failed.

The follower draws 31.7 uA at the typical corner (at 0.75 V), which is 1.7 uA over its block
budget of 30 uA. Cutting the bias branches of the source followers or of the NMOS mirror to
get back under it slowed the settling at slow_cold to 0.3 to 0.45 mV, because those branches
slew the pair's gates.
