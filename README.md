# Relaxation DAC macro

This is a 10-bit serial relaxation DAC hard macro on IHP SG13G2. A three-state driver charges a 1 pF capacitor through a resistor, one digit a clock and LSB first, and the logic rewrites each binary code in the measured radix of that RC network (radix-based digital correction). A 9-bit trim word, found once at 27 C, sets the radix, and the RC time constant is built to hold it from -40 to 105 C. The macro sets the baseband DC-offset correction of a low-IF receiver.

The analog path runs from AVDD of 3.0 to 3.6 V on sg13_hv devices, the logic from DVDD of 1.08 to 1.32 V on sg13g2_stdcell. A 10 MHz clock gives a frame of 20 clocks, so the output updates at 500 kS/s between VREFL (0.25 V) and VREFH (1.25 V).

```
 CLK RST_N CODE[9:0] TRIM[8:0]                         AVDD, sg13_hv devices
 CALIBRATE CHOP ORDER         +-----------------------------------------------------------------------+
        |                     |     VREFH VREFL                                                       |
        v                     |       |    |          RCN            FOL            HLD               |
 +----------------+  9 level  | +-----v----v--+   +---------+   +----------+   +------+   +--------+   |
 | redac_logic    |--shifters>| | driver      |-->| R pair  |-->| follower |-+>| hold |-->| buffer |---+--> VOUT
 | frame control  |   up      | | 3 states,   |DRV| end sw. |   +----------+ | +------+   +--------+   |    2 pF
 | weight table   |           | | retimed     |   | C, reset|                |     |                     |
 | SAR converter  |           | +-------------+   +---------+                v     v                     |
 | calibration    |<-1 level--| comparator: input swap, preamplifier, StrongARM latch, SR latch         |
 +----------------+  down     | bias: beta multiplier with start-up (follower, buffer, comparator)     |
   DVDD                       +-----------------------------------------------------------------------+
   DECISION DONE READY
```

## Results

Every figure below is from `signoff/redac.toml`, simulated on the schematics (no block is drawn yet). The whole-macro and block figures come from `signoff run` at commit 517a954, the power figure from `signoff sim signoff/redac.toml power --corner typical` at commit f71d389, whose only change to the benches is the power bench's reading of the supply currents. "Worst" is over the corners typical, slow_cold and fast_hot unless one corner is named.

| row | limit | worst | bench | status |
|---|---|---|---|---|
| function_typical: code error against the endpoint line, whole macro | at most 2 LSB | 0.42 LSB (typical) | trim | met |
| function: the same at every corner | at most 3 LSB | 0.93 LSB (fast_hot) | trim | met |
| function_decisions: pair 8 LSB apart, both CHOP states | 0 errors | 0 | trim | met |
| va_vb: \|V_A - V_B\|, 8 mismatch samples a corner | at most 0.98 mV | 1.68 mV (fast_hot, sample 1) | trim | open: the word is not yet the search's |
| buffer_settling | at most 1000 ns | 197 ns (slow_cold) | settle | met |
| follower_stability: phase margin | at least 60 degrees | 65.6 degrees (fast_hot) | follower_loop | met |
| buffer_stability: phase margin | at least 60 degrees | 73.5 degrees (fast_hot) | buffer_loop | met |
| bias_startup | at most 10 us | 0.21 us | startup | met |
| power, typical, comparator idle | at most 450 uW | 315.7 uW (254.9 AVDD, 0.8 DVDD buffers, 60 logic estimate) | power | met, with the logic estimated |
| tau_drift, RC with driver, -40 to 105 C | at most 0.8% | 0.46% (fast_hot, 3.0 V) on the schematic | rc | open: judged on the extracted core, not drawn yet |
| end_charge (project) | at most 0.3 mV | 0.028 mV (fast_hot) | end_charge | met |
| last_digit (project) | at most 50 ps | 13 ps (fast_hot) | end_charge | met |
| comparator_decision (project) | at most 30 ns | 1.10 ns (slow_cold) | comparator | met |
| comparator_kickback (project) | at most 0.1 mV | 0.017 mV (fast_hot) | comparator | met |
| comparator_overdrive (project) | 0 errors | 0 | comparator | met |
| level_delay (project) | at most 20 ns | 1.03 ns (slow_cold) | levels | met |

The measured tau is 193.0, 234.3 and 157.3 ns at typical, slow_cold and fast_hot, which the trim bench turns into the words 261, 417 and 80. INL, DNL and SNDR come from the real-number model, and the logic's own bench and flow, which are not built yet; `signoff/pending` lists them. One trim run takes 10 to 11 minutes of one core, so a whole `signoff run` took 45 minutes on 8 cores.

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on this machine (`signoff help` describes it). The project needs it and does not contain it. `signoff run` judges every configuration in `signoff/` against the specification's locked limits in `signoff/redac.limits.toml`, at the typical, slow_cold and fast_hot corners with fixed-seed mismatch where the rows ask for it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the specification not yet met and every part not yet built, each with its reason.

## Getting started

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`, ngspice with d_cosim, Icarus Verilog and `signoff` installed:

| command | what it does |
|---|---|
| `make` | compiles the logic and runs the whole macro on transistors at the typical corner, printing the codes that it converted |
| `make test` | runs the measurement tests and `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Python packages that the project imports into a virtual environment in `build/`, then runs `make test` and prints `signoff/pending`. While you work on one block, run one bench at one corner, for example `signoff sim signoff/redac.toml rc --corner typical`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | supply | 0 V | ground of both supplies |
| VREFH, VREFL | input | 1.25 V, 0.25 V | references, from a source of at most 100 Ohm |
| VOUT | output | 0.25 to 1.25 V | buffered output into 2 pF |
| CLK | input | DVDD | 10 MHz clock |
| RST_N | input | DVDD | asynchronous reset, low active |
| CODE[9:0] | input | DVDD | code, sampled at the rising edge that starts a frame |
| TRIM[8:0] | input | DVDD | trim word w, which sets q = (4096 + 3w)/8192 |
| CALIBRATE | input | DVDD | starts a calibration cycle of two frames at the next frame |
| CHOP | input | DVDD | swaps the comparator's inputs for the next frame |
| ORDER | input | DVDD | 0 holds the form with digit 15 withheld first, 1 the normal form first |
| DECISION | output | DVDD | 1 when the held form was the higher, after the CHOP swap is undone |
| DONE | output | DVDD | high for the frame after a compare, while DECISION is new |
| READY | output | DVDD | high once the weight table of the present TRIM is built |

## Frame

| clock | driver | end switch | reset | hold | comparator |
|---|---|---|---|---|---|
| 0 | VREFL | open | on | holds | CHOP and ORDER may change |
| 1 to 16 | digit k-1 | closed | off | holds | idle |
| 17 | last digit | open | off | tracks in output frames | idle |
| 18, 19 | open | open | off | tracks in output frames, opens at the falling edge in 19 | strobed at the falling edge in 19 in compare frames |

A code sampled at the start of frame n is converted to digits during frame n, driven in frame n+1, and held on VOUT from the middle of clock 19 of frame n+1, so the latency is two frames. The logic launches the driver's controls on the falling clock edge and the driver retimes them on the rising edge at AVDD, so every digit edge comes from one register. In a calibration cycle, the first frame converts one form of CODE and holds it, and the second converts the other form and strobes the comparator between the held and the live level.

## Files

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `redac_core.sp` and `redac_top.sp` assemble them |
| `rtl/` | `redac_logic.sv`, the logic |
| `benches/` | ngspice decks, one a bench |
| `redac/` | the measurements and the command benches (trim, power), in Python |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
