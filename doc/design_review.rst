Design review
=============

The reviews below have read shaft-trip. The review of the plan (R1-R10) read the specification, the
locked rows and the whole plan side by side, by reading only. A second reading of the plan
(S1, S2) found two cases that were then checked against the benches as built. The review of the
first cut (P1-P5) read the netlists of the whole chain, a clean-clone CI run (1828 s,
SIGNOFF OPEN), the trip and steps waveforms at every corner, and a probe of the first 25 us of
steps at typical and fast_hot. The review of the blocks that fixed P1-P3 (V1-V5: preamp, latch,
por, the ramped fixture and the benches resolve, offset and por) read them against the
specification and ran block decks, power-up decks and the demodulator's charge sharing at the
three corners and at crossings; it ran no whole-chain bench of its own. The review of the drawn
core (D1-D4) read spice/core.spice, layout/core.py, layout/reduce.py, signoff/core.toml with
bench/core.spice and the benches moved onto core, ran ``signoff run signoff/core.toml``, the core,
ina and entry benches at the three corners, and a script that summed the extracted capacitance
into a and b; it ran no whole-chain bench, no mismatch sample and no crossing. The review of
the sequencer (Q1-Q10) read rtl/seq.sv and its cocotb and reset benches against the
specification and ran its own cocotb cases and mutants of seq.sv in Icarus; it ran no gate-level
simulation, no flow and no ngspice bench. The review of the model (M1-M3) read model/,
its decks and tests and bench agree against the specification, ran bench model at the three
corners and over a few mismatch samples, agree once on a mutated copy, and mutants of the model
against its tests; it compared no mismatch sample of the model with the chain. The review of
the finished specification (T1-T7) read every block, the benches and their post code,
layout/reduce.py against Magic's extraction, the model and the sequencer, a clean-clone CI run
(SIGNOFF PASS, 195 CPU-minutes), probes of steps at fast_hot and slow_cold and one power-up run at
0 mT; T7 and B2-B3 come from the reading of the plan beyond the specification, by reading only.
The review of the sequencer in the chain (G1-G7) read the change that put the gate netlist into
bench testmode against the specification and the plan, ran testmode at slow_cold and fast_hot,
testmode with the entry wait mutated to 12 and to 1 periods (rebuilt through the flow and the
cosim), a lockstep comparison of seq.sv and the gate netlist in Icarus, the cocotb bench on the
gate netlist with a mutated bit, replays of testmode tables through bench/post/chain.py, and a
scratch power-up deck of the DAC at the three corners and three crossings; it ran no whole
``signoff run``, no mismatch sample and testmode at no crossing. The review of the drawn state,
por and preamp (W1-W7) read layout/state.py, layout/por.py, layout/preamp.py and
layout/devices.py with their schematics and benches, ran DRC, LVS and the three block benches
on the extraction and the schematic at the three corners, the chain's trip at slow_cold and
steps at typical and slow_cold with the three extractions in, one mutated preamp drawing and
two mutated por schematics; it ran no trip at typical or fast_hot, no testmode and no mismatch
sample. The review of the drawn latch (L1-L5) read layout/latch.py, the latch's schematic,
benches, extraction and fault, ran DRC, LVS and the faults, drawn_latch and bench latch at the
three corners, a decision-time probe, one-sided capacitors added to the extraction, resolve at
fast_hot, offset and steps over 40 samples at slow_cold with the extracted latch, and a split
input pair; it ran no trip, testmode, idd, powerup or por with the extracted latch. The review
of the drawn DAC (A1-A6) read spice/tdac.spice, layout/tdac.py, layout/reduce.py, the DAC's
bench and the matching tests, ran dac, entry and drawn_tdac on the full, the committed chain and
a corrected chain netlist, DRC and LVS of a contiguous placement, and a gradient model of the
unit arrays; it ran no testmode, steps or trip on the DAC and no mismatch sample.

A case is blocking where it fails a binding row or lets a check pass a broken circuit, major
where it leaves a requirement unchecked or takes most of a budget, and minor where it concerns
the form of the project.

