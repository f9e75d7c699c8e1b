# Relaxation DAC macro

This is a 10-bit serial relaxation DAC hard macro on IHP SG13G2. A three-state driver charges a 4.1 pF capacitor through a 43 kOhm resistor pair, one digit a clock and LSB first, and the logic rewrites each binary code in the measured radix of that RC network (radix-based digital correction). A 9-bit trim word, found once at 27 C, sets the radix, and the RC time constant is built to hold it from -40 to 105 C. The macro sets the baseband DC-offset correction of a low-IF receiver.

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

Every figure below comes from the clean-clone run of `.ci/run` at commit 13bcccc (`signoff run` on `signoff/redac.toml` and `signoff/redac_core.toml`, empty HOME), unless a row names another run. In `signoff/redac.toml` the drawn core (driver, RC network and comparator) is simulated from its extracted netlist and the follower, hold, buffer, bias and level shifters from their schematics. "Worst" is over the corners typical, slow_cold and fast_hot unless one corner is named.

| row | limit | worst | bench | core | status |
|---|---|---|---|---|---|
| tau_drift (redac_core.toml), RC with driver, -40 to 105 C, 3.0 and 3.6 V | at most 0.8% | 0.48% (fast_hot, 3.0 V) | rc | extracted | met |
| tau_drift (redac.toml), the same | at most 0.8% | 0.48% (fast_hot, 3.0 V) | rc | extracted | met |
| function_typical: code error against the endpoint line | at most 2 LSB | 4.55 LSB (typical) | convert | extracted | open |
| function: the same at every corner | at most 3 LSB | 4.64 LSB (slow_cold) | convert | extracted | open |
| function_decisions: pair 8 LSB apart, both CHOP states | 0 errors | 0 | convert | extracted | met |
| va_vb: \|V_A - V_B\|, 8 mismatch samples a corner | at most 0.98 mV | 2.13 mV (fast_hot, sample 1) | trim | extracted | open: the word is not yet the search's |
| buffer_settling | at most 1000 ns | no value, VOUT ends 5.8 mV from the repeated code | settle | extracted | open |
| follower_stability: phase margin | at least 60 degrees | 62.7 degrees (fast_hot) | follower_loop | extracted comparator | met |
| buffer_stability: phase margin | at least 60 degrees | 69.8 degrees (fast_hot) | buffer_loop | schematic | met |
| bias_startup | at most 10 us | 0.21 us | startup | schematic | met |
| power, typical, comparator idle | at most 450 uW | 381.7 uW (with a logic estimate of 60 uW) | power | extracted | met, logic estimated |
| end_charge (project) | at most 0.3 mV | 0.124 mV (slow_cold) | end_charge | extracted | met |
| last_digit (project) | at most 50 ps | 25.5 ps (fast_hot) | end_charge | extracted | met |
| rcn_nonlinear_cap (project), end switch closed | at most 0.5% | 0.48% (fast_hot) | rcn_cap | schematic of the RC network | met |
| end_switch_change (project), over 0.25 to 1.25 V | at most 25 Ohm | 15.5 Ohm (slow_cold) | rcn_cap | schematic of the RC network | met |
| comparator_offset (project), 3 sigma, 8 samples | within 5 mV | -16.0 mV (typical) | comparator_offset | extracted | open |
| comparator_decision (project) | at most 30 ns | 2.82 ns (slow_cold) | comparator | extracted | met |
| comparator_kickback (project) | at most 0.1 mV | 0.091 mV (fast_hot) | comparator | extracted | met |
| comparator_overdrive (project), 0.5 mV | 0 errors | 1 (fast_hot) | comparator | extracted | open |
| level_delay (project) | at most 20 ns | 1.03 ns (slow_cold) | levels | schematic | met |
| follower_settling (project), 250 ns after the end switch opens | at most 0.1 mV | 0.059 mV (slow_cold) | follower_settle | extracted | met |
| follower_loop_gain (project), 0.2 to 1.3 V | at least 80 dB | 65.8 dB (fast_hot, 0.2 V) | follower_loop | schematic | open |
| buffer_loop_gain (project), 0.25 to 1.25 V | at least 80 dB | 72.5 dB (fast_hot, 0.25 V) | buffer_loop | schematic | open |
| hold_pedestal (project) | at most 0.5 mV | 0.080 mV (slow_cold) | hold | schematic | met |
| hold_pedestal_change (project) | at most 0.098 mV | 0.055 mV (fast_hot) | hold | schematic | met |
| hold_droop (project), 2 us | at most 0.098 mV | 0.030 mV (fast_hot) | hold | schematic | met |

