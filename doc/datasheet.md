# Relaxation DAC macro

The macro is a 10-bit serial relaxation DAC for IHP SG13G2. It converts a code into a voltage between VREFL (0.25 V) and VREFH (1.25 V) once every 20 clocks of a 10 MHz clock, so the output updates at 500 kS/s. It sets the baseband DC-offset correction of a low-IF receiver, where its INL over temperature after a single trim at 27 C is the figure that matters.

A three-state driver switches one end of a resistor pair to VREFH or VREFL, or leaves it open, and the pair charges a 4.1 pF cap_cmim capacitor LSB first, one digit a clock over 16 clocks. The radix of this network, r = exp(T/tau), is about 1.67 and not 2, so the logic rewrites each binary code as 16 digits of radix r from a table of digit weights. A 9-bit trim word sets that table. You find the word once, at 27 C, with the trim procedure below, and the resistor pair's temperature coefficients cancel so that tau and with it the word hold from -40 to 105 C. A unity-gain follower isolates the RC node, a hold capacitor and a two-stage Miller buffer drive VOUT (the hold tracks through a narrow path for its last 100 ns, which narrows the band of noise that it samples), and a chopped comparator compares two forms of one code during the trim.

The analog path runs from AVDD of 3.0 to 3.6 V on sg13_hv devices, the logic from DVDD of 1.08 to 1.32 V on sg13g2_stdcell.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | supply | 0 V | ground of both supplies |
| VREFH, VREFL | input | 1.25 V, 0.25 V | references; drive them from a source of at most 100 Ohm, because its resistance adds to the driver's |
| VOUT | output | 0.25 to 1.25 V | buffered output, for a load of 2 pF |
| CLK | input | DVDD | 10 MHz clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| CODE[9:0] | input | DVDD | code, sampled at the rising edge that starts a frame |
| TRIM[8:0] | input | DVDD | trim word w, which sets q = exp(-T/tau) = (4096 + 3w)/8192 |
| CALIBRATE | input | DVDD | starts a calibration cycle of two frames at the next frame edge |
| CHOP | input | DVDD | swaps the comparator's inputs from the next frame |
| ORDER | input | DVDD | 0 holds the form with digit 15 withheld first, 1 holds the normal form first |
| DECISION | output | DVDD | 1 when the held form was the higher one, with the CHOP swap undone |
| DONE | output | DVDD | high for one frame after a compare, while DECISION is new |
| READY | output | DVDD | high while the weight table of the present TRIM is valid |

## Timing

A frame is 20 clocks. The logic launches the driver's controls on the falling clock edge and the driver retimes them on the rising edge at AVDD, so every digit edge and the opening of the end switch come from one register. The hold starts to track at the edge that opens the end switch.

| clock | driver | end switch | RC reset | hold | comparator |
|---|---|---|---|---|---|
| 0 | VREFL | open | on | holds | CHOP and ORDER may change |
| 1 to 16 | digit k-1 | closed | off | holds | idle |
| 17 | last digit | open | off | tracks in output frames, from the rising edge | idle |
| 18 | open | open | off | tracks in output frames, through the narrow path alone from the falling edge | idle |
| 19 | open | open | off | opens at the falling edge | strobed at the falling edge in compare frames |

A code sampled at the start of frame n is converted to digits during frame n, driven in frame n+1 and held on VOUT from the middle of clock 19 of frame n+1. The latency is therefore two frames. After a full-scale step in either direction VOUT comes within 0.5 LSB of the level that the same code gives with no step within 1 us of the start of tracking, and within 350 ns at the three corners, about 100 ns after the hold opens.

READY falls in the clock in which TRIM differs from the word of the table in use, and rises again when the new table is built, 15 clocks later. A frame that starts without a valid table is driven at VREFL and never starts a calibration cycle, so a compare is never made with two tables. Wait for READY after you change TRIM.

## Trim