Every figure up to D1 is transistor level on the schematic with estimated wire loads; later
ones run on the extracted core. Run CI-1 is ``bash .ci/run`` on a clean clone of commit 510da7d, and run CI-2 is the
same on commit 3d238a5, which repeated every figure of CI-1. Run CI-4 is the same on commit
c0d8990 (SIGNOFF OPEN, 1186 s, 145 CPU-minutes), and run CI-12 the same on commit e491970, with
the core extracted and the sequencer in the chain (see the README); runs CI-10 and CI-11 of an
earlier session, on commits that did not land, printed the same figures. Run CI-13 is the same
on commit 056e079 (the six blocks drawn, the DAC's chain netlist faulty, 169 CPU-minutes on a
shared machine) and run CI-14 on commit d6fb24c (SIGNOFF PASS for the drawn blocks, SIGNOFF OPEN
for the chain with powerup_zero_reversed open, 114.7 CPU-minutes). A run marked sim is
``signoff sim signoff/shaft_trip.toml BENCH`` on the blocks of that commit, and scratch marks a
copy of a bench's deck with one change. Three figures in a row are typical, slow_cold and
fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - case
     - severity
     - fix or reason
     - test or run
   * - R1
     - With R_inj near 100 Ohm the DAC current returns through the plate, which carries ~96 % of
       the test voltage. At +-27 % plate resistance the test trip moves ~+-0.5 mT.
     - blocking
     - Floating injection, a source and a matched sink of the code current across each R_inj
       (1 kOhm res_generic_po a side).
     - testmode at typical with the plate at 0.73x and 1.27x (sim): trip_err_mt 0.013082 and
       0.013084 mT. dac at typical (CI-1): plate_share_pct -3e-5 %.
   * - R2
     - The DAC chopped from CLK while spin and clamp follow the delayed clock. The clamp stores
       17-53 % of the flipped DAC step and the test trip reads 1.2-2.1 x B_OP.
     - blocking
     - The DAC is chopped by the delayed phase ph0, the edge of the spinning matrix.
     - test_trip (CI-1): +0.013 and -0.337 mT, fast_hot fails with the chain (P2).
   * - R3
     - Test mode cannot start with out high. A one-sided DAC never releases it, no trip comes,
       and a stale .meas can print a figure.
     - blocking
     - Bipolar DAC, sign inverts the chop. testmode starts with out high and releases it with
       sign = 1 at code 63 for two periods.
     - testmode at typical (CI-1): start_high 1, release_ok 1. The sequencer's re-entry case
       waits for rtl/seq.sv.
   * - R4
     - A flip-flop clocked by the strobe captures the previous decision, so out follows ~25 us
       after a step at slow_cold. step_errors had no time window.
     - blocking
     - The SR latch behind the StrongARM is the state. Steps land 250 ns after CLK rises.
       step_errors counts a switch later than 20 us and any change at 0 mT.
     - steps (CI-1): 0 errors, latency 4.77 and 14.79 us, 0 errors in 40 samples at slow_cold.
       fast_hot counts 3 errors (P2).
   * - R5
     - The noise budget left out the plate, the sense gates and R_inj. At 300-600 kHz bandwidth
       the stretch row reads 0.23-0.35 mT.
     - major
     - Amplifier at most 7 nV/rtHz, -3 dB at 230-300 kHz set by C_B (2 x 22 pF MIM).
     - ina (sim): 6.80 / 6.26 / 7.60 nV/rtHz, 245 / 201 / 304 kHz in the clamp phase.
       slow_cold and fast_hot miss (pending ina_bandwidth, ina_noise).
   * - R6
     - The operate point at slow_cold stacks to 2.83 mT with the gain 10 % low.
     - blocking
     - Gain 60 +-5 % at every corner, a resistor ratio through the constant-gm bias.
     - ina gain (sim): 61.08 / 58.31 / 59.40. b_op (CI-1): 1.937 / 2.787 mT, fast_hot has no
       transition (P2).
   * - R7
     - The startup figure passes a dead cell, which is within 2 % of its own final value, and
       can fail a good cell on the 1 ms ramp.
     - blocking
     - The ramped cell is compared with a held-on twin. settle_us is 1000 unless the twin
       carries 4-16 uA.
     - Planted fault no_startup caught, settle_us 1000 at every corner and both ramps (CI-1).
       Clean: 1.83 / 2.91 / 1.40 us at the 1 us ramp, 0 at 1 ms.
   * - R8
     - A latch sigma of 1.0 mV against 3.0 mV/mT at slow_cold gives ~15 % chance that one of
       the 40 samples misses 2.0 mT.
     - major
     - Latch input pair of 200 um2 a device, 0.64 mV sigma over 20 samples at slow_cold (scratch
       bench while sizing, not committed).
     - The model's latch offset bench, not built (row model_bsum_mismatch pending).
   * - R9
     - The test-mode error stack reaches 0.52-0.57 mT at fast_hot.
     - blocking
     - The trip is read at code - 0.5 LSB, and the dac bench prints the INL over codes 10-30.
     - dac at typical (CI-1): inl_mid_lsb 0.00007, dnl_lsb 0.00027, inl_lsb 0.00018. 40 samples:
       DNL at most 0.176, INL at most 0.091 LSB. test_trip as in R2.
   * - R10
     - Full +-3.2 mT ramps put the chain at 14-41 min of CI and one slow_cold run near the
       30-minute limit.
     - major
     - Narrow ramps of 1.1-2.9 mT each way at 0.025 mT a period, and four periods a level in
       steps.
     - CI wall time 1732 s (CI-1) and 1758 s (CI-2). One slow_cold run under a whole run's load:
       trip 8.6, testmode 8.9, steps 1.7 min.
   * - S1
     - A twin on the ramped supply stays dead with a dead cell, so the startup row can pass a
       cell that never starts.
     - blocking
     - The twin runs from a constant supply and starts by .ic. Own row startup_twin holds its
       current to 4-16 uA.
     - startup with the fault at typical (sim): settle_us 1000, twin 7.78 uA. startup_twin
       (CI-2): 8.05 / 5.60 / 11.25 uA.
   * - S2
     - steps started from an undefined state. A chain that never operates passes when out starts
       high, and a stuck output scores 0 errors.
     - blocking
     - steps starts at -4.5 mT and requires out low after it. latency_us reads 1000 when a
       switch never comes. Own rows steps_operate and steps_operate_mismatch.
     - tests/test_chain.py (stuck low, stuck high, late switch, glitch at 0 mT, start high).
       steps_operate (CI-2): 4.77 / 14.79 / 1000 us.
   * - P1
     - Power-up leaves the SR latch metastable (q at 1.25 V at typical, 1.56 V at fast_hot), the
       threshold carries no current, and the first CLK rise sets out at 5.004 us with no strobe.
     - blocking
     - Every whole-chain bench ramps vdd and IREF from 0. The SR latch has a dominant reset rstb
       from a power-on reset (spice/por.spice). steps requires out low through the whole first
       level.
     - steps (CI-4): 0 errors at every corner and in 40 samples at slow_cold. Own rows por_* at
       1 us and 1 ms ramps (CI-4): release 9.15 us after a 1 us ramp, at 1.17-1.36 V on a 1 ms
       ramp.
   * - P2
     - At fast_hot every decision is high, even with a - b near -10 mV. a and b swing to -0.8 V
       at reset and +0.6 V at evaluation.
     - blocking
     - Cause: the StrongARM's kick on the floating a/b. A static preamplifier
       (spice/preamp.spice) ahead of a StrongARM with a 40/0.5 um pair keeps every switching
       node off a/b.
     - Own row latch_resolves (CI-4): 0 wrong of 29 judged decisions at every corner, kick
       0.28 / 0.16 / 0.44 mV. The first-cut latch in a copy of that bench: 7 wrong, kick 84 mV
       at fast_hot (scratch). steps, trip and testmode met at fast_hot (CI-4).
   * - P3
     - b_sum is 0.750 mT at slow_cold (0.50 mT at typical process and -40 C), and b_op is
       0.013 mT inside its limit there.
     - blocking
     - Traced by one-factor staircase runs: the strobe's kick on a/b, turned differential by
       amplifier outputs 130 mV apart (design notes, entry 23). Fixed by the preamplifier of P2.
     - trip (CI-4): b_sum 0.000 / 0.000 / 0.000 mT at the 0.05 mT step, b_op 2.024 / 2.424 /
       1.774 mT.
   * - P4
     - No row holds the amplifier linear at 1.62 V with the 2.5 mV plate offset at its input.
       The gain is 6.4 % low at slow_cold with 5 mV.
     - major
     - Own row ina_linear: incremental gain at +-2.5 mV within 2 % of the gain at 0. The plan's
       +5 mV budget stays open (pending ina_linearity).
     - ina_linear (CI-4): 1.00 / 1.66 / 0.83 %.
   * - P5
     - Two review tables and two documents folders. Spice files open with header essays and
       ruled lines.
     - minor
     - One doc/ folder with this one table and a reference document, since absorbed into
       doc/datasheet.md. File heads are cut to a name line and ruled labels made bare.
     - The tree. Each edited netlist equals its earlier version with comments stripped.
   * - V1
     - The power-on reset released rstb ~5 us after the bias cell, whatever the clock's phase.
       With CLK first rising at 2.5 us the first decision read +22 mV where -23 mV was due, and
       out was high from 7.5 to 17.5 us at -4.5 mT (typical). A 100 us supply ramp failed too.
     - blocking
     - rstb is released at the first rise of clamp once the timer has run (two NAND latches),
       so the first decision's clamp phase starts after the start-up.
     - Own rows powerup_phase (CLK first rising at 2.5 and 4 us, either plate offset) and
       powerup_slow (100 us ramp) (CI-4): 0 us high at every corner. With rstb tied to the
       timer: 10 us high at 2.5 and 3 us (scratch, typical).
   * - V2
     - test_trip failed at every corner once the fixture ramped the supply: the DAC's 50 nA
       reference lines start at the rails and need ~0.4 ms, so the release 25 us after
       power-up never came.
     - blocking
     - testmode enters test mode after the magnetic ramp (555 us), with out high as the ramp
       leaves it. The DAC's time from power-up stays open (pending tdac_powerup).
     - test_trip (CI-4): -0.037 / -0.337 / +0.188 mT.
   * - V3
     - The preamplifier's input takes k from 0.998 to 0.931 / 0.938 / 0.921, against the plan's
       k >= 0.96, and B_OP rose 4.3 % at typical.
     - major
     - R1 and R2 shortened from 3.2 to 3.0 um. k is re-budgeted at its value with the
       preamplifier's 231 kOhm loads, 0.928 / 0.935 / 0.916 (scratch ac analysis on c0d8990),
       and the model must take k with the preamplifier in place (pending k_budget).
     - b_op (CI-4): 2.024 mT at typical.
   * - V4
     - bench/latch.spice ran at ngspice's default tolerances and decided +-0.5 mV wrongly at
       ss 1.98 V -40 C and ff 1.98 V -40 C (latch_errors 2).
     - minor
     - The chain's tolerances in bench/latch.spice, and in bench/offset.spice and
       bench/por.spice, where the same defaults misled.
     - latch (sim on c0d8990): 0 errors, 6.1 / 13.7 / 3.9 ns.
   * - V5
     - The preamplifier's comments claimed a gain of ~8 and 0.28 V of tail headroom; it was
       5.3 / 4.6 / 6.2 and 0.26 V. The offset budget rested on 20 samples.
     - minor
     - Loads from 154 to 231 kOhm (gain 7.9 / 6.8 / 9.1 by DC sweep), comments as measured,
       offset over 40 samples.
     - offset (sim on c0d8990, 40 samples at slow_cold): 0.509 mV sigma, worst 1.23 mV.
   * - D1
     - bench/core.spice flipped the plate-equivalent signal on CLK, while the spinning matrix
       flips on ph0, T_d later. The closed clamp stored part of the new phase, and core_bop read
       1.9 / 4.2 / 3.3 % high (2.019 / 2.381 / 1.948 mT against 1.982 / 2.284 / 1.885 with ph0).
     - major
     - The source follows v(ph0).
     - core (sim, extracted core): 1.982 / 2.284 / 1.885 mT.
   * - D2
     - Magic counts the metal4-metal3 overlap inside every MIM as wiring (84 aF/um2) on top of
       the MIM device, 1.888 pF between o1n and o1p and 0.42 pF across C1 and C2. The
       extracted amplifier reads about 4 % slow (f3db 234 / 289 kHz against 244 / 302 without
       those elements, typical / fast_hot).
     - minor
     - No change to the extraction. The amplifier's bandwidth budget is judged on the schematic
       figures, and the extracted ones are quoted beside them (signoff/pending ina_bandwidth).
     - ina (sim, schematic and extracted core).
   * - D3
     - bench/ina.spice sank the threshold current that bias_plate sources, which put cm at
       -0.32 V and the clamp switches at V_GS = +0.33 V while open.
     - minor
     - The source drives ith as bias_plate does.
     - ina (sim): gain and gain_dev_pct unchanged, f3db 234.2 kHz at typical.
   * - D4
     - bench/entry.spice, the DAC's settling after test_en rises, was in no configuration, and
       its final value was its own last sample, so it could not fail.
     - major
     - Own row tdac_entry (settle_us at most 120 us, the sequencer's 12-period wait, every
       corner), and 1000 when the injection still moves 0.2 % in the last 20 us.
     - entry (sim): 89.4 / 81.0 / 98.6 us.
   * - Q1
     - out rising on the fourth decision of a code is seen two rising edges later, when the DAC
       already holds the next code, so trip_code read code + 1. Noise in silicon makes this
       happen in about one run in five (100 fixed-seed runs at 0.2 mT rms: 20 wrong, +0.20 LSB).
     - blocking
     - Register ``decided`` holds the code that the deciding strobe saw, and trip_code takes it.
     - logic: cases on the third and fourth decision and the fixed-seed noisy run.
   * - Q2
     - With rst_n tied to test_en, a power-up with test_en high gives no reset: the three unused
       state encodings held the sequencer with done low.
     - major
     - ``default`` returns to IDLE. test_en must be low during power-up (datasheet, test mode).
     - logic: power-up case; reset.
   * - Q3
     - No bench case had out rising on the third or fourth decision of a code, so a sequencer
       that tests the step count before the edge (trip lost, 63 reported) passed.
     - major
     - Cases on the third and fourth decision and a fixed-seed noisy run.
     - logic, and that mutant run on a copy.
   * - Q4
     - test_en dropped with rst_n held high was tried only while stepping; a sequencer that kept
       done and trip_code through a drop, or ignored a drop in the entry wait, passed.
     - major
     - test_en dropped at every period from entry to past done with rst_n high.
     - logic, and both mutants run on copies.
   * - Q5
     - The high-glitch case could not fail, because rst_n followed the glitch.
     - minor
     - The glitch is applied with rst_n held high and checked at every falling edge.
     - logic.
   * - Q6
     - An output that never falls after the release (stuck high, or B_RP below -6.3 mT) held the
       sequencer in the release with done low.
     - major
     - After 16 periods without out low the run ends with done and trip_code 0 (a failed release;
       code 0 is never a trip for B_OP of at least 1.2 mT).
     - logic: case with out stuck high.
   * - Q7
     - The 4-bit count truncated a longer entry wait silently (ENTRY_WAIT = 20 released after
       62.7 us, before the DAC settles).
     - minor
     - count is 6 bits and an elaboration check refuses a wait that does not fit.
     - Icarus and Yosys elaborate seq.sv.
   * - Q8
     - trip_code 63 means either a trip at 63 or no edge, and a trip_code equal to start means a
       trip at or below start.
     - minor
     - Stated in the datasheet's test-mode section.
     - doc/datasheet.md.
   * - Q9
     - bench/post/chain.py read the code on the DAC pins at out's rise and never the
       sequencer's trip pins.
     - major
     - Not fixed: the chain's testmode does not run the sequencer's cells (doc/design-notes.md,
       entry 45; signoff/pending, sequencer), so no chain bench has trip pins to read. The
       cocotb bench checks trip_code against the code at out's rise in every case.
     - logic.
   * - Q10
     - seq.sv opened with a summary line, and its port names (out, trip_code) differ from the
       plan's (hall_out, trip).
     - minor
     - The summary line is gone. The ports keep the names of the IP top and the datasheet.
     - rtl/seq.sv.
   * - M1
     - The known-answer test of the model's readings never checked V_th with each state, the
       clamp step, I_p or the temperature, so eight one-line slips passed every test. Reading
       the clamp step from the offset value drops the comparator offset from
       model_bsum_mismatch (0.45 mT of bsum_mt in a slow_cold sample) and passes signoff too.
     - major
     - A test with every value unequal (V_th +7.3 / -7.1 mV, clamp step 40 uV, offset 0.2 mV,
       I_p 101 uA, poles 250 / 300 kHz, 100 C) checks every field and B_OP and B_RP by hand.
     - tests/test_model.py (test_read_parameters_every_field).
   * - M2
     - Bench agree passes a model that drops the plate's 800 ppm/K drift: -0.130 mT at
       slow_cold (2 CPU-minutes, mutated copy), inside the locked 0.15 mT.
     - major
     - The locked window stays; the temperature is held by M1's test at 100 C, and the datasheet
       says that agree cannot resolve a slope error of 5-7 % at the corners.
     - tests/test_model.py; doc/datasheet.md (Model).
   * - M3
     - The noise test used k = 1 and equal noise bandwidths, so dropping k (fast_hot 0.229 to
       0.267 mT) or doubling one phase's bandwidth passed.
     - minor
     - Known answers with k = 0.88 and 300 / 400 kHz in both orders, and settling with unequal
       poles in both orders.
     - tests/test_model.py.

   * - T1
     - The sequencer had never run against the chain. Bench testmode drove the code from a
       stand-in that changed it 250 ns after CLK rose, while seq changes it at CLK's rise,
       120-190 ns before the clamp opens.
     - major
     - testmode runs the IP top with the sequencer's routed gate netlist in Icarus under
       d_cosim (spice/seq_cosim.spice), and reads trip5..trip0 after done.
     - test_trip (CI-12): -0.074 / -0.374 / +0.176 mT, trip code 20 / 21 / 20 from the
       sequencer's pins, equal to the DAC pins' code at out's rise.
   * - T2
     - Power-up was checked only at -4.5 mT, where a false high clears at the next decision. At
       0 mT the hysteresis would hold it.
     - major
     - Own rows powerup_zero (0 mT, 1 us and 100 us ramps) and powerup_zero_reversed (the same
       with the plate offset reversed). The second fails on the 100 us ramp (G1) and stands in
       signoff/pending.
     - powerup_zero (CI-12): 0 us high at every corner and both ramps. powerup_zero_reversed:
       0 us on the 1 us ramp, 45.0 / 35.0 / 55.0 us on the 100 us ramp.
   * - T3
     - The SR latch's and por's 100 fF holders answered a flip that may be numerical, and no rerun
       without them with the tolerance tightened had been made.
     - major
     - Rerun (design notes, entry 48): the flip is numerical, gone with trtol = 1, reltol = 1e-5,
       chgtol = 1e-16 or 1 ns points at the edges, at 1.75-2.8 times the CPU. Without the holders
       1 of 40 samples failed at the chain's tolerances. The holders stay, and their comment
       says what they answer.
     - steps over 40 samples at slow_cold with and without the holders and with trtol = 1 (sim);
       function_mismatch (CI-12): 0 errors.
   * - T4
     - Crossings ran no trip or testmode, so b_op, b_rp, b_sum and test_trip were not shown at
       ff 1.98 V -40 C with res high or at ss 1.62 V 120 C with res low.
     - major
     - trip and testmode with their rows at slow_hot and fast_cold in signoff/crossings.toml,
       printed by bench/post/crossings_table.py.
     - make crossings on a clean clone of commit e491970 (SIGNOFF PASS): B_OP 1.874 /
       2.274 mT, b_sum below the grid, test_trip +0.176 / -0.324 mT at slow_hot / fast_cold
       (design notes entry 55 for the post's repeated time row).
   * - T5
     - b_op, b_rp and b_sum are read on a 0.05 mT grid and agree on a 0.02 mT grid, and "0.000"
       means below the grid.
     - minor
     - The grids stand beside the figures in the README and the datasheet.
     - README, doc/datasheet.md.
   * - T6
     - The test trip reads V_th / (k A I_LSB R_inj). It cannot see the real plate's sensitivity,
       which the bench plate fixes at 310 V/AT.
     - minor
     - The datasheet says what the test trip measures, what it cannot see and how a tester
       relates it to the magnetic operate point.
     - doc/datasheet.md (Test mode, What the test trip measures).
   * - T7
     - A tester that raises test_en 100 us after power-up got a release on a DAC at half its LSB:
       the DAC's lines take 0.41 / 0.49 / 0.33 ms from power-up and the sequencer waited 12
       periods from test_en.
     - blocking
     - ENTRY_WAIT = 56 periods, so the release comes 0.59 ms after test_en. testmode enters
       25.25 us after power-up. Own rows test_entry, test_release and tdac_powerup.
     - test_entry (CI-12): 24.4 / 24.3 / 24.4 us; test_release 589.75 us; tdac_powerup
       403.6 / 475.1 / 323.7 us after test_en.
   * - B2
     - The CPU plan rested on fixes that the design notes refuted, and a run tuned just under
       150 CPU-minutes goes over under load.
     - major
     - The dac bench as one operating point and one transient (entry 47), bypass in the fixture
       (entry 49), shorter steps and testmode (entry 54), a CPU table per bench in the README.
       The cost of the XSPICE bridges is entry 53.
     - CI-12: 137.5 CPU-minutes (1235 s wall; CI-10 and CI-11 read 126 and 142); README, CPU table.
   * - B3
     - As T7, from the reading of the plan beyond the specification.
     - blocking
     - As T7.
     - As T7.
   * - G1
     - powerup_zero_reversed failed at every corner and stood in no pending row, so the run
       would end SIGNOFF FAIL. After a 100 us ramp with the plate offset reversed the part holds
       a false operate at 0 mT.
     - blocking
     - Listed in signoff/pending with its cause (design notes, entry 52). Not fixed: the power-on
       reset releases on the bias cell, which cannot see IREF still ramping.
     - CI-12: SIGNOFF OPEN with that one row open.
   * - G2
     - No row checked that the entry wait covers the DAC's start. The sequencer rebuilt with an
       entry wait of 12 and of 1 period passed test_trip and test_entry, because the ramp from
       code 15 spends over 200 us below the trip.
     - major
     - Own rows test_release (at least 580 us after test_en) and tdac_powerup (the DAC within 1 %
       of its value at most 570 us after test_en raised 10 us after a 1 us ramp).
     - CI-12: test_release 589.75 us; the mutant with 12 periods releases at 175 us and fails it
       (review run).
   * - G3
     - A gate netlist left behind by a change of rtl/seq.sv passed CI, because the logic rows ran
       the RTL and testmode the committed gates. seq.sv with the old entry wait differed from the
       gates in 61042 of 70497 cycles of a lockstep run.
     - major
     - Own row logic_gates_bench runs the cocotb bench on rtl/seq_gates.v with the kit's
       functional cell models, every case but the one that sets the RTL's own registers.
     - logic_gates_bench (CI-12): 0 failures. A trip_code[3] stuck at 0 in the gates fails its
       noisy_runs case (review run).
   * - G4
     - The trip pins were checked at one code a corner (20, 21, 20), so two swapped or stuck trip
       bits passed, and xseq in spice/shaft_trip.spice was a hand-written positional list.
     - major
     - The gate-level cocotb bench of G3 checks trip_code at many codes. tests/test_cosim.py
       checks that both views of seq share one port list and that xseq connects each port to its
       net.
     - tests/test_cosim.py; logic_gates_bench.
   * - G5
     - testmode with d_cosim cost about twice the stand-in's CPU, and the new power-up rows added
       12 runs, on a run already over its budget.
     - major
     - Entries 47, 49, 53 and 54; the per-bench CPU table in the README.
     - CI-12: 137.5 CPU-minutes, testmode 45 of them.
   * - G6
     - The datasheet, signoff/pending and a Makefile comment still described the old sequence.
     - minor
     - Rewritten.
     - The tree.
   * - G7
     - Three .orig files from a patch were left in the tree.
     - minor
     - Removed.
     - The tree.
   * - W1
     - The wire-load estimates left the schematics of state, por and preamp while the chain still
       ran those schematics, so every chain row ran them with no wire load at all. trip at
       slow_cold read b_op 2.424 mT that way and 2.474 mT with the three extractions.
     - major
     - The chain takes the extracted netlists of all six drawn blocks (signoff/shaft_trip.toml).
     - Run CI-13 (README).
   * - W2
     - The extraction raises the preamp's input capacitance by 22 % (724 to 888 fF at typical;
       24 fF from a's gate to bp's drain, multiplied by the pair's gain), which lowers k, and no
       row bounded the absolute value.
     - major
     - Own row preamp_cin (at most 1 pF) beside preamp_cin_asym; k_budget in signoff/pending
       keeps the schematic's figures with a note.
     - Run CI-13, signoff/core.toml.
   * - W3
     - A preamp drawing with every A finger in the upper row and every B finger in the lower
       passed DRC, LVS and preamp_cin_asym (0.87 fF); the centroids stood 16.9 um apart.
     - major
     - The pair and load patterns are constants of the scripts, and tests/test_layout_matching.py
       holds their centroids equal. A script that builds its rows from other strings is not
       seen.
     - tests/test_layout_matching.py.
   * - W4
     - por_release_drawn could not see the timer: a capacitor cut tenfold released at the same
       9.154 us, because the release waits for the first clamp rise after 4.95 us anyway.
     - major
     - Own row por_timer_drawn (ok to ready, 2.5-10 us).
     - Run CI-13, signoff/core.toml.
   * - W5
     - A release NAND tied to vdd made rstb pulse with every clamp, and por_release_drawn still
       passed (9.154 us); only held_ok and low_ok saw it, and no row of signoff/core.toml read
       them.
     - major
     - Own rows por_held_drawn and por_low_drawn.
     - Run CI-13, signoff/core.toml.
   * - W6
     - The README and the datasheet still called the core the one drawn leaf.
     - minor
     - Rewritten.
     - The tree.
   * - W7
     - state's row read only out's edge; the delay to out and to the steering went unmeasured.
     - minor
     - Own row state_delay (latest of out, state and stateb, at most 10 ns).
     - Run CI-13, signoff/core.toml.
   * - L1
     - The latch's wire-load estimates left its schematic while the chain still ran it: bench
       latch decided in 15.33 ns at slow_cold that way and in 26.69 ns with the drawn latch.
     - major
     - As W1: the chain runs the six extracted blocks (the latch with its couplings moved to
       ground, design notes entry 62). resolve at fast_hot (0 wrong, kick
       0.988 mV), offset over 40 samples (0.586 mV sigma) and steps over 40 samples (0 errors)
       held on the extracted latch (runs of the review).
     - Run CI-13 (README).
   * - L2
     - No row read the decision time, and the extraction takes more than half of its budget:
       9.11 / 26.69 / 5.70 ns against 7.2 / 15.4 / 4.5 ns on the schematic (50 ns at slow_cold).
     - major
     - Own rows latch_decision (at most 50 ns) and latch_decisions_right on bench latch in
       signoff/core.toml, with preamp, latch and state extracted.
     - signoff/core.toml; sim: 9.22 / 26.54 / 5.76 ns.
   * - L3
     - A pair drawn AAAAAAAA (all of a on the left) passed DRC, LVS and latch_offset_drawn
       (0.0082 mV) on the drawing before the pattern became a constant.
     - minor
     - tests/test_layout_matching.py fails on that pattern.
     - tests/test_layout_matching.py.
   * - L4
     - latch_offset_drawn had no planted fault, though 1 fF on xa alone moves it by 1.24 mV.
     - minor
     - tests/faults/layout_latch_stub.patch leaves a 10 um metal4 stub on xa only; it passes
       DRC and LVS and fails the row (-1.03 mV at typical).
     - [[fault]] in signoff/core.toml.
   * - L5
     - bench por loaded rstb with 10 fF; the drawn latch gives it 28 fF of wiring and six gates.
     - minor
     - 50 fF on rstb; por releases 9.156 / 9.161 / 9.155 us (sim).
     - Runs of bench por.
   * - A1
     - reduce.py --ground wrote the last capacitor it read for every grounded net: all 121 such
       capacitors of tdac_chain.spice read 70.2 fF, where ptop has 2248.8 fF and a5 7.4 fF. The
       slowed switch edges cut the chop's spikes 2.4-3.6 times (+9.6 / -8.7 mV against +23.2 /
       -31.4 mV with every coupling kept) and moved tdac_entry from 96.9 to 89.5 us at typical.
     - blocking
     - Each net's own total. Run CI-13 ran on the faulty netlist; its figures are not quoted.
     - tests/test_reduce.py (unequal totals in both orders).
   * - A2
     - The tests of --ground compared femtofarads with pytest.approx's default absolute tolerance
       of 1e-12, so 70 fF equalled 2 fF and the faulty option passed 19 tests.
     - blocking
     - Comparisons in fF with no absolute tolerance, and a case whose two nets differ.
     - tests/test_reduce.py.
   * - A3
     - A placement filled in raster order (each bit one contiguous block) passed DRC, LVS (214
       devices) and tdac_chop (0.00020277 %, unchanged); a gradient of 1 mV per 100 um gives it
       a DNL of 0.11-0.13 LSB against 0.001 LSB as drawn (a model, not a simulation).
     - major
     - tests/test_layout_matching.py holds every unit of a bit of 2 or more units paired through
       the array's centre with a unit of the same bit, the two 1-unit bits paired with each
       other, each bit's unit count, and the 32-unit groups on every row.
     - tests/test_layout_matching.py.
   * - A4
     - "No current into the amplifier nodes with test_en = 0" has no row: bench dac prints
       ileak_off_pa 141.1 at typical (and 3263 pA at fast_hot, tdac helper's run).
     - major
     - Listed in signoff/pending as tdac_leak_off; its effect is inside the magnetic rows (b_op,
       b_rp, b_sum), which are met.
     - signoff/pending.
   * - A5
     - --ground also moved each net's capacitance to vdd onto vss (1193.8 of ptop's 2248.8 fF).
     - minor
     - Each net's capacitance stays on its own rail.
     - tests/test_reduce.py.
   * - A6
     - centroid_map's comment claimed a placement chosen against a bowl-shaped gradient; only the
       groups of 8 units or more are balanced in their second moments (a bowl of 1 mV gives
       0.047 LSB at code 31 to 32 in the model).
     - minor
     - The comment says what is balanced and what is not.
     - layout/tdac.py.
