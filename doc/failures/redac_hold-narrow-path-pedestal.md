# Hold pedestal with the narrow path

Once the narrow path tracks alone for the last 100 ns, the pedestal at the opening comes from
the narrow switch, while the wide switch's charge, released 100 ns earlier, drains to FOL
through the resistor. The first narrow path had no dummies of its own. With its switch at
1 um and 2 um the hold testbench read -0.46 to -0.59 mV at typical, against 0.5 mV, and a
change of 0.129 mV over the span against 0.098 mV.

The narrow switch sits on the FOL side of its rppd, and its dummies sit on the same node
(MID), so the charge that the resistor passes to HLD is cancelled there. These dummy widths
were run at typical, each with the follower driving the hold and the buffer as its load:

| narrow PMOS | NMOS dummy | PMOS dummy | pedestal | change over the span |
|---|---|---|---|---|
| 2 um | 0.7 um | 2 um | -0.24 to -0.35 mV | 0.112 mV |
| 2 um | 0.5 um | 1.4 um | -0.34 to -0.38 mV | 0.034 mV |
| 2 um | 0.9 um | 1.4 um | +0.31 to +0.38 mV | 0.075 mV |
| 4 um | 0.7 um | 2.8 um | -0.12 to -0.31 mV | 0.190 mV |
| 4 um | 0.7 um | 2.3 um | up to 0.083 mV | 0.138 mV |
| 2 um | 0.6 um | 1.4 um | -0.17 to -0.21 mV | 0.040 mV |

The kept cell has the last row. At the three corners (hold testbench, which now powers up in
a transient) it reads:

| corner | pedestal | change over the span | droop in 2 us | pedestal with NARROW tied to HOLD |
|---|---|---|---|---|
| typical | 0.21 mV | 0.040 mV | under 0.001 mV | 0.242 mV |
| slow_cold | 0.204 mV | 0.100 mV | under 0.001 mV | 0.212 mV |
| fast_hot | 0.263 mV | 0.044 mV | 0.049 mV | 0.37 mV |

The change at slow_cold was 2 uV over its row. The NMOS dummy moves the pedestal by about
0.3 mV for each 0.1 um and the slope by a few tens of uV, so it was narrowed to 0.55 um, which
the hold testbench reads as follows (`signoff sim signoff/redac.toml hold` at each corner, with
the buffer whose pair's wells sit on AVDD):

| corner | pedestal | change over the span | droop in 2 us | pedestal with NARROW tied to HOLD |
|---|---|---|---|---|
| typical | 0.294 mV | 0.037 mV | under 0.001 mV | 0.331 mV |
| slow_cold | 0.263 mV | 0.082 mV | under 0.001 mV | 0.276 mV |
| fast_hot | 0.374 mV | 0.043 mV | 0.048 mV | 0.485 mV |

The first table was run outside CI, the others with `signoff sim` at each corner.