The trim compares one code written two ways, on either side of the break where digit 15 first turns on. In the first form (V_A) digit 15 is withheld and the lower digits carry the code, and in the second (V_B) the code is converted normally. Raise CALIBRATE with CODE set before a frame edge. The frame that starts there converts the held form. The next one converts the other form of the CODE present at its own start while HLD takes the first, and the one after drives the live form and strobes the comparator between the held and the live level. DONE then marks a valid DECISION. CODE is sampled at every frame edge, so the held and the live code can differ. With equal codes, V_A above V_B means that the word is too small.

`python3 -m redac.calibrate` is the procedure that a tester runs. It first measures the comparator's offset, with the hold pedestal, in LSB in each CHOP state. Below B (the least code that uses digit 15) both forms of a code are one conversion, so a held code B - 32 against the live codes B - 64 to B - 1 sees nothing but that offset, and a sign search over the live code finds where DECISION flips. The offset is measured at midscale, then after one short round of four passes again at that round's word, eight times, because the size of a live step depends on the trial word. Each trial of the word search then shifts the live code by the offset of its CHOP state, rounded to whole codes, so that every pass works near its null, where V_A - V_B is straight in the word. Without the shift the drawn comparator's offset (sigma about 4 mV) would put each CHOP state's null 10 to 40 steps away, where V_A - V_B is not even monotonic.

For each trial word the procedure chooses the held code from B to B+31 whose two forms leave the closest residues and whose live steps come nearest the measured offset, using the logic's own arithmetic. It searches the nine bits MSB first sixteen times, four times in each state of CHOP and ORDER. Each pass ends on the floor of the null, so the procedure stores the mean of the sixteen words plus half a step, rounded with halves going up, which is the word nearest to the null when noise spreads the passes. CHOP and ORDER cancel what the shift leaves of the offset and the pedestal. A search takes 246 calibration cycles, about 1 ms at a 10 MHz clock. The procedure talks to the macro through a small interface (set the word, run one calibration cycle with a held and a live code, read DECISION), so a tester's interface can replace the model's.

## Electrical characteristics

