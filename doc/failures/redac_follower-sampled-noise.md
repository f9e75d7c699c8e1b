# Noise that the hold samples from the follower

The follower's share of the noise in each held sample must stay within 0.18 mV rms at every
corner (architecture, Error budget). With the plain hold it was 0.357 mV at typical, because the
hold passed about 23 MHz of noise bandwidth as it opened. The hold now has a narrow path (a
transmission gate and a 10 kOhm rppd) that keeps tracking for the last 100 ns after NARROW has
opened the wide switch, and the sample is taken through it. The hold_noise testbench measures
.noise at HLD in that state, less the noise of RCN, to 10 GHz.

The row is still missed at typical and fast_hot. Three designs were run, each with the narrow
path of its own time:

| design | typical | slow_cold | fast_hot | why it was left |
|---|---|---|---|---|
| source followers at 8 um and 2.5 uA, pair at 8 um, 8 uA tail, 0.33 pF | 0.166 mV | 0.141 mV | 0.194 mV | phase margin 52 degrees at typical |
| the same with 0.49 pF | 0.171 mV | 0.144 mV | 0.202 mV | FOL 0.58 mV from its final level at the opening at slow_cold |
| source followers at 8 um and 2.5 uA, 4 um pair, 7 uA tail, 0.33 pF | 0.191 mV | 0.163 mV | 0.225 mV | kept: margin and settling hold |

The first two rows come from the hold_noise deck run outside CI (the first with a narrow path of
a small gate and 14 kOhm at fast_hot, 0.175 mV there), the last from `signoff sim
signoff/redac.toml hold_noise` at typical and fast_hot. With the kept hold cell the testbench
finds no operating point at slow_cold with FOL at 1.25 V (gmin stepping, source stepping and
the pseudo-transient start all fail on the bias), so the run there gives no figure. Its 0.163 mV
is the same deck run outside CI at 0.65 V, where the operating point was found and its
follower current agrees with a transient's within 0.4 nA. The wider pair halves the pair's noise power, but
its larger gm needs a larger Miller capacitor for a 60 degree margin, and the slower slew then
leaves FOL unsettled when the hold opens at slow_cold.

The noise spectrum at HLD at fast_hot still has a third of its power above the narrow path's
pole near 10 MHz, because the rppd and the switch are at their lowest there. A larger resistor
narrows the noise at fast_hot, but it slows the narrow path at slow_cold, where HLD is already
late at the opening (note on the held level in the narrow phase). The follower draws 34.5 uA at
typical (hold_noise, FOL at 0.65 V), so about 5 uA of its 40 uA budget is left for the
amplifier's own noise.
