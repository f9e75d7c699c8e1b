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
     - ``signoff/redac_core.toml`` judges the drawn core.
     - ``signoff/redac_core.toml``: DRC and LVS of the drawn core, the planted layout fault, and the tau_drift row on the extracted core through the rc testbench at every corner and both supply ends.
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
     - The settle bench drives HOLD and NARROW as the logic does, counts from the start of tracking, and measures VOUT against its value when the same code repeats.
     - Bench ``settle`` (row ``buffer_settling``) and the tests of ``redac.loop``.

Review of the first landing
---------------------------

The first landing was read cell by cell and bench by bench, run from a clean clone, and its trim waveforms were examined. The repairs below follow from it. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One trim run took 10 to 11 min of one core against 4 min. ngspice forces trtol to 1 once an XSPICE device is present, so the earlier attempts with trtol 20 and 40 never took effect.
     - serious
     - Whole-macro decks set ``xtrtol=7``, which moved the read-outs by at most 48 uV and V_A - V_B by 2.6 uV against trtol 1 on the convert deck at typical. A deck that stops with a time step too small under xtrtol is run once more at trtol 1.
     - The comparison table in the note on whole-macro bench runtime. Each command prints ``cpu_s``.
   * - R2
     - Each of the 24 va_vb sample runs converted all twelve frames, of which the row reads two.
     - serious
     - The function rows come from bench ``convert`` (no mismatch), and ``trim`` runs the start-up and one calibration cycle (8.1 us).
     - Rows ``function_typical``, ``function`` and ``function_decisions`` on ``convert``, row ``va_vb`` on ``trim``.
   * - R3
     - The CI budget could not hold with the runs above.
     - serious
     - R1 and R2. The trim bench took 151 to 212 s and the convert bench 426 to 480 s of one core at the three corners on the schematic core, and 179 to 226 s and 548 to 580 s on the extracted core. A clean-clone run still took 38 minutes, because the comparator bench on the extracted core ends last, so the CI time stays open. The searches that every trim sample, the convert bench and the model bench now run make it longer still: the clean-clone run at commit cc512d3 took 77 minutes (4629 s), with trim runs of 143 to 275 s and convert runs of 833 to 912 s.
     - ``cpu_s`` in each command's log, and the CI time in the README (pending row ``ci_runtime``).
   * - R4
     - FOL was 0.59 mV from its final level 250 ns after the end switch opened at slow_cold, slew-limited at 3.5 V/us.
     - serious
     - A faster follower (6 uA tail, 0.33 pF Miller capacitor, about 12 uA in the output stage), and a buffer whose smaller input pair draws less from HLD while it slews.
     - Bench ``follower_settle`` (project row ``follower_settling``, at most 0.1 mV).
   * - R5
     - The hold started to track half a clock before the end switch opened, so the 2 pF hold loaded FOL while the last digit still charged RCN, in output frames only.
     - serious
     - The hold starts to track at the rising edge that opens the end switch, never before it (R27).
     - ``rtl/redac_logic.sv``. The benches ``follower_settle``, ``settle``, ``rc`` and ``end_charge`` use the same timing.
   * - R6
     - Block budgets missed at the corners: the follower's and the buffer's loop gain, the end switch's resistance change and the nonlinear capacitance on RCN.
     - minor
     - The RCN capacitance falls to 0.39 to 0.48% with a long, narrow dummy, and the end switch changes by 10 to 16 Ohm at the corners against the budget scaled with R (25 Ohm). The loop gains stay short at the bottom of the span after three attempts each.
     - Project rows ``rcn_nonlinear_cap``, ``end_switch_change``, ``follower_loop_gain`` and ``buffer_loop_gain``. The follower's row is pending with its figure, and the buffer's holds since its pair's wells sit on AVDD (R14).
   * - R7
     - Tau mismatch of about 0.3% (1 sigma) spreads V_A - V_B past the limit with one word per corner.
     - serious
     - R falls and C rises by four (48 kOhm, 4.1 pF), with about ten times the resistor area, and the switches widen with them. Over 12 seeds at typical, RC matches to 0.068%. The trim bench searches one word per corner on the model of the nominal part.
     - The note on tau mismatch. Bench ``trim`` (row ``va_vb``), which prints the same word in every sample of a corner.
   * - R8
     - The comparator's offset before chopping was a hand estimate.
     - minor
     - Bench ``comparator_offset`` bisects the offset at three common modes over 8 mismatch samples.
     - Project row ``comparator_offset`` (3 sigma within 5 mV), pending with its figure and attempts.
   * - R9
     - The follower and the buffer held a 0 V loop probe in their feedback wire.
     - minor
     - Each has its feedback input as a port that ``redac_top`` ties to its output, and the loop benches hold the probe.
     - Benches ``follower_loop`` and ``buffer_loop``.
   * - R10
     - The last-digit fix rests on the bodies of the rppd sections nearer DRV, which LVS does not compare.
     - serious
     - The sections are drawn in an NWell tied to DRV, and the extraction keeps three terminals for each rppd, with the body on DRV for the nine sections in the well and on VSS for the rest, as in the schematic (read in the extracted netlist). The end switch's own strip capacitance lengthened the last digit on the extracted core, so the split of the well was moved by 5.1 um.
     - Bench ``end_charge`` on the extracted core (row ``last_digit``). Since the driver's edges were made to meet, that bench's single-digit reference is no longer fair and the row is pending; the model's fit against the mean edge gives -96 to +11 ps.
   * - R11
     - At slow_cold the loop benches ran on a transient operating point.
     - minor
     - Nodesets from a known state. Every corner converged to a DC operating point, within 1.3 uV of the transient one on FOL. Since the comparator's input switches are gated, ``follower_loop`` at slow_cold again falls back to the transient operating point at 0.75 and 1.3 V, and signoff notes it.
     - The logs of ``follower_loop``, ``buffer_loop`` and ``hold``.
   * - R12
     - The settling figure started at the hold opening, 200 to 300 ns after the step reached the buffer.
     - serious
     - ``redac.loop`` counts from the start of tracking and keeps the reference of the repeated code.
     - Row ``buffer_settling`` and a test with a known step time.

