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

Every figure below comes from the clean-clone run of `.ci/run` at commit cc512d3 (`signoff run` on `signoff/redac.toml` and `signoff/redac_core.toml`, empty HOME). In `signoff/redac.toml` the drawn core (driver, RC network and comparator) is simulated from its extracted netlist and the follower, hold, buffer, bias and level shifters from their schematics, so "extracted core" below means that mix. Rows marked "model" come from the real-number model with parameters from block simulations of the same netlists at the bench's corner. "Worst" is over the corners typical, slow_cold and fast_hot unless one corner is named.

| row | limit | worst | bench | source | status |
|---|---|---|---|---|---|
| tau_drift (redac_core.toml), -40 to 105 C, 3.0 and 3.6 V | at most 0.8% | 0.480% (fast_hot, 3.0 V) | rc | extracted core alone | met |
| tau_drift (redac.toml) | at most 0.8% | 0.480% (fast_hot, 3.0 V) | rc | extracted core | met |
| va_vb, 8 mismatch samples a corner | at most 0.98 mV | 0.807 mV (fast_hot); 0.467 and 0.665 mV at typical and slow_cold | trim | extracted core | met |
| model_agreement | at most 0.5 LSB | 0.131 LSB (slow_cold) | trim | model against extracted core | met |
| inl_temperature | at most 3 LSB | 2.55 LSB (slow_cold) | model | model, worst of the words of 8 seeds | met |
| dnl, 27 C, 3.0 to 3.6 V | at most 0.9 LSB | 0.612 LSB (typical) | model | model, worst of the words of 8 seeds | met |
| sndr, 5.0 kHz, 27 C | at least 56 dB | 56.78 dB (slow_cold); 57.54 and 57.99 dB at typical and fast_hot | model | model, worst of the words of 8 seeds | met |
| inl_temperature_stretch | at most 1 LSB | 2.55 LSB | model | model | stretch, missed |
| dnl_temperature_stretch | at most 0.9 LSB | 2.77 LSB (fast_hot) | model | model | stretch, missed |
| buffer_settling, after full-scale steps both ways, NARROW driven as the logic drives it | at most 1000 ns | 344 ns (slow_cold); 272 and 223 ns at typical and fast_hot | settle | extracted core | met |
| power, typical, comparator idle | at most 450 uW | 389.7 uW, of which the logic 62.7 uW | power | extracted core and routed logic | met |
| function_typical | at most 2 LSB | 0.70 LSB | convert | extracted core | met |
| function | at most 3 LSB | 1.13 LSB (slow_cold) | convert | extracted core | met |
| function_decisions | 0 errors | 0 | convert | extracted core | met |
| follower_stability | at least 60 degrees | 62.2 degrees (fast_hot) | follower_loop | extracted comparator | met |
| buffer_stability | at least 60 degrees | 64.1 degrees (fast_hot) | buffer_loop | schematic | met |
| bias_startup | at most 10 us | 0.21 us | startup | schematic | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | logic | RTL with the model | met |
| flow_setup, flow_hold, flow_routing | slack at least 0, no violation | 9.66 ns, 0.08 ns, 0 | flow | routed logic | met |
| end_charge (project) | at most 0.3 mV | 0.065 mV (slow_cold) | end_charge | extracted core | met |
| last_digit (project) | at most 50 ps | 164 ps (fast_hot) | end_charge | extracted core | open: single-pulse reference |
| rcn_nonlinear_cap (project) | at most 0.5% | 0.481% (fast_hot) | rcn_cap | schematic of the RC network | met |
| end_switch_change (project) | at most 25 Ohm | 15.5 Ohm (slow_cold) | rcn_cap | schematic of the RC network | met |
| comparator_offset (project), left after the procedure's shift, offset 16 mV either side of nominal, 8 seeds | at most 1 mV | 0.923 mV (typical) | model | model | met |
| comparator_offset_raw (project), before chopping, 3 sigma about the mean | within 5 mV | 14.0 mV (typical) | comparator_offset | extracted core | open |
| comparator_offset_nominal (project), no mismatch | within 5 mV | 0.22 mV (fast_hot) | comparator_offset | extracted core | stretch, met |
| search_word (project), stored word from the nearest word | at most 1 step | 1 step | model | model | met |
| search_nearest (project), share of 8 seeds on the nearest word | at least 0.6 | 0.5 (typical); 0.625 and 0.875 at slow_cold and fast_hot | model | model | open |
| comparator_decision (project) | at most 30 ns | 2.39 ns (slow_cold) | comparator | extracted core | met |
| comparator_kickback (project) | at most 0.1 mV | 0.0153 mV (fast_hot) | comparator | extracted core | met |
| comparator_overdrive (project) | 0 errors | 0 | comparator | extracted core | met |
| level_delay (project) | at most 20 ns | 1.03 ns (slow_cold) | levels | schematic | met |
| follower_settling (project) | at most 0.1 mV | 0.039 mV (slow_cold) | follower_settle | extracted core | met |
| follower_noise (project), sampled in the narrow phase | at most 0.18 mV | 0.225 mV (fast_hot); 0.191 and 0.163 mV at typical and slow_cold | hold_noise | schematic | open |
| follower_loop_gain (project) | at least 80 dB | 65.8 dB (fast_hot, 0.2 V) | follower_loop | schematic | open |
| buffer_loop_gain (project) | at least 80 dB | 80.6 dB (fast_hot, 0.25 V) | buffer_loop | schematic | met |
| buffer_line (project), VOUT - HLD from the line over 0.24 to 1.25 V | at most 0.1 mV | 0.038 mV (fast_hot) | buffer_line | schematic | met |
| model_vout (project), model against transistors at the converted codes | at most 0.5 LSB | 0.359 LSB (fast_hot); 0.329 and 0.267 LSB at typical and slow_cold | convert | model against extracted core | met |
| hold_pedestal, hold_pedestal_change, hold_droop (project) | 0.5, 0.098, 0.098 mV | 0.372, 0.078, 0.049 mV | hold | schematic | met |

