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

Every analog block is transistors, and the chain meets its locked rows at the three corners as
a schematic. The drawn core, the Python model, the sequencer and the datasheet come next; all
that is not built or not met stands in `signoff/pending`, which CI prints.

## Block diagram

```
 bench: Hall plate model (a b c d)        CLK/CLKB 100 kHz       IREF 10 uA (sunk from iref)
            |                                   |                       |
   bias_plate (IREF x10 -> plate, x1 -> I_th, x1 -> DAC) --- spin (8 TGs) <--- clkgen
                                              | inp_plate/inn_plate   (ph0/ph90 delayed by T_d,
  tdac (6 b, bipolar, chopped by ph0) ---> inject (R_inj in series)    clamp, strobe)
                                              | inp/inn
                   bias_cgm (constant-gm + start-up) ---> ina (2 resistive PMOS pairs, A ~ 60)
                        |                     | outp/outn
                        |  demod (C1 C2 10 pF MIM, clamp M1 M2, R1..R4, I_th steered by state)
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
`sizing/gmid.py` sweeps gm/ID tables from the kit. `doc/` holds the design notes
(`doc/design-notes.md`, failures met with cause and fix), the reference of the blocks and
testbenches (`doc/reference.md`) and the review table (`doc/design_review.rst`), and later the
datasheet.

Ports follow the plan's table but for these choices. bias_plate also gives ith and idac (the
threshold current and the DAC reference are IREF mirrors made beside the plate current). inject
is the two R_inj alone (`vss inp_plate inn_plate inp inn`). tdac's four outputs are the four
injection nodes (`inp inp_plate inn inn_plate`), since the chop steers each current between the
two ends of R_inj. The strobe is a pulse from CLK's fall to ph0's fall (T_d), so the latch resets
as the clamp closes (doc/design-notes.md, entry 19). Two blocks are added: preamp
(`vdd vss a b vbias ap bp`) between the demodulator and the latch, and por
(`vdd vss vbias clamp rstb`), whose rstb is a seventh port of latch
(`vdd vss a b strobe rstb q qb`).

## Results

Figures of run CI-4: `bash .ci/run` (`signoff run signoff/shaft_trip.toml`, whole) on a clean
clone of commit c0d8990 with an empty HOME, on this 8-core machine, 2026-12-23: wall time
1186 s, 145 CPU-minutes (user and system). Every figure is transistor level, schematic with
estimated wire loads (no layout is drawn yet); no model figure exists yet. Verdict: SIGNOFF
OPEN, every failure in signoff/pending. Run CI-5, the same command on a clean clone of commit
b21472e (documents and comments changed since c0d8990, and one helper of bench/post/chain.py),
gave the same figure in every row and sample, SIGNOFF OPEN, in 1065 s and 129 CPU-minutes; the
commits after it change comments only. Columns are the locked corners.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| b_op (mT) | 1.2 .. 2.8 | 2.024 | 2.424 | 1.774 | met |
| b_rp (mT) | -2.8 .. -1.2 | -2.024 | -2.424 | -1.774 | met |
| b_sum (mT) | <= 0.3 | 0.000 | 0.000 | 0.000 | met |
| function_typical, function (errors) | 0 | 0 (latency 4.76 us) | 0 (14.77 us) | 0 (4.76 us) | met |
| function_mismatch (errors, 40 samples) | 0 | | 0 in all 40 | | met |
| test_trip (mT) | -0.5 .. 0.5 | -0.037 | -0.337 | +0.188 | met |
| dac_dnl / dac_inl (LSB) | 0.5 / 1 | 0.00027 / 0.00018 | | | met |
| dac_dnl_mismatch / dac_inl_mismatch (LSB, 40 samples) | 0.5 / 1 | worst 0.176 / 0.091 | | | met |
| supply_current (uA) | <= 410 | 323.8 | | | met |
| startup (us; 1 us / 1 ms ramp) | <= 20 | 1.83 / 0 | 2.91 / 0 | 1.40 / 0 | met |
| model_bsum_mismatch, model_agree | | not built | | | open: model |
| logic_bench, logic_reset, slack_slow, slack_fast, route_violations | | not built | | | open: sequencer |
| noise (stretch, mT rms) | <= 0.25 | not built | | | stretch: needs the model |
| bop_temperature (stretch, mT; -40 / 27 / 120 C) | 1.7 .. 2.3 | 2.124 / 2.024 / 2.024 | | | stretch: met |

The project's own rows, same run:

| own row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| latch_resolves (wrong decisions) | 0 | 0 of 29 | 0 of 29 | 0 of 29 |
| ina_linear (%) | <= 2 | 1.00 | 1.66 | 0.83 |
| steps_operate (us) / steps_operate_mismatch (us, 40 samples) | <= 20 | 4.76 | 14.77 / <= 14.77 | 4.76 |
| startup_twin (uA) | 4 .. 16 | 8.05 | 5.60 | 11.25 |
| powerup_phase, powerup_slow (us high) | 0 | 0 | 0 | 0 |
| por_release (us after a 1 us ramp) | 2 .. 20 | 9.15 | 9.16 | 9.15 |
| por_release_supply (V, 1 ms ramp) | >= 1 | 1.28 | 1.36 | 1.17 |
| por_current (uA) | <= 0.5 | 0.006 | 0.005 | 0.007 |

The trip ramps step 0.05 mT a period, so b_op and b_rp read up to 0.05 mT late and b_sum to
0.05 mT. The planted fault (tests/faults/no_startup.patch, start-up devices removed) is caught
in CI-4: with it row startup fails. The amplifier's bench runs in CI for row ina_linear (CI-4): gain
61.08 / 58.31 / 59.40, -3 dB 245 / 201 / 304 kHz in the clamp phase, input noise 6.80 / 6.26 /
7.60 nV/rtHz at 50 kHz, 185 / 126 / 260 uA with its bias. No row reads the benches latch, offset
and clkgen, so CI does not run them; by hand on commit c0d8990
(`signoff sim signoff/shaft_trip.toml latch --corner typical,slow_cold,fast_hot --samples 0`,
and offset with `--corner slow_cold --samples 40`) the comparator decides 0.1 mV in 6.1 / 13.7 /
3.9 ns and its offset is 0.509 mV sigma over 40 samples at slow_cold. What is open and why:
signoff/pending and doc/design-notes.md; the review table is doc/design_review.rst.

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