Review of the plan for corners, layout, model and logic
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - One word per corner leaves va_vb to the tau mismatch, about 0.3% (1 sigma) in the first network.
     - serious
     - The trim bench searches one word per corner on the model with the nominal part's parameters and checks it on all 8 samples, and the network is sized for 0.068% (R7).
     - Bench ``trim`` (row ``va_vb``). The kit draws each resistor's mismatch about one sigma off zero, so the samples sit higher than the nominal part, but with the nearest word the worst sample reads 0.47 to 0.81 mV at the three corners and the row holds (clean-clone run at commit cc512d3).
   * - 15
     - A model fitted to the run it is compared with agrees by construction.
     - serious
     - The model takes its parameters from the block simulations of the nominal part, and nothing is fitted to the transistor run. The model also carries the skew between DRV's edges, without which it missed by 0.52 LSB.
     - Row ``model_agreement`` on bench ``trim``, 0.09 to 0.18 LSB, and project row ``model_vout`` on bench ``convert`` (R15).
   * - 16
     - A TRIM change in clock 18 or 19 is sampled while READY is still high.
     - serious
     - READY falls in the clock in which TRIM differs from the table's word, without a register in between, and a frame that starts without a valid table is driven at VREFL and starts no calibration.
     - Bench ``logic`` (row ``logic_bench``), which changes TRIM in every clock of a frame.
   * - 17
     - A fault in a drawn child's schematic fails LVS, which is a crash and no catch.
     - minor
     - The fault that moves a model figure patches a block still simulated from its schematic: the follower's tail device typed at a tenth of its width.
     - The ``[[fault]]`` on row ``inl_temperature``. With the fault, the fault check's model bench gave INL 15.1 and 418.6 LSB at typical and slow_cold (the clean-clone run at commit cc512d3); the stage curves are ordered by their inputs, so a follower stuck above the bottom still gives a figure.
   * - 18
     - The 4-minute trim run was proven on a shorter bench.
     - minor
     - The trim bench converts the calibration code on the core, driven at the logic's edges, instead of the whole macro with the logic in d_cosim. With the corner's full parameters measured in each run (R18), one run takes 119 to 155 s of one core.
     - ``cpu_s`` of every trim run, and the CI time in the README.

Review of the drawn core and the model
--------------------------------------