The drawn core passes DRC with zero errors and matches its schematic in LVS, and the planted layout fault (a gate bar left off one device) fails LVS; `signoff/redac_core.toml` signed off with SIGNOFF PASS. DRC runs the kit's KLayout deck without its antenna rules, and its density rules only on cells marked as finished tiles, which the core is not. The core measures 126.2 by 443.2 um (doc/redac_core_layout.png). Its comparator is drawn by hand with mirrored latch halves inside a guard ring, and the extraction holds no capacitance between the nets that switch at a decision and the comparator's inputs.

The trim procedure measures the comparator's offset in LSB before it searches the word and shifts the live code of each trial by it. The model bench searches with the comparator's offset at its nominal figure and 16 mV either side, 8 noise seeds each. Every stored word lay within one step of the nearest word, which 4 to 8 of the 8 seeds stored (nearest words 271, 422 and 85 at 27 C and 3.3 V with the typical, slow_cold and fast_hot process and passives), and the offset left after the shift was at most 0.92 mV. The trim and convert benches, which search once in their own runs at the corners themselves, stored 271, 425 and 89. The model bench prints SNDR without noise (quantisation included) beside each word: 58.97, 57.86 and 59.85 dB at the worst words, against the 59.7 dB that the error budget aims at. Each held sample carries 0.248, 0.239 and 0.259 mV rms of noise at typical, slow_cold and fast_hot (the follower's and the buffer's shares at 27 C and 3.3 V in the model bench's parameter files), within the 0.30 mV of the budget. The four planted faults are caught: the buffer's Miller capacitor tied to VSS (buffer_stability), DECISION without the CHOP swap undone (logic_bench), the follower's tail at a tenth of its width (inl_temperature, INL 15.1 and 418.6 LSB at typical and slow_cold against 3 LSB) and the layout fault (LVS). `signoff/redac.toml` ended SIGNOFF OPEN, with every row that failed on the pending list. `signoff/pending` lists every open row with its figure, and the notes in doc/failures record the attempts. The shortest bench of each block was also run at the crossings of the ranges (doc/crossings.md) on the drawn core at commit baff226, and the three runs that failed there were repeated at commit 425aabc after their testbenches were mended. A seventh crossing was added, ss with passives wcs at 105 C and 3.0 V. The settle and follower_settle benches were run again at every crossing at commit 479a0d4, and the hold, rcn_cap, end_charge and follower_loop benches at commit 8b6641a, which also ran the other benches at the added crossing. The comparator, rc, buffer_loop, startup and levels benches were not run again at the first six crossings with the changed follower, hold, buffer and comparator.

| run | CPU or wall time | where it was measured |
|---|---|---|
| one trim run | 143 to 275 s of one core | the clean-clone run at commit cc512d3, 27 runs |
| one convert run, whole macro | 833 to 912 s of one core | the clean-clone run at commit cc512d3, three corners |
| one model run, nine points and 24 searches | 1148 to 1219 s of CPU, in three processes for the points | the clean-clone run at commit cc512d3, three corners |
| `.ci/run` on a clean clone, 8 cores | 77 minutes (4629 s), over the 30 aimed at | commit cc512d3 |

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on this machine (`signoff help` describes it). The project needs it and does not contain it. `signoff run` judges every configuration in `signoff/` against the specification's locked limits, at the typical, slow_cold and fast_hot corners with fixed-seed mismatch where the rows ask for it. `signoff/redac.toml` (kind models, limits in `signoff/redac.limits.toml`) holds every row of the macro, and its benches simulate the drawn core (driver, RC network and comparator) from its extracted netlist and the other blocks from their schematics. `signoff/redac_core.toml` (kind analog, limits in `signoff/redac_core.limits.toml`) checks the drawn core alone: DRC, LVS, extraction of capacitance only, a planted layout fault, and tau drift on the extracted core. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the specification not yet met and every part not yet built, each with its reason.

## Getting started

Two commands do all the set-up on a fresh machine with the kit under `PDK_ROOT`, ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout's Python as `$PYTHON_EXE`, and `signoff` installed. The Python packages that the project imports (NumPy, pytest, cocotb for the model runs and Matplotlib for the curves) are listed in `requirements.txt`:

| command | what it does |
|---|---|
| `make` | compiles the logic and runs the whole macro on transistors at the typical corner (bench `convert`), printing the codes that it converted |
| `make test` | runs the measurement tests, draws the core, and runs `signoff run` on both configurations in `signoff/` at once |

`python3 -m redac.calibrate --parameters FILE` runs the trim procedure on the real-number model with a parameter file that the model or trim bench wrote, and prints the word to store. `make datasheet` draws the datasheet's curves (doc/datasheet.md) from the run folders that `make signoff` leaves.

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
| 17 | last digit | open | off | tracks in output frames from the rising edge that starts 17 | idle |
| 18 | open | open | off | tracks in output frames, through the narrow path alone from the falling edge in 18 (NARROW high) | idle |
| 19 | open | open | off | opens at the falling edge in 19 | strobed at the falling edge in 19 in compare frames |

A code sampled at the start of frame n is converted to digits during frame n, driven in frame n+1, and held on VOUT from the middle of clock 19 of frame n+1, so the latency is two frames. The logic launches the driver's controls on the falling clock edge and the driver retimes them on the rising edge at AVDD, so every digit edge comes from one register. HOLD and NARROW fall at the rising edge that starts clock 17, together with the end switch's opening, so the hold capacitor never loads FOL while the last digit charges RCN, and the follower and the buffer have 150 ns to recover from the hold capacitor's charge through the wide switch. NARROW opens the wide switch at the falling edge in clock 18, so the sample is taken through the narrow path, whose 10 kOhm of rppd narrows the band of the follower's noise that the hold passes. HOLD and NARROW are not retimed by the driver, and they are the only controls that the logic changes on both clock edges. In a calibration cycle, the first frame converts one form of CODE and holds it, and the second converts the other form of the CODE sampled at its own start, and the comparator is strobed between the held and the live level in the frame that drives it. The trim procedure uses a live code that differs from the held one to take the comparator's offset off.

## Files

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `redac_core.sp` (the drawn core) and `redac_top.sp` assemble them |
| `rtl/` | `redac_logic.sv`, the logic |
| `model/` | `redac_model.sv`, the analog path as real numbers around the logic, for Icarus |
| `flow/` | the configuration and scripts of the stock OpenROAD flow for the logic |
| `benches/` | ngspice decks, one a bench, and the logic's SystemVerilog testbenches |
| `layout/` | `redac_core.py`, which draws the core from the kit's PCells, and `render.py`, which pictures it |
| `redac/` | the measurements, the command benches (trim, convert, model, logic, flow, power), the trim procedure and its cocotb interface, the datasheet's curves and the crossings script, in Python |
| `crossings/` | the configuration of the crossing corners, for `make crossings` |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its curves, the design review, the crossings table and the notes on design failures |