The drawn core passes DRC with zero errors and matches its schematic in LVS, and the planted layout fault (a gate bar left off one device) fails LVS; `signoff/redac_core.toml` signed off with SIGNOFF PASS. The core measures 258.5 by 411.2 um (doc/redac_core_layout.png). Its extraction keeps the body terminals of the rppd sections in the well on DRV, and its capacitance on RCN is 4.400 pF against 4.351 pF on the schematic (typical, 27 C, an AC deck outside CI).

The function rows and buffer_settling were met on the schematic core and miss on the extracted one. There the held level on HLD follows FOL by about 0.6% of its swing through the comparator's input wiring, so VOUT moves while the next frame converts, and FOL itself stays within 1.3 LSB of the line. The note on the held level coupled to FOL has the three layout attempts. INL, DNL and SNDR come from the real-number model, and the logic's own bench and flow, which are not built yet. `signoff/pending` lists every open row with its figure. The shortest bench of each block was also run at the crossings of the ranges (doc/crossings.md).

| run | CPU or wall time | where it was measured |
|---|---|---|
| one trim run, schematic core | 151 to 212 s of one core | `signoff sim`, typical, slow_cold and fast_hot, commit 04f6b04 |
| one convert run, schematic core | 426 to 480 s of one core | `signoff sim`, the same |
| one trim run, extracted core | 179 to 226 s of one core | the clean-clone run at commit 13bcccc, 27 runs |
| one convert run, extracted core | 548 to 580 s of one core | the clean-clone run at commit 13bcccc |
| `.ci/run` on a clean clone, 8 cores | 38 minutes (03:17 to 03:55) | commit 13bcccc, over the 30 minutes aimed at; the comparator bench on the extracted core runs last and sets the end |

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on this machine (`signoff help` describes it). The project needs it and does not contain it. `signoff run` judges every configuration in `signoff/` against the specification's locked limits, at the typical, slow_cold and fast_hot corners with fixed-seed mismatch where the rows ask for it. `signoff/redac.toml` (kind models, limits in `signoff/redac.limits.toml`) holds every row of the macro, and its benches simulate the drawn core (driver, RC network and comparator) from its extracted netlist and the other blocks from their schematics. `signoff/redac_core.toml` (kind analog, limits in `signoff/redac_core.limits.toml`) checks the drawn core alone: DRC, LVS, extraction of capacitance only, a planted layout fault, and tau drift on the extracted core. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the specification not yet met and every part not yet built, each with its reason.

## Getting started

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`, ngspice with d_cosim, Icarus Verilog and `signoff` installed:

| command | what it does |
|---|---|
| `make` | compiles the logic and runs the whole macro on transistors at the typical corner (bench `convert`), printing the codes that it converted |
| `make test` | runs the measurement tests, draws the core, and runs `signoff run` on both configurations in `signoff/` at once |

Other targets are `make gds` (draws the core into `build/layout/redac_core.gds` with KLayout's Python, `$PYTHON_EXE` where it is set), `make picture` (renders `doc/redac_core_layout.png` from that GDS) and `make crossings` (runs each block's shortest bench at the crossings of the ranges, outside CI, and writes `doc/crossings.md`). `.ci/run` installs the Python packages that the project imports into a virtual environment in `build/`, builds the logic and the layout, runs `make test` and prints `signoff/pending`. While you work on one block, run one bench at one corner, for example `signoff sim signoff/redac.toml rc --corner typical`.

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
| 17 | last digit | open | off | tracks in output frames from the falling edge in 17 | idle |
| 18, 19 | open | open | off | tracks in output frames, opens at the falling edge in 19 | strobed at the falling edge in 19 in compare frames |

A code sampled at the start of frame n is converted to digits during frame n, driven in frame n+1, and held on VOUT from the middle of clock 19 of frame n+1, so the latency is two frames. The logic launches the driver's controls on the falling clock edge and the driver retimes them on the rising edge at AVDD, so every digit edge comes from one register. HOLD is launched on the falling edge in clock 17, half a clock after the end switch opens, so the hold capacitor never loads FOL while the last digit charges RCN. In a calibration cycle, the first frame converts one form of CODE and holds it, and the second converts the other form and strobes the comparator between the held and the live level.

## Files

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `redac_core.sp` (the drawn core) and `redac_top.sp` assemble them |
| `rtl/` | `redac_logic.sv`, the logic |
| `benches/` | ngspice decks, one a bench |
| `layout/` | `redac_core.py`, which draws the core from the kit's PCells, and `render.py`, which pictures it |
| `redac/` | the measurements and the command benches (trim, convert, power), in Python, and the crossings script |
| `crossings/` | the configuration of the crossing corners, for `make crossings` |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, the crossings table, the picture of the layout and the notes on design failures |
