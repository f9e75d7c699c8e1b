Design review
=============

The plan of the macro was reviewed before design work began, and a second reading of the plan followed. Each finding that held is listed below with the case that fails, its severity, the fix, and the test or run that covers it. A finding marked pending has no covering run yet, and its row stands in ``signoff/pending``.

Severity is *serious* where a binding row of the specification fails as planned, and *minor* for a wrong statement or a missing detail.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Charge on the resistor side (driver output and the resistor's own capacitance to substrate) shares with C when the driver opens after the last digit, so the last digit's weight depends on its value (INL 3.5 to 10 LSB).
     - serious
     - An end switch in ``redac_rc`` between the resistor and RCN opens at the edge that ends digit 16 while the driver still drives. The driver drives VREFL in clock 0, so every frame starts from the same resistor charge.
     - Bench ``end_charge``: V(RCN) at the end-switch opening and 300 ns later, last digit high and low, the two steps within 0.3 mV (project row ``end_charge``). The whole-circuit rows ``function_typical`` and ``function``.
   * - 2
     - At radix 1.50 to 1.60 the two forms of one calibration code leave different residues, so V_A - V_B is not monotonic in the word and the search stops off the best word (DNL 0.97 to 1.10 LSB).
     - serious
     - The trim procedure chooses the calibration code from B to B+31 by the closest residues, with the logic's own arithmetic. The logic converts any CODE in either form.
     - The choice is in ``redac.arith.calibration_code`` and the trim bench uses it. The test of the search on the model with tau swept across one trim step is pending with the model bench.
   * - 3
     - Strobe, hold release, reset and CHOP on one clock edge let level-shifter skew decide the comparison.
     - serious
     - STROBE rises and HOLD opens at the falling edge in clock 19, an SR latch keeps the decision, DECISION is registered at the rising edge that ends clock 19, and RST, CHOP and ORDER change after that edge.
     - The logic launches them so (``rtl/redac_logic.sv``). The whole-circuit bench compares a pair 8 LSB apart in both CHOP states (row ``function_decisions``). The logic bench's check of the 40 ns lead is pending.
   * - 4
     - A 5.005 kHz tone is not coherent in 4096 samples, and leakage alone reads 54.4 dB.
     - serious
     - The tone is 41 fs/4096 = 5004.8828125 Hz.
     - Pending with the model bench and its SNDR tests.
   * - 5
     - On a 1 ms AVDD ramp the bias current is in band before AVDD reaches 90%, so the start-up time is negative and meets its limit by accident.
     - serious
     - The figure is the last entry into the band of 10% around the intended current, less the time AVDD reaches 90%, and zero when already in band. A current that never enters the band fails.
     - Bench ``startup`` with 10 us and 1 ms ramps, and the tests of ``redac.startup`` (settling during the ramp, after it, and never).
   * - 6
     - The pair's curvature, the corners' TC1 shift, the switches' drift and the supply sum to about 0.6% of tau drift at fast and hot.
     - serious
     - The pair is centred for a TC1 of about -6 ppm/K at 27 C with the switches included, and driver and end switch stay within 0.5% of R.
     - Bench ``rc`` in 15 C steps from -40 to 105 C at each corner and at 3.0 and 3.6 V (row ``tau_drift``). The run at the crossings of passives and transistors is pending.
   * - 7
     - The model's parameters at a corner were taken from another supply and temperature.
     - serious
     - The model bench simulates the blocks at the nine points of its corner's process.
     - Pending with the model bench.
   * - 8
     - The drawn core had no configuration of kind analog.
     - minor
     - ``signoff/redac_core.toml`` follows when the core is drawn.
     - Pending with the core's layout.
   * - 9
     - Seven up-shifters for eight signals, a clash of EN names, missing supply ports of ``redac_level_down``, a wrong statement on code 1023 and an estimated CI time.
     - minor
     - Nine up-shifters, one a signal, named once; supply ports added; the statement on code 1023 corrected; the whole-circuit run timed.
     - ``cells/redac_top.sp`` and the timing of the trim bench in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The resistor's distributed capacitance to substrate delays each digit at RCN by about R Cp / 6, close to 1 ns, while the end switch opens on the grid, so only the last digit is cut short (DNL over 3 LSB after trim).
     - serious
     - The rppd string is simulated in 16 sections, each with its own substrate capacitance. The sections nearer DRV sit in a well tied to DRV, so their substrate current advances the response by as much as the rest of the string delays it, which tracks the sheet resistance by construction. The schematic's error fell from 854 ps to 3 to 13 ps at the three corners.
     - Bench ``end_charge`` prints ``last_digit_ps`` (project row ``last_digit``, at most 50 ps).
   * - 11
     - INL and DNL rows can pass on a model that leaves out most of the error budget.
     - serious
     - The model must take high and low Ron, edge and end-switch timing, RCN charge by last digit and nonlinear capacitance from the transistor core at each point, and the blocks must be budgeted to under 3 LSB in all.
     - Pending with the model bench. The rc and end_charge benches already print the Ron, last-digit and end-charge figures that the model needs.
   * - 12
     - A bias that never starts passes a start-up figure measured against its own final value.
     - serious
     - The start-up bench measures against the intended current of the corner, from an operating point in the live state, and fails when a ramp ends outside the band. A third run starts the core in its dead state at full AVDD, since the ramps alone kick the core out of it whether the start-up works or not.
     - Bench ``startup`` (row ``bias_startup``) and the tests of ``redac.startup``.
   * - 13
     - The hold opens 250 ns after the step while the buffer may still slew, and the buffer's input device then takes charge from the floating hold capacitor.
     - serious
     - The settle bench opens the hold 250 ns after the step, as the frame does, and measures VOUT against its value when the same code repeats.
     - Bench ``settle`` (row ``buffer_settling``).
