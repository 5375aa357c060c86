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
`sizing/gmid.py` sweeps gm/ID tables from the kit. `docs/` holds the design notes (failures
met), the review table and later the datasheet.

## Results

RESULTS_TABLE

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
