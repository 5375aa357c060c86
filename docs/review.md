# Review table

The design review of the plan found R1-R10 (faults in the plan and their fixes); a second
reading of the plan found two more cases, entered in doc/design_review.rst (S1, S2). Each row
names the run or test that shows the fix, or the part still to come that will. Figures are
transistor-level, schematic (no layout exists yet). "Run CI-1" is `bash .ci/run` on a clean
clone of commit 510da7d (README; run CI-2 on 3d238a5 repeated every figure); the testmode runs
at 0.73x/1.27x plate resistance are `signoff sim signoff/shaft_trip.toml testmode --corner typical --at rplate=0.73,1.27` on the
same blocks; the ina figures are `signoff sim signoff/shaft_trip.toml ina --corner
typical,slow_cold,fast_hot` on the same blocks.

| id | fix in the design | shown by | status |
|---|---|---|---|
| R1 | Floating injection: per side a source and a matched sink of the code current across R_inj (spice/tdac.spice, spice/inject.spice); R_inj = 1 kOhm res_generic_po a side. The chop swaps which end of R_inj each current enters, so a source-sink imbalance reaches the plate the same way in both chop states and the spinning cancels it. | `testmode` at typical with the plate at 0.73x and 1.27x resistance (`--at rplate=0.73,1.27`): trip_err_mt 0.013082 mT at 0.73x and 0.013084 mT at 1.27x (the same trip code, 20; moves by 2e-6 mT, within the 0.05 mT asked). The dac bench prints the chopped plate share: -3e-5 % at typical. The `dac` bench is loaded by the spin matrix, the plate model and the amplifier's input (bias_plate reference, spin, hall_plate, ina, bias_cgm). | shown at typical |
| R2 | The DAC is chopped by the delayed phase ph0/ph0b from clkgen, the same edge as the spinning matrix (spice/hall_afe.spice: xdac ... ph0 ph0b). | `testmode` at typical: trip_err_mt +0.013 mT (magnetic B_OP 1.937 mT, test trip code 20, read 1.95 mT); slow_cold -0.337 mT (row test_trip). | met at typical and slow_cold; fast_hot fails (chain fails hot, pending) |
| R3 | Bipolar DAC: sign inverts the chop; the testmode bench starts with out high (+4.5 mT, test mode off), then releases it with sign = 1 at code 63 for two periods, and again before the DAC ramp. | `testmode` at typical prints start_high = 1 and release_ok = 1 (bench/post/chain.py refuses the trip figure otherwise: tests in tests/test_chain.py). The sequencer's re-entry case waits for rtl/seq.sv (not built). | shown at typical (bench); sequencer to come |
| R4 | The SR latch behind the StrongARM is the state (spice/latch.spice): out changes within ns of the deciding strobe. Steps land 250 ns after CLK rises, just after the clamp opens. step_errors counts a switch later than 20 us, a missing or wrong-way switch and any change at 0 mT. | `steps` at typical: step_errors 0, latency_us 4.77 us; at slow_cold: step_errors 0, latency_us 14.79 us; 0 errors in all 40 mismatch samples at slow_cold (row function_mismatch). | shown at typical and slow_cold; fast_hot fails (3 errors, the chain fails hot: pending) |
| R5 | Amplifier noise <= 7 nV/rtHz; -3 dB bandwidth 230-300 kHz set by an explicit capacitor (2 x 22 pF MIM across the first-stage outputs). | `ina` bench: typical gain 61.08, f3db 245.4 kHz (clamp phase) / 278.8 kHz (evaluate), noise 6.80 nV/rtHz; slow_cold 58.31, 200.8 / 228.0 kHz, 6.26 nV/rtHz; fast_hot 59.40, 303.6 / 344.3 kHz, 7.60 nV/rtHz (`signoff sim signoff/shaft_trip.toml ina --corner typical,slow_cold,fast_hot`, one run each) | met at typical; slow_cold and fast_hot miss (pending ina_bandwidth, ina_noise) |
| R6 | Gain A = 60 +-5 % at every corner as a resistor ratio through the constant-gm bias (every amplifier PMOS is a copy of the bias cell's unit device). | `ina` bench gain: 61.08 / 58.31 / 59.40 at typical / slow_cold / fast_hot; `trip` b_op at every corner: 1.937 / 2.787 / no transition (fast_hot). | gain within 60 +-5 % at all three corners; b_op met at typical and slow_cold, fast_hot fails (pending) |
| R7 | The start-up twin runs from a constant supply and starts from `.ic`; settle_us = 1000 unless the twin's current is 4-16 uA. | planted fault tests/faults/no_startup.patch (start-up devices removed) must fail row startup: caught, settle_us = 1000 at every corner and both ramps (run CI-1). Clean: 1.83 / 2.91 / 1.40 us (1 us ramp) and 0 (1 ms ramp) at typical / slow_cold / fast_hot. | shown: the fault is caught at all three corners |
| R8 | Latch input pair 200 um2 a device (200/1 um): offset sigma 0.64 mV over 20 samples at slow_cold (scratch offset-ramp bench while sizing; not a committed bench). | The latch offset bench over mismatch samples belongs to the model's block benches (model/, not built); row model_bsum_mismatch waits for it. | open: model not built |
| R9 | Trip read at code - 0.5 LSB (bench/post/chain.py, tests); the dac bench prints INL over codes 10-30. | `dac` at typical: inl_mid_lsb 0.00007 LSB (whole-range INL 0.00018, DNL 0.00027; 40 mismatch samples: DNL <= 0.176, INL <= 0.091 LSB); `testmode` at typical: trip_err_mt +0.013 mT (magnetic B_OP 1.937 mT, test trip code 20, read 1.95 mT); slow_cold -0.337 mT. | shown at typical |
| R10 | Narrow ramps (+1.1..+2.9 and -1.1..-2.9 mT, 0.025 mT a period) in trip and testmode; 4 periods a level in steps. | CI wall time 1732 s (29 min) on 8 cores (README); each bench's run time: under a whole run's load, one run at slow_cold: trip 8.6 min, testmode 8.9 min, steps 1.7 min, idd 1.5 min (typical), dac 1 min (typical), startup < 0.1 min | within the 30-minute aim |