Each figure names where it comes from: the real-number model (parameters from block simulations at the bench's corner), the extracted core (the drawn driver, RC network and comparator extracted, the other blocks from their schematics), or a schematic. All come from the clean-clone sign-off run at commit cc512d3 (`signoff run signoff/redac.toml` and `signoff/redac_core.toml`). Minimum and maximum are over the corners typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot (ff, 3.6 V, 105 C, passives bcs), and typical is the typical corner. The model's figures are the worst over the words that the trim search stores for 8 noise seeds.

| parameter | min | typical | max | unit | source | bench |
|---|---|---|---|---|---|---|
| resolution | | 10 | | bits | | |
| output range, VREFL to VREFH | 0.25 | | 1.25 | V | | |
| update rate at a 10 MHz clock | | 500 | | kS/s | | |
| INL after trim at 27 C, endpoint fit, worst over -40 to 105 C and 3.0 to 3.6 V | 1.99 | 1.99 | 2.55 | LSB | model | model |
| DNL after trim at 27 C, worst over 3.0 to 3.6 V | 0.38 | 0.61 | 0.61 | LSB | model | model |
| DNL with the 27 C word held, worst over -40 to 105 C | 1.25 | 1.56 | 2.77 | LSB | model | model |
| SNDR, full-scale 5.0 kHz sine, trimmed at 27 C | 56.8 | 57.5 | 58.0 | dB | model | model |
| SNDR without noise, quantisation included | 57.9 | 59.0 | 59.9 | dB | model | model |
| code error of the whole circuit against the endpoint line (codes 0, 300, 308, 1023 and a trim pair) | 0.32 | 0.70 | 1.13 | LSB | extracted core | convert |
| model's VOUT against the transistors' at those codes | 0.27 | 0.33 | 0.36 | LSB | model and extracted core | convert |
| VOUT - HLD from the straight line through its ends, 0.24 to 1.25 V, 3.0 to 3.6 V | 0.005 | 0.010 | 0.038 | mV | schematic | buffer_line |
| change of tau from 27 C over -40 to 105 C, 3.0 and 3.6 V | 0.29 | 0.29 | 0.48 | % | extracted core alone | rc |
| \|V_A - V_B\| at the searched word, nominal part | 0.029 | 0.28 | 0.28 | mV | extracted core | trim |
| \|V_A - V_B\| at the searched word, 8 mismatch samples | 0.057 | | 0.81 | mV | extracted core | trim |
| model against transistors at the trim codes | 0.09 | 0.13 | 0.13 | LSB | model and extracted core | trim |
| settling within 0.5 LSB of a full-scale step into 2 pF, from the start of tracking | 223 | 272 | 344 | ns | extracted core | settle |
| noise of a held sample at VOUT, 27 C and 3.3 V (estimate) | 0.24 | 0.25 | 0.26 | mV rms | schematic | model |
| power from AVDD and DVDD, comparator idle | | 389.7 | | uW | extracted core, routed logic from OpenSTA | power |
| routed logic power at 10 MHz | | 62.7 | | uW | routed logic, OpenSTA | flow |
| bias start-up after AVDD reaches 90%, 10 us and 1 ms ramps | 0.21 | 0.21 | 0.21 | us | schematic | startup |
| comparator decision time | 2.13 | 2.19 | 2.39 | ns | extracted core | comparator |
| comparator offset before chopping, 3 sigma about the mean, 8 samples | | 14.0 | | mV | extracted core | comparator_offset |
| comparator offset left after the trim procedure's shift, offset 16 mV either side of nominal | 0.64 | 0.92 | 0.92 | mV | model | model |
| kickback onto the held input while STROBE is high | 0.013 | 0.014 | 0.015 | mV | extracted core | comparator |
| follower phase margin | 62.3 | 64.5 | 66.9 | degrees | extracted comparator | follower_loop |
| buffer phase margin into 2 pF | 64.1 | 67.1 | 68.8 | degrees | schematic | buffer_loop |
| buffer loop gain at 0.25 V | 80.6 | 85.2 | 86.7 | dB | schematic | buffer_loop |
| logic setup and hold slack, slow and fast Liberty, 5% derate | | 9.66, 0.08 | | ns | routed logic | flow |

The trim and convert benches search at the corners themselves and stored the words 271, 425 and 89 at typical, slow_cold and fast_hot. The model bench searches at 27 C and 3.3 V with each corner's process and passives, and there its 8 seeds stored 270 or 271, 422 or 423 and 84 or 85 at each of the three offsets, all within one step of the nearest words 271, 422 and 85 at that point. The mismatch samples of |V_A - V_B| read higher than the nominal part because the kit draws each resistor's local variation about one sigma instead of zero.

Noise figures are estimates from .noise at a static operating point, because ngspice has no periodic noise analysis and its devices are silent in a transient. At typical, 27 C and 3.3 V the model takes 31 uV rms on RCN, 0.17 mV rms from the follower as the hold samples it in its narrow phase, 0.18 mV rms from the buffer at VOUT and 69 uV rms at the comparator's input, all with the level in the middle of the span. The comparator's offset before the procedure's shift, the share of seeds that store the nearest word at typical, the last digit against single pulses, the follower's loop gain at the bottom of the span and its sampled noise on the hold_noise bench are not met, and signoff/pending gives each with its figure.

## Curves

The curves are drawn by `python3 -m redac.plots` (`make datasheet`) from the run folders of the model bench and of the rc bench on the extracted core, here those of the clean-clone run at commit cc512d3. The model's curves show the word of its first noise seed.

![Transfer function](transfer.png)

![INL and DNL after trim at each corner](linearity.png)

![INL with the 27 C word held](inl_temperature.png)

![Spectrum of a full-scale sine](spectrum.png)

![Drift of the RC time constant](tau_drift.png)

![Layout of the drawn core](redac_core_layout.png)
