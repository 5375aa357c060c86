# shaft-trip

shaft-trip is a digital Hall switch front end for the rotor-position input of a brushless DC
motor driver on SKY130 (1.8 V devices, 1.62-1.98 V, -40 to 120 C). A spinning-current Hall
plate feeds a two-stage resistively loaded amplifier. Two clamped 10 pF MIM capacitors form a
high-pass-filter demodulator whose clamp level, the threshold, is steered by the output state.
A static preamplifier and a StrongARM latch decide once a chopping period, and an SR latch holds
the state. Operate and release points are +2.0 and -2.0 mT, with plate and amplifier offsets
cancelled. A power-on reset holds the state released until the bias has started and a whole
clamp phase has passed. In test mode a 6-bit current-steering DAC injects a chopped equivalent
Hall voltage (0.1 mT a code), so a tester finds the trip point with no magnet. The technique is
that of "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field Applications"
(Sensors, 2012), sections 3.1 (switched Hall plate) and 3.2 (signal conditioner).

Every analog block is transistors. The amplifier and the demodulator form one drawn cell, core;
the preamplifier, the StrongARM latch, the state buffers, the power-on reset and the test DAC are
drawn too, and every chain row runs on the six extracted netlists. The chain meets its locked
rows at the three corners. A Python model (`model/`) takes its parameters from block
simulations at each corner and mismatch sample and holds the sum of the switch points under
mismatch; bench agree compares its operate point with the chain's. The test-mode sequencer
(`rtl/seq.sv`) has a cocotb bench around the model, an Icarus reset test and the kit's stock
OpenROAD flow (`flow/`), and its routed gate netlist runs in the chain's testmode bench in Icarus
under ngspice's d_cosim, where it finds the trip from 25 us after power-up. The reference manual is `doc/datasheet.md`. All that is not built or
not met stands in `signoff/pending`, which CI prints.

## Block diagram

```
 bench: Hall plate model (a b c d)        CLK/CLKB 100 kHz       IREF 10 uA (sunk from iref)
            |                                   |                       |
   bias_plate (IREF x10 -> plate, x1 -> I_th, x1 -> DAC) --- spin (8 TGs) <--- clkgen
                                              | inp_plate/inn_plate   (ph0/ph90 delayed by T_d,
  tdac (6 b, bipolar, chopped by ph0) ---> inject (R_inj in series)    clamp, strobe)
                                              | inp/inn
                   bias_cgm (constant-gm + start-up) ---> core: amplifier (2 resistive PMOS pairs,
                        |                     |   A ~ 60) and demodulator (C1 C2 10 pF MIM, clamp
                        |                     |   switches, R1..R4, I_th steered by state), drawn
                        |                     | a/b (floating in evaluation)
                        +---> preamp (static PMOS pair, gain 7-9)
                        |                     | pa/pb
                        +---> por ---rstb---> latch (StrongARM, SR latch = state) ---> state ---> out
```

