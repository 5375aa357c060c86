# shaft-trip

shaft-trip is a digital Hall switch front end for the rotor-position input of a brushless DC
motor driver on SKY130 (1.8 V devices, 1.62-1.98 V, -40 to 120 C). A spinning-current Hall
plate feeds a two-stage resistively loaded amplifier; two clamped 10 pF MIM capacitors form a
high-pass-filter demodulator whose clamp level, the threshold, is steered by the output state;
a StrongARM latch decides once a chopping period. Operate and release points are +2.0 and
-2.0 mT, with plate and amplifier offsets cancelled. In test mode a 6-bit current-steering DAC
injects a chopped equivalent Hall voltage (0.1 mT a code), so a tester finds the trip point with
no magnet. The technique is that of "A Highly Sensitive CMOS Digital Hall Sensor for Low
Magnetic Field Applications" (Sensors, 2012), sections 3.1 (switched Hall plate) and 3.2
(signal conditioner).

This is the first cut: every analog block as transistors, working as a whole at the typical
corner. Corners, mismatch, the drawn core, the Python model, the sequencer and the datasheet
come next; all that is not built or not met stands in `signoff/pending`, which CI prints.

## Block diagram

```
 bench: Hall plate model (a b c d)        CLK/CLKB 100 kHz       IREF 10 uA (sunk from iref)
            |                                   |                       |
   bias_plate (IREF x10 -> plate, x1 -> I_th, x1 -> DAC) --- spin (8 TGs) <--- clkgen
                                              | inp_plate/inn_plate   (ph0/ph90 delayed by T_d,
  tdac (6 b, bipolar, chopped by ph0) ---> inject (R_inj in series)    clamp, strobe)
                                              | inp/inn
                   bias_cgm (constant-gm + start-up) ---> ina (2 resistive PMOS pairs, A ~ 60)
                                              | outp/outn
                   demod (C1 C2 10 pF MIM, clamp M1 M2, R1..R4, I_th steered by state)
                                              | a/b
                   latch (StrongARM, 200 um2 input pair, SR latch = state) ---> state ---> out
```

One block a file in `spice/` (hand-written subcircuits, a reason beside each device's size);
`spice/hall_afe.spice` joins them. Benches are plain ngspice decks in `bench/`
(`bench/fixture.spice` is the whole-chain fixture; `bench/models/hall_plate.spice` the bench
plate: 310 V/AT, 2.5 mV offset, 800 ppm/K, 5 kOhm). `bench/post/` holds the project's own
measurements (trip points, step errors, test-mode trip, DAC linearity), tested in `tests/`.
`sizing/gmid.py` sweeps gm/ID tables from the kit. `doc/` holds the design notes
(`doc/design-notes.md`, failures met with cause and fix), the reference of the blocks and
testbenches (`doc/reference.md`) and the review table (`doc/design_review.rst`), and later the
datasheet.

Ports follow the plan's table but for three choices: bias_plate also gives ith and idac (the
threshold current and the DAC reference are IREF mirrors made beside the plate current);
inject is the two R_inj alone (`vss inp_plate inn_plate inp inn`); tdac's four outputs are the
four injection nodes (`inp inp_plate inn inn_plate`), since the chop steers each current
between the two ends of R_inj. The strobe is a pulse from CLK's fall to ph0's fall (T_d), so
the latch resets as the clamp closes (doc/design-notes.md, entry 19).

## Results