The landing with the drawn core was read cell by cell, run from a clean clone, and its blocks and model were run at single points outside CI. The repairs below follow from it. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - ``make`` on a fresh clone stopped for want of the drawn core, and ``.ci/run`` printed no pending list when the tests failed.
     - minor
     - The convert target depends on the layout, and ``.ci/run`` prints ``signoff/pending`` before it exits with the status of ``make test``.
     - The clean-clone run (README, Results).
   * - R14
     - The buffer's input pair left saturation below about 0.4 V at fast_hot, so VOUT - HLD bent by up to 1.66 mV from the line through its ends.
     - serious
     - The pair's wells are tied to AVDD, which keeps it saturated down to 0.24 V at no extra current. The output NMOS is wider for loop gain at 0.25 V, and the bias devices are longer for noise.
     - Project row ``buffer_line`` on bench ``buffer_line`` (VOUT - HLD from the line over 0.24 to 1.25 V at 3.0, 3.3 and 3.6 V), 0.010, 0.005 and 0.038 mV at typical, slow_cold and fast_hot in the clean-clone run at commit cc512d3. Row ``buffer_loop_gain`` now holds, 80.6 dB at fast_hot (85.2 and 86.7 dB at typical and slow_cold), with a phase margin of 64.1 to 68.8 degrees.
   * - R15
     - The model took the follower, the hold and the buffer as lines through four held levels, which miss the bottom of the span.
     - serious
     - Each is a transfer curve at six levels from 0.24 V to VREFH, from a slow staircase through the three blocks at each of the nine points, and the model interpolates it.
     - Project row ``model_vout`` on bench ``convert``: the model's VOUT against the transistors' at the converted codes, with the model's parameters from the same run, 0.249 and 0.341 LSB at typical and fast_hot, and 0.626 LSB at slow_cold, where HLD still closes on a slewing FOL when the hold opens (pending).
   * - R16
     - The search kept the floor of the null, so the stored word was one step low for about half the parts.
     - serious
     - Sixteen passes, four in each CHOP and ORDER state. The word is the mean of their floor words plus half a step, rounded with halves going up.
     - The tests of the procedure with the null swept across a step, with noise and without. Without noise every pass ends on the same floor, so the rule stores the floor plus one for any fraction, and those cases stay as listed misses.
   * - R17
     - The model rows rested on one noise seed, and about one seed in ten gave a word that failed INL and DNL at fast_hot.
     - serious
     - The model bench searches with 8 fixed seeds and judges INL, DNL and SNDR at every word that they find, the worst printed with its word and seeds.
     - Rows ``inl_temperature``, ``dnl`` and ``sndr`` on bench ``model``, which searches at 27 C and 3.3 V and stored 270 and 271, 422 and 423, and 84 and 85 with the typical, slow_cold and fast_hot process and passives.
   * - R18
     - The trim bench searched on an ideal comparator and silent blocks.
     - serious
     - The trim bench measures the corner's full parameters (the comparator's offset and noise, the follower's and the buffer's noise) and runs the same search as the model bench.
     - Bench ``trim`` (rows ``va_vb`` and ``model_agreement``). Its ``cpu_s`` rose to 119 to 155 s of one core, within the 4 minutes.
   * - R19
     - The convert bench converted at the word nearest to exp(-T/tau), not at the searched word.
     - serious
     - The convert bench measures the corner's parameters and searches its word on the model in its own run.
     - Rows ``function_typical``, ``function`` and ``function_decisions`` on bench ``convert``, which prints the word.
   * - R20
     - The buffer's noise was measured with HLD floating, at levels that the product never holds.
     - minor
     - The follower's noise is read at HLD in the hold's narrow phase and the buffer's at VOUT with the hold open, both with the level at 0.65 V, the hold capacitor kept there by 1 MOhm of rhigh whose own noise is taken out.
     - The model bench's parameter files (``noise_follower``, ``noise_buffer``), 0.173 and 0.178 mV at typical, so 0.248 mV in each held sample, and 0.239 and 0.259 mV at slow_cold and fast_hot.
   * - R21
     - The note on SNDR at the trim point blamed the follower's output devices, where the input side makes the noise.
     - minor
     - The note is corrected.
     - The note on SNDR at the trim point.
   * - R22
     - SNDR missed 56 dB with 0.44 mV rms in each held sample.
     - serious
     - The hold tracks through a narrow path (a small switch in series with 10 kOhm of rppd) for the last 100 ns, after a new logic output, NARROW, opens the wide switch. The follower's input source followers are twice as wide with 2.5 uA each.
     - Row ``sndr`` on bench ``model``, 56.65, 57.59 and 57.86 dB at slow_cold, typical and fast_hot, short of the 57.5 dB aimed at only at slow_cold. Project row ``follower_noise`` on bench ``hold_noise``, 0.163 to 0.225 mV against 0.18 mV (pending). The follower_settle testbench prints FOL 75 ns before the opening and HLD at the opening, 5.88 and 1.24 mV at slow_cold against 0.1 mV (pending rows follower_early and hold_settle), and FOL at the opening reads 0.114 mV there (pending row follower_settling). Row ``power``, 388.8 uW.