One block a file in `spice/` (hand-written subcircuits, a reason beside each device's size);
`spice/hall_afe.spice` joins them. Benches are plain ngspice decks in `bench/`
(`bench/fixture.spice` is the whole-chain fixture, which ramps the supply and IREF from 0;
`bench/models/hall_plate.spice` the bench plate: 310 V/AT, 2.5 mV offset, 800 ppm/K, 5 kOhm).
`bench/post/` holds the project's own measurements (trip points, step errors, test-mode trip,
decisions against the comparator's input, power-up, DAC linearity), tested in `tests/`.
`layout/` holds one gdstk script a drawn block (`core.py`, `preamp.py`, `latch.py`, `state.py`,
`por.py`, `tdac.py`) on the device functions of `devices.py`, and `reduce.py`, which merges the
parallel fingers of the extractions. `sizing/gmid.py` sweeps gm/ID tables from the kit. `doc/` holds the datasheet
(`doc/datasheet.md`, the design, its blocks, testbenches, test mode and model), the design notes
(`doc/design-notes.md`, failures met with cause and fix) and the review table
(`doc/design_review.rst`).

Ports follow the plan's table but for these choices. ina and demod are folded into core
(`vdd vss inp inn vbias clamp state stateb ith outp outn a b`). bias_plate also gives ith and idac (the
threshold current and the DAC reference are IREF mirrors made beside the plate current). inject
is the two R_inj alone (`vss inp_plate inn_plate inp inn`). tdac's four outputs are the four
injection nodes (`inp inp_plate inn inn_plate`), since the chop steers each current between the
two ends of R_inj. The strobe is a pulse from CLK's fall to ph0's fall (T_d), so the latch resets
as the clamp closes (doc/design-notes.md, entry 19). Two blocks are added: preamp
(`vdd vss a b vbias ap bp`) between the demodulator and the latch, and por
(`vdd vss vbias clamp rstb`), whose rstb is a seventh port of latch
(`vdd vss a b strobe rstb q qb`).

## Results

Figures of run CI-14: `bash .ci/run` with an empty HOME on a clean clone of commit d6fb24c, on
this 8-core machine, 2026-12-24, with the machine otherwise idle: 986 s wall, 114.7 CPU-minutes
(6762 s user, 121 s sys), SIGNOFF PASS for the drawn blocks (signoff/core.toml) and SIGNOFF OPEN
for the chain, exit 0. The one open item is own row powerup_zero_reversed (signoff/pending). The
source of a chain figure is the transistor netlist with six blocks extracted by Magic
(capacitance only): core, preamp, latch, state, por and tdac. The core keeps its coupling
capacitors; in the other five every coupling is moved to ground at both ends (the DAC's
couplings to its injection nodes kept), and their own rows in signoff/core.toml run on the full
netlists (doc/datasheet.md, Layout). bias_plate, bias_cgm, spin, inject and clkgen are
schematics. testmode adds the sequencer's routed gate netlist in Icarus under d_cosim.
"extracted" marks a block alone. Columns are the locked corners. Run CI-15, the same on commit
6d2c348 (the block scripts' shared helpers moved into layout/devices.py, drawings unchanged),
wrote the same values of every row in 929 s wall and 107.7 CPU-minutes, and run CI-16 on commit
5c3efe9 (the block scripts' shared rectangles in layout/devices.py, every drawing unchanged) wrote
them again in 1155 s wall and 134.2 CPU-minutes. The three runs simulate the same netlists; their
CPU ranges from 107.7 to 134.2 minutes on this machine.

| row | source | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| b_op (mT, 0.05 mT grid) | chain, six blocks extracted | 1.2 .. 2.8 | 2.024 | 2.424 | 1.824 | met |
| b_rp (mT, 0.05 mT grid) | chain, six blocks extracted | -2.8 .. -1.2 | -2.024 | -2.424 | -1.824 | met |
| b_sum (mT, 0.05 mT grid) | chain, six blocks extracted | <= 0.3 | 0.000 | 0.000 | 0.000 | met |
| function_typical, function (errors) | chain, six blocks extracted | 0 | 0 | 0 | 0 | met |
| function_mismatch (errors, 40 samples) | chain, six blocks extracted | 0 | | 0 in all 40 | | met |
| test_trip (mT, 0.1 mT codes against the 0.05 mT grid) | chain, six blocks extracted, sequencer's gates | -0.5 .. 0.5 | -0.074 | -0.374 | +0.126 | met |
| dac_dnl / dac_inl (LSB) | DAC extracted with core as load | 0.5 / 1 | 0.00027 / 0.00018 | | | met |
| dac_dnl_mismatch / dac_inl_mismatch (LSB, 40 samples) | DAC extracted with core as load | 0.5 / 1 | worst 0.150 / 0.100 | | | met |
| supply_current (uA) | chain, six blocks extracted | <= 410 | 323.9 | | | met |
| startup (us; 1 us / 1 ms ramp) | bias_cgm with core as load | <= 20 | 2.05 / 0 | 2.80 / 0 | 1.62 / 0 | met |
| core_bop (mT, signoff/core.toml) | extracted core with the extracted preamp | 1.2 .. 2.8 | 2.050 | 2.334 | 1.984 | met |
| model_bsum_mismatch (mT, worst of 40 samples) | model | <= 2.0 | worst of all 0.779 | | | met |
| model_agree (mT, model minus chain, 0.02 mT grid) | model against chain, six blocks extracted | -0.15 .. 0.15 | -0.010 | -0.010 | -0.010 | met |
| logic_bench / logic_reset (failures / unknown outputs) | RTL, Icarus | 0 / 0 | 0 / 0 | | | met |
| slack_slow / slack_fast (ns), route_violations | routed netlist, OpenSTA | >= 0, 0 | 0.703 / 0.211, 0 | | | met |
| noise (stretch, mT rms, estimate) | model | <= 0.25 | 0.197 | 0.172 | 0.229 | stretch: met |
| bop_temperature (stretch, mT; -40 / 27 / 120 C) | chain, six blocks extracted | 1.7 .. 2.3 | 2.124 / 2.024 / 2.074 | | | stretch: met |

The project's own rows, same run:

| own row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| test_entry (us, test_en after the supply reaches 1.62 V) | <= 30 | 24.34 | 24.25 | 24.43 |
| test_release (us, release after test_en) | >= 580 | 589.75 | 589.75 | 589.75 |
| tdac_entry (us) | <= 120 | 96.8 | 87.2 | 106.5 |
| tdac_powerup (us after test_en, 10 us after a 1 us ramp) | <= 570 | 420.3 | 504.4 | 322.0 |
| logic_gates_bench (failures, gate netlist in Icarus) | 0 | 0 | | |
| latch_resolves (wrong decisions) | 0 | 0 | 0 | 0 |
| latch_offset_mismatch (mV sigma, 40 samples) | <= 0.7 | | 0.445 | |
| threshold_mismatch (mV sigma, 40 samples) | <= 0.1 | | 0.065 | |
| clamp_mismatch (mV sigma, 40 samples) | <= 0.3 | | 0.001 | |
| ina_linear (%) | <= 2 | 1.00 | 1.66 | 0.83 |
| steps_operate (us) / steps_operate_mismatch (us, 40 samples) | <= 20 | 14.76 | 14.77 / <= 14.77 | 14.76 |
| startup_twin (uA) | 4 .. 16 | 8.05 | 5.60 | 11.25 |
| powerup_phase, powerup_slow (us high) | 0 | 0 | 0 | 0 |
| powerup_zero (us high at 0 mT, 1 us and 100 us ramps) | 0 | 0 | 0 | 0 |
| powerup_zero_reversed (us high at 0 mT, offset reversed, 1 us / 100 us ramp) | 0 | 0 / 45.0 | 0 / 0 | 0 / 55.0 |
| por_release (us after a 1 us ramp) | 2 .. 20 | 9.16 | 9.16 | 9.15 |
| por_release_supply (V, 1 ms ramp) | >= 1 | 1.28 | 1.38 | 1.17 |
| por_current (uA) | <= 0.5 | 0.017 | 0.015 | 0.019 |

The trip ramps step 0.05 mT a period, so b_op and b_rp read up to 0.05 mT late and b_sum carries
up to 0.05 mT of the ramp's step; "0.000" means below that grid. In run CI-12, with the core the
only drawn block, B_RP read one step above -1.824 mT at fast_hot and b_sum one step; with the six
blocks extracted both sides read 1.824 mT there. agree's
ramp steps 0.02 mT a period. The test trip is a code of 0.1 mT read at its middle. steps now goes
from -4.5 mT straight to +4.5 mT, which the first evaluation after the step cannot see (the clamp
phase held -4.5 mT and the Hall voltage changes sign between the phases), so steps_operate reads
the second decision, 14.76 us, at every corner.

powerup_zero_reversed is open: with the plate offset reversed and the supply and IREF ramped
over 100 us, out is set high at 0 mT and held, because decisions taken while IREF still ramps
read the growing plate offset as a field (doc/design-notes.md, entry 52). The 1 us ramp is clean.

The six planted faults are caught: with tests/faults/no_startup.patch (start-up devices
removed) row startup fails, with tests/faults/threshold_mirror_ratio.patch (bias_plate's
threshold mirror drawn two units wide) the model's operate point leaves its window (own row
model_bop), with tests/faults/logic_step_three.patch (the code stepped every three periods) the
cocotb bench fails, with tests/faults/layout_short_threshold.patch (both sides' switches wired to
q in layout/core.py) and tests/faults/layout_latch_cross.patch (the StrongARM's cross-coupled
gates miswired in layout/latch.py) LVS fails, and with tests/faults/layout_latch_stub.patch (a
10 um metal4 stub on xa alone, which passes DRC and LVS) latch_offset_drawn reads -1.42 mV at
fast_hot. The core's amplifier reads 61.1 / 58.4 / 59.3 in gain and 234 / 193 / 289 kHz with the
clamp closed (sim of bench ina on the extracted core, work tree after commit 66660b1); the block
budgets it misses are listed in signoff/pending and their cost in doc/datasheet.md.

The six drawn blocks have zero DRC errors in the kit's KLayout deck and in Magic's rules and
match their schematics (signoff/core.toml, run CI-14). Their own rows, on each block's full
extraction:

| block | size (um) | own row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| core | 213 x 489 | core_bop (mT) | 1.2 .. 2.8 | 2.050 | 2.334 | 1.984 |
| preamp | 63 x 132 | preamp_cin_asym (fF, a less b) | -10 .. 10 | -0.105 | -0.085 | -0.125 |
| | | preamp_cin (fF) | <= 1000 | 887.8 | 853.2 | 955.1 |
| latch | 28 x 78 | latch_offset_drawn (mV) | -0.35 .. 0.35 | 0.0104 | 0.0084 | 0.0094 |
| | | latch_decision (ns, 0.1 mV) | <= 50 | 9.22 | 26.54 | 5.76 |
| | | latch_decisions_right (decisions) | 0 | 0 | 0 | 0 |
| state | 15 x 54 | state_out_edge (ns into 1 pF) | <= 3 | 0.75 | 1.11 | 0.61 |
| | | state_delay (ns) | <= 10 | 0.95 | 1.44 | 0.71 |
| por | 57 x 102 | por_release_drawn (us) | 2 .. 20 | 9.156 | 9.160 | 9.155 |
| | | por_timer_drawn (us) | 2.5 .. 10 | 5.21 | 5.52 | 5.28 |
| | | por_held_drawn, por_low_drawn | 1 | 1 | 1 | 1 |
| tdac | 297 x 274 | tdac_chop (% of the dc injection) | <= 1 | 0.0002 | 0.0001 | 0.0001 |

CPU time per bench and per drawn block, user and system (read every second from /proc for each
ngspice, Icarus and tool process of run CI-14; processes shorter than the sampling are missed,
and the rest is pytest, signoff and Python), against the budget of 150 CPU-minutes for the
whole run:

| bench | runs | CI-14 CPU-minutes | CI-12 |
|---|---|---|---|
| steps | 43 | 23.5 | 23.7 |
| testmode | 3 | 21.0 | 45.2 |
| trip | 6 | 19.8 | 19.7 |
| powerup | 30 | 11.6 | 13.6 |
| dac | 41 | 8.6 | 10.8 |
| agree | 3 | 4.0 | 3.7 |
| model | 3 corners x 41 samples | 3.9 | 4.8 |
| resolve, offset, idd, entry, por, clamp, threshold, startup, ina | 115 | 5.9 | 6.7 |
| flow, logic, logic_gates, reset | 4 | 1.3 | 1.3 |
| drawn blocks: Magic, netgen and KLayout (extraction, DRC, LVS of all six) | | 1.0 | |
| drawn core: bench core | 3 | 0.8 | 1.4 with the above |
| drawn latch: benches latch and drawn_latch | 6 | 4.5 | |
| drawn tdac: bench drawn_tdac | 3 | 0.7 | |
| drawn por: bench por | 3 | 0.1 | |
| drawn state and preamp: drawn_state, drawn_preamp | 6 | 0.05 | |
| planted layout faults (rebuilds, LVS, drawn_latch) | 3 | 0.8 | |
| processes above | | 108.4 | 130.9 |
| whole run (`.ci/run`'s user + sys) | | 114.7 | 137.5 |

Two changes paid for the drawn blocks. testmode halved: ngspice forces trtol to 1 in any deck
with an XSPICE instance, and `set xtrtol=7` gives back the default that every other chain bench
uses, with the same figures (doc/design-notes.md, entry 63). The chain's netlists of the five
newer blocks have their couplings moved to ground, which costs about 4 % over the schematics
where the full couplings cost 40 % (entry 62). bench dac takes KLU.

Crossings and mismatch below were run before the five newer blocks were drawn, with the core
the only extracted block; they have not been repeated on the six extracted blocks.

Crossings (`make crossings`, signoff/crossings.toml, on a clean clone of commit e491970 with the
core extracted, 24 minutes wall and 68 CPU-minutes with three runs at a time, 2026-12-24): the benches
steps, powerup, startup, ina, dac, resolve, latch, clkgen and por run at ss 1.62 V 120 C with
res/cap low (slow_hot), ff 1.62 V 120 C (fast_hot_1v62) and ff 1.98 V -40 C with res/cap high
(fast_cold), steps with the plate at 0.73x, 1x and 1.27x, and trip and testmode at slow_hot and
fast_cold. Every binding and own row holds there (SIGNOFF PASS): 0 step errors, latency at most
14.76 us, powerup 0 us high, startup at most 2.46 us, ina_linear at most 1.78 %, latch_resolves 0,
por released 9.15 us after a 1 us ramp and at 1.12-1.35 V on a 1 ms ramp, B_OP / B_RP 1.874 /
-1.874 mT at slow_hot and 2.274 / -2.274 mT at fast_cold (b_sum below the 0.05 mT grid), and
test_trip +0.176 mT at slow_hot and -0.324 mT at fast_cold. An earlier session's run on a work
tree that did not land printed the same figures but ended SIGNOFF FAIL, because its post script
refused a testmode table in which ngspice had written two rows at one time point; the post now
keeps the later row. The amplifier misses its gain,
bandwidth, noise and current budgets there (signoff/pending). In an earlier run of the crossings
with the core's schematic (work tree before commit 195e35f), slow_hot with a 100 us supply ramp
and the plate offset reversed decided high for two periods (90-110 us) while the supply was
still rising; the cause is that of powerup_zero_reversed above.

Mismatch (`make mismatch`, the work tree of commit 195e35f): the whole chain's trip over 10
samples at slow_cold gives B_OP 2.02-2.62 mT, B_RP -2.17 to -2.62 mT and b_sum 0.00-0.40 mT
(mean 0.175, sigma 0.118); the locked rows hold b_sum to 0.3 mT at the nominal sample only,
and model_bsum_mismatch (2 mT) will hold the sum under mismatch. The power-on reset over 10
samples at slow_cold releases 9.157 us after a 1 us ramp in every sample and at 1.345-1.394 V
on a 1 ms ramp, with low_ok and held_ok 1 throughout.

The bench clkgen has no row, so CI does not run it. Bench latch runs in signoff/core.toml on the
extracted preamp, latch and state (own row latch_decision). What is open and why:
signoff/pending and doc/design-notes.md; the review table is doc/design_review.rst.

## The two commands

    make sim      # the main job: installs the Python packages (make setup), draws and
                  # extracts the six blocks, then the whole chain at typical; prints bop_mt
                  # brp_mt bsum_mt
    bash .ci/run  # the tests: checks the tools, runs make setup (pytest, numpy, gdstk,
                  # matplotlib and cocotb from requirements.txt), then `make test`: pytest of
                  # the measurement code, then `signoff run` of signoff/core.toml and
                  # signoff/shaft_trip.toml; prints its wall and user + system time

`make layout` draws the six blocks (build/gds/), `make extract` extracts and reduces them
(build/extracted/), `make cosim` compiles the sequencer's gate netlist for bench testmode
(build/cosim/seq.vvp), `make layout-plots` redraws doc/plots/ of each drawn block, `make crossings` and
`make mismatch` run the tables above outside CI, `make sizing` writes the gm/ID tables
(build/sizing/), `make flow` runs the sequencer through the OpenROAD flow (build/flow/), `make
gates` writes its routed netlist as kit cells (spice/seq_gates.spice), as Verilog
(rtl/seq_gates.v) and as the d_cosim view (rtl/seq_cosim.v, spice/seq_cosim.spice), which are
committed and made again after any change of rtl/seq.sv, and `make plots` draws the datasheet's
plots from a finished signoff run (`RUN=` names its folder).

## Tools

The project needs the machine's sign-off command `signoff` (with ngspice 45 and the SKY130 kit
under `$PDK_ROOT`). It runs every bench at the locked corners (typical, slow_cold, fast_hot) and
mismatch samples and holds each figure to the locked rows in
`signoff/shaft_trip.limits.toml`, and checks the drawn blocks (DRC, LVS, extraction, core_bop
and one or more own rows a block) against `signoff/core.limits.toml` through
`signoff/core.toml`. Its last line is the verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`; CI fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

The sequencer's benches and bench testmode need Icarus Verilog (`iverilog`, with the libraries
ivlng.so and ivlng.vpi that ngspice's d_cosim loads) and cocotb (from PyPI), and its flow needs
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD.