Figures of run CI-1: `bash .ci/run` (`signoff run signoff/shaft_trip.toml`, whole) on a clean
clone of commit 510da7d, on this 8-core machine, 2026-12-22; CI wall time 1732 s (29 min).
Every figure is transistor level, schematic with estimated wire loads (no layout is drawn
yet; source "schematic"); no model figure exists yet. Verdict of that run: SIGNOFF OPEN (every
failure stands in signoff/pending). Run CI-2, the same command on a clean clone of commit
3d238a5 (which adds the project's own rows for the second reading of the plan,
doc/design_review.rst), gave the same figures in every row below, the own rows' figures, and
SIGNOFF OPEN in 1758 s. Columns are the locked corners.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| b_op (mT) | 1.2 .. 2.8 | 1.937 | 2.787 | no transition (99) | open: fails hot |
| b_rp (mT) | -2.8 .. -1.2 | -2.062 | -2.037 | no transition (-99) | open: fails hot |
| b_sum (mT) | <= 0.3 | 0.125 | 0.750 | 99 | open |
| function_typical (errors) | 0 | 0 (latency 4.77 us) | | | met |
| function (errors) | 0 | 0 | 0 (latency 14.79 us) | 3 | open: fails hot |
| function_mismatch (errors, 40 samples) | 0 | | 0 in all 40 | | met |
| test_trip (mT) | -0.5 .. 0.5 | +0.013 | -0.337 | 99 (not bracketed) | open: fails hot |
| dac_dnl / dac_inl (LSB) | 0.5 / 1 | 0.00027 / 0.00018 | | | met |
| dac_dnl_mismatch / dac_inl_mismatch (LSB, 40 samples) | 0.5 / 1 | worst 0.176 / 0.091 | | | met |
| supply_current (uA) | <= 410 | 320.1 | | | met |
| startup (us; 1 us / 1 ms ramp) | <= 20 | 1.83 / 0 | 2.91 / 0 | 1.40 / 0 | met |
| own row startup_twin (uA; 1 us / 1 ms ramp) | 4 .. 16 | 8.05 / 8.05 | 5.60 / 5.60 | 11.25 / 11.25 | met |
| own row steps_operate (us) | <= 20 | 4.77 | 14.79 | 1000 (no switch) | open: fails hot |
| own row steps_operate_mismatch (us, 40 samples) | <= 20 | | <= 14.79 | | met |
| model_bsum_mismatch, model_agree | | not built | | | open: model |
| logic_bench, logic_reset, slack_slow, slack_fast, route_violations | | not built | | | open: sequencer |
| noise (stretch, mT rms) | <= 0.25 | not built | | | stretch: needs the model |
| bop_temperature (stretch, mT; -40 / 27 / 120 C) | 1.7 .. 2.3 | 2.337 / 1.937 / 99 | | | stretch: missed cold and hot |

The planted fault (tests/faults/no_startup.patch, start-up devices removed) is caught: row
startup reads 1000 us at all three corners and both ramps. Block benches that no locked row
reads (`signoff sim signoff/shaft_trip.toml ina latch clkgen --corner typical,slow_cold,fast_hot`,
same blocks): amplifier gain 61.08 / 58.31 / 59.40, -3 dB 245 / 201 / 304 kHz (clamp phase),
input noise 6.80 / 6.26 / 7.60 nV/rtHz at 50 kHz, 185 / 126 / 260 uA with its bias; latch
decision with 0.1 mV 14.2 / 34.0 / 8.6 ns; T_d 141 / 193 / 121 ns. What fails and why:
doc/design-notes.md (entries 19, 20) and signoff/pending; the review table is
doc/design_review.rst.

## The two commands

    make sim      # the main job: the whole chain at typical, prints bop_mt brp_mt bsum_mt
    bash .ci/run  # the tests: installs pytest and numpy, then `make test`:
                  # pytest of the measurement code, then `signoff run signoff/shaft_trip.toml`

`make sizing` writes the gm/ID tables (build/sizing/).

## Tools

The project needs the machine's sign-off command `signoff` (with ngspice 45 and the SKY130 kit
under `$PDK_ROOT`). It runs every bench at the locked corners (typical, slow_cold, fast_hot) and
mismatch samples and holds each figure to the locked rows in
`signoff/shaft_trip.limits.toml`. Its last line is the verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`; CI fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.