Review of the plan's revision after the drawn core
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A comparator offset of 5 to 10 mV puts each CHOP state's null 14 to 28 steps away, where averaging the passes does not land on the nearest word.
     - serious
     - The offset is removed before the word search, down to about 1 mV, in the comparator or in the procedure.
     - R23. The model bench's search runs with the comparator's offset at 16 mV either side of its nominal figure, 8 seeds each.
   * - 20
     - The va_vb budget at fast_hot does not close with half a step and the resistor's mismatch.
     - serious
     - The kit's offset within 0.05% of tau and sigma(tau) within 0.04%, with the nearest word.
     - Row ``va_vb``, now 0.63 to 0.84 mV at the worst sample of each corner against 0.98 mV with the nearest word, though the kit's draws stay off centre and the budget is not closed.
   * - 21
     - The SNDR budget mixed quantisation into the static error.
     - serious
     - SNDR is judged at the words of 8 noise seeds, the worst printed with the record without noise.
     - Row ``sndr`` and figure ``sndr_silent_db`` on bench ``model``, 57.69 to 59.58 dB without noise, short of the 59.7 dB aimed at.
   * - 22
     - The follower's noise cut does not fit the power row alone, and narrows the hold's settling.
     - serious
     - A narrow last phase of the hold, FOL within 0.1 LSB about 175 ns after the end switch opens at slow_cold, HLD within 0.1 LSB at the opening, power at most 430 uW.
     - R22.
   * - 23
     - The well under the string loads DRV.
     - minor
     - The well's junction capacitance in the schematic, and the skew row with it.
     - Pending (row ``last_digit``).

Review of the comparator and the search's offset
------------------------------------------------

The drawn comparator's offset was measured over mismatch samples and found to be a real spread of about 5 mV sigma, far beyond what averaging the CHOP passes cancels, and its layout was found to be balanced by a constant found by trial. The repairs below follow. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - With the comparator's offset of the samples (sigma 5.3 mV, up to 17.5 mV at 3 sigma), each CHOP state's null lies 10 to 50 steps away, where V_A - V_B is neither straight nor monotonic in the word (finding 19).
     - serious
     - The offset is removed in the procedure. It measures the offset with the pedestal in LSB, a held code below B against its live neighbours, in each CHOP state, and shifts the live code of each trial by it. Offset storage in the comparator was not chosen, because the latch behind a preamplifier gain of 6 sets most of the offset, which storage at the preamplifier does not remove, and it would add switches on HLD and FOL. The logic already samples CODE at every frame edge, so no logic change was needed. A search takes 246 calibration cycles instead of 144.
     - Project rows on bench ``model``, which searches with the comparator's offset at its nominal figure and 16 mV either side, 8 seeds each: ``comparator_offset`` (offset left after the shift, at most 1 mV), ``search_word`` (every stored word within one step of the nearest word) and ``search_nearest`` (at least 5 of 8 seeds on it). In the clean-clone run at commit cc512d3 every stored word lay within one step of the nearest word at every corner, the offset left was at most 0.92 mV, and 4, 5 and 7 of the 8 seeds stored the nearest word at typical, slow_cold and fast_hot at the worst offset (pending row ``search_nearest``, where the null lies near the middle of a step at typical). The logic bench runs calibration cycles whose two frames carry different codes (figure ``live_code_compares``), and the tests of the procedure measure offsets of 0 and 20 mV either side with and without noise.
   * - R24
     - The latch was balanced on the extraction by a constant found by trial (``TWIST_BALANCE``), and the layout script routed any netlist through channels and trunks.
     - serious
     - The comparator is drawn by hand. One latch half is drawn and placed mirrored about the pair's axis, so the tails, the strobe and the supplies are symmetric by construction, and both latch outputs cross at the axis the same way between shielding supply tracks. The driver's and the RC network's bands take their tracks and trunks from written tables, and a net missing from them stops the script.
     - ``signoff/redac_core.toml`` (DRC, LVS and the planted layout fault) in the same run, and the core's area fell from 258.5 by 413.2 um to 126.2 by 443.2 um. Stretch row ``comparator_offset_nominal``, the nominal extracted core's offset, 0.15, 0.11 and 0.22 mV at typical, slow_cold and fast_hot, and row ``comparator_offset_raw`` over 8 samples, 3 sigma of 14.0 mV (sigma 3.96 mV) against 5 mV (pending: the latch's mismatch, not the wiring, sets the spread).
   * - R25
     - Kickback onto the held input was 0.111 mV at fast_hot. The decision nets' stubs crossed the comparator's input nets, 1.59 fF in all.
     - serious
     - Only the latch band carries decision nets, and only the pair and input bands carry xa, xb, HLD and FOL.
     - Row ``comparator_kickback``, 0.0135, 0.0126 and 0.0153 mV at typical, slow_cold and fast_hot. The comparator bench prints the extracted coupling of the decision nets onto xa, xb, HLD and FOL (figures ``coupling_*_af``), 0 aF onto each.
   * - R26
     - The comparator had no guard ring, and its load resistors and capacitors no substrate tie in their rows.
     - minor
     - A ptap ring tied to VSS by its own wire surrounds the comparator, and the loads and capacitors sit between substrate ties.
     - DRC and LVS of the drawn core in ``signoff/redac_core.toml``.
   * - R27
     - After a full-scale step the held level missed the step-free level by 1.1 LSB at slow_cold, because tracking began half a clock after the end switch opened.
     - serious
     - Tracking starts at the end switch's opening.
     - Row ``buffer_settling``, NARROW driven.
