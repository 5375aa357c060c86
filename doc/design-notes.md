# Design notes: failures met, with cause and fix

Each entry is a failure met while building shaft-trip, what caused it and what fixed it. Runs
are `signoff sim signoff/shaft_trip.toml BENCH --corner C` (or a scratch copy of a bench) on the
schematic, transistors, unless an entry says otherwise. Attempts at a limit that is still missed
are counted under "Open limits" at the end.

## First cut of the whole chain

1. **PMOS threshold leaves no room for cascodes and low-CM pairs.** A pfet_01v8 (W 4, L 1 um)
   needs |V_GS| = 1.15 V for 1 uA/um at typical and more than 1.2 V at slow_cold (nfet_01v8
   0.65 / 0.71 V; pfet_01v8_lvt 0.62 / 0.81 V), measured with a DC sweep at the three corners.
   The first bias_plate (pfet_01v8 W 8 L 2) sat in triode with V_SG = 1.31 V and gave 96.3 uA
   instead of 100 uA; at slow_cold its cascode gate would have needed a negative voltage.
   Fix: bias_plate mirrors and the spinning switches' PMOS halves are pfet_01v8_lvt; I_p is
   100.9 / 101.1 / 102.0 uA at typical / slow_cold / fast_hot and moves 0.34 / 0.19 / 0.53 %
   for a plate voltage of 0.3 to 0.9 V (scratch bench of bias_plate alone).
2. **Start-up pull-up over the model's length bin.** An always-on pull-up of L = 40 um failed in
   ngspice (pfet_01v8 has no bin above L = 20 um). Fix: two 0.42/20 devices in series.
3. **Constant-gm constant moved with supply.** c = gm R_B moved 2.5 % over the supply range
   through the NMOS mirror's gds at L = 2 um. Fix: L = 8 um, +-1 %.
4. **Amplifier noise 7.94 nV/rtHz** with an L = 1 um input pair, 36 % of it 1/f at 50 kHz. Fix:
   every PMOS of ina at L = 2 um (6.80 nV/rtHz at typical).
5. **Gain 11 % low at slow_cold** (c and a squeezed stage-1 tail). After fixes 3 and 4 it was
   4.6 % low; R_L2 then centres the gain across corners: 61.1 / 58.3 / 59.4 (bench ina).
6. **Start-up bench failed a good cell.** The trapezoidal rule left a ringing displacement
   current in the supply meter (8.59 against 8.05 uA). Fix: `.option method=gear` in the bench.
7. **Benches printed stray figures.** `.meas` lines print `name = value`, which signoff takes as
   figures. Fix: figures from vectors in `.control`, or `.meas` output sent to /dev/null.
8. **DAC LSB 4.8 % high.** R_inj's effective width in the kit's model is 1.944 um for w = 2, and
   a 10 MOhm source impedance on the reference took 1 %. Fix: l = 40 um, 100 MOhm on IREF
   (LSB 3.131 uV at typical, +1 %).
9. **DAC leakage at fast_hot.** Minimum-length logic, pull-downs and steering switches leaked
   ~0.1 uA each at ff 120 C: 2 uA off-state current and a 2.6 % low LSB (leaks stole from the
   50 nA lines and shunted R_inj with ~30 kOhm). Fix: logic at L = 0.5 um, switches at
   L >= 1 um; off-state leakage into the four injection nodes 3.4 nA at fast_hot, ~1 pA
   differential.
10. **DAC enable took 0.4 ms** when every bias line shut down with test_en = 0 (50 nA references
    slewing 10-30 pF lines). Fix: the bias stays on and only the cascode lines switch: enable
    within 1 % in ~80 us (see open limits).
11. **DAC operating point wrong after that change** (a node at vdd, a mV kick at enable): the
    references' cascodes shared the switched cascode line. Fix: separate always-on cascode
    nodes for the references, transmission gates to the cells' lines.
12. **Kit FETs are subcircuits.** Instances named `m...` were wrong. Fix: `x...` instances.
13. **A subcircuit parameter named `ln`** clashed with ngspice's log function (fatal
    "Formula() error" in the whole chain). Fix: renamed.
14. **Latch decision 78 ns at slow_cold** (limit 50 ns) with 16/1 and 4/1 um cross-coupled
    pairs. Fix: 8/0.5 and 2/0.5 um: 34 ns.
15. **Latch offset 0.85-0.92 mV sigma** with a W/L = 50 input pair (100/2 um gave 0.85 mV). Fix: W/L = 200 at
    the same 200 um2 (higher gm/I during integration): 0.64 mV over 20 samples at slow_cold.
16. **First delay line.** One RC and a Schmitt trigger gave thresholds of 1.09 and 0.52 V at
    typical (narrow-PMOS threshold), so the two phases' delays were 183 and 238 ns. Fix: two
    identical rising-edge RC cells (one on clk, one on clkb) into a NOR latch: 141.4 ns both.
17. **Clamp lead cut to 0.07 ns** when the clamp was taken from a detector's first stage, which
    also loaded one cell only. Fix: clamp from the phase latch's output (clamp = ph90 and q0b).
18. **Spurious state changes in the whole chain (solver).** The first `trip` run at typical
    printed B_RP = -1.24 mT and b_sum 0.67 mT, with out falling and rising again ~200 ns after a
    strobe, where no decision is taken (block files were still being edited during that run,
    so it is not a clean record). The first whole `signoff run` then showed the same thing
    plainly: `steps` at fast_hot and 31 of 36 finished mismatch samples at slow_cold counted
    2-8 errors, with out set high 147 ns after the strobe, at the moment the phases switch.
    Probed in mismatch sample 12 at slow_cold: within one 3 ns time step across the ph0 edge,
    the regenerated StrongARM (oa = 1.618 V held by its cross-coupled pair, ob = 0) flipped,
    while its inputs moved by 10-16 mV of common mode. The same sample with `method=gear`, or
    with a 5 ns step limit, has no flip. Cause: the trapezoidal rule with 100 ns steps across
    the clock edges (a solver artefact, not a circuit one). Fix: `method=gear` in the benches'
    common fixture (bench/fixture.spice). A clean rerun of the trip deck (trapezoidal, 100 ns
    and 20 ns step limits alike) gave B_OP = 1.912, B_RP = -2.137 mT at typical.
19. **The latch's reset disturbed the clamp's sample.** With strobe = NOT clk the StrongARM
    reset at clk's rise, T_d (120-190 ns) before the clamp opened. Probed at fast_hot (steps,
    first 50 us): the reset kicked the floating demodulator nodes a/b and, through C1/C2, the
    amplifier's outputs by about -0.7 V (the 200 um2 input pair's channel charge and the
    drains xa/xb falling from vdd to vss); the threshold network (30 kOhm common-mode
    resistor, ~300 ns) had not recovered when the clamp opened, so evaluation started 60 mV
    low in common mode and off in difference. Fix: strobe = NOR(clk, ph0b) in clkgen, a pulse
    from clk's fall to ph0's fall (T_d): the decision (<= 34 ns at slow_cold) is taken, the SR
    latch holds it, and the reset comes as the clamp closes, with the whole clamp phase to
    settle. steps after the change: 0 errors at typical and slow_cold.
20. **The chain failed hot (fast_hot, and typical at 120 C).** After fix 19, steps at
    fast_hot still counts 3 errors (out set at 0 mT and held). Probed (steps, fast_hot, 60 us):
    with V(a)-V(b) = -6.6 mV before the strobe (state low, 0 mT, as designed), the strobe's rise
    lifts a and b by ~0.17 V within 1.3 ns as the StrongARM's tail rises under the 200 um2
    input pair, and the differential part of that kick cancels the input and overshoots
    (+4.6 mV 1 ns later): the latch decides high. On the ns scale a/b are not 10 pF nodes: C1
    and C2 lead to the amplifier's outputs, which have ~0.16 pF to ground and 21 kOhm loads,
    so a/b see ~0.65 pF. Cold and typical the kick is smaller than the input. Not attempted
    yet (corners come next): a latch with a smaller kick (tail and drains held near their
    evaluation levels in reset, or a preamplifier ahead of a smaller StrongARM) or a stiffer
    amplifier output at high frequency. Fixed by entry 21.

## Review of the first cut

21. **Kickback of the StrongARM on a/b (finding P2).** Bench resolve judges every decision
    against V(a) - V(b) 30 ns before its strobe, with the demodulator, amplifier and bias as in
    the chain. A copy of it with the first-cut latch on a/b gave 7 wrong decisions of 29 and a
    kick of 84 mV on V(a) - V(b) within 20 ns of the strobe at fast_hot. Fix: a static
    preamplifier (spice/preamp.spice, 200/1 um pfet_01v8 pair, resistive loads, 1 pF a side)
    ahead of a StrongARM with a 40/0.5 um pair, so nothing on a/b switches. resolve then gave
    0 wrong decisions of 29 at every corner, with a kick of 0.19, 0.11 and 0.35 mV (typical,
    slow_cold, fast_hot), and steps 0 errors at every corner (`signoff sim`, schematic).
22. **A low-threshold preamplifier pair matched badly.** pfet_01v8_lvt would leave the most
    headroom at a/b's 0.26-0.34 V, but 30 scratch pairs in tt_mm gave about 1.1 mV sigma for
    200/1 um, against 0.6 mV for pfet_01v8, and its drains went into triode at fast_hot with
    0.5 V outputs (gain 3.8). Fix: pfet_01v8 with the bulks on the tail, which keeps the tail
    at 0.27 V of headroom at slow_cold.
23. **b_sum grew cold (finding P3).** Staircase runs in copies of the slow_cold trip deck
    (one level a period, 0.05 mT steps) traced it. Upstream of the latch the zero crossings of
    V(a) - V(b) summed to within 0.001 mT in every run, while the latch switched at +1.25 mV in
    both states. The residual followed the plate offset (+0.75, 0 and -0.75 mT for +2.5, 0 and
    -2.5 mV) and vanished with the latch fed through ideal buffers. Cause: the strobe's
    common-mode kick on a/b (93 mV at slow_cold) reached the amplifier's outputs through C1 and
    C2. With the outputs 130 mV apart (the plate offset times the gain), their unequal drain
    capacitance turned ~1.5 % of the kick into a differential error, which the slow cold
    StrongARM integrated for 44 ns. Fix: the preamplifier of entry 21. trip then gave b_sum
    0.000, 0.025 and 0.025 mT (typical, slow_cold, fast_hot; the ramp's step is 0.025 mT).
24. **B_OP rose to 2.087 mT at typical with the preamplifier.** Its pair adds ~0.7 pF to each
    of a and b (0.3 pF for the old latch in reset), so k = C/(C + C_par) fell from ~0.97 to
    0.916-0.935 (scratch ac analysis, commit c0d8990). Fix: R1 and R2 from 3.2 to 3.0 um, for B_OP 1.987 mT at typical (trip at 0.025 mT a
    period, sim; 2.024 mT in run CI-4 at 0.05 mT a period).
25. **Power-up rested on the operating point (finding P1).** The operating point left the SR
    latch metastable and the threshold network without current. Fix: every whole-chain bench
    ramps vdd and IREF from 0 (bench/fixture.spice), and the SR latch has a dominant reset
    (rstb) from a power-on reset, spice/por.spice. steps then kept out low through the first
    -4.5 mT level at every corner.
26. **The power-on reset's first cuts.** A timer charged from the bias cell alone released
    rstb at 0.80-0.92 V on the 1 ms ramp, because the bias cell's start-up fires near 0.8 V but
    the cell stays starved up to 1.0-1.2 V. Fix: a supply detector from the bias cell ahead of
    the timer. A 0.42 um wide replica in it was the stronger device at -40 C with the cell
    starved and gave a false ready at 0.92-1.04 V (fix: 1 um, as wide as the reference), 0.15 um
    PMOS left off leaked 0.23 uA at fast_hot (fix: L >= 0.5 um), and comparator copies of
    unequal width lacked current ratio (fix: identical units).
27. **Released too early for the clock's phase.** The reset released rstb ~5 us after the bias
    cell ran, whatever the clock did. With CLK first rising at 2.5 us instead of 5 us, the first
    decision took a clamp phase from during the amplifier's start-up: it read +22 mV where
    -23 mV was due, and out was high from 7.5 to 17.5 us at -4.5 mT (typical; 1.5 us with the
    plate offset reversed, 4 us at slow_cold, and a 100 us supply ramp failed too). Fix: rstb is
    released at the first rise of clamp after the timer, so the first decision's clamp phase
    starts after it. Own rows powerup_phase (CLK's first rise at 2.5 and 4 us, both offset
    signs) and powerup_slow (100 us ramp, judged from 30 us after 1.62 V). A copy with
    rstb tied to the timer read high_us 10 us at 2.5 and 3 us (typical).
28. **Test mode was not ready 25 us after power-up.** With the supply ramped from 0, the
    testmode bench's first release (code 63, sign = 1, from 25 us) failed at every corner:
    the DAC's unit gate lines, fed by 50 nA references, start at the rails and take ~0.4 ms.
    The dac bench, which starts from an operating point, cannot show it. Fix in the bench:
    test mode now starts after the magnetic ramp (555 us), with out high as the ramp leaves it.
    The DAC's time from power-up stands open in signoff/pending (tdac_powerup).
29. **Benches with ngspice's default tolerances decided wrong.** The first offset bench read
    -0.52 mV at slow_cold at the preamplifier input and -14.6 mV at the bare latch, where the
    chain's tolerances (reltol 1e-4, vntol 1e-7, abstol 1e-12, Gear) and a step limit read 0
    within the ramp's step. bench/latch.spice decided +-0.5 mV wrong at ss 1.98 V -40 C, and
    the power-on reset's flip-flop lost its state at fast_hot on the 1 ms ramp. Fix: the
    chain's tolerances in bench/offset.spice, bench/latch.spice and bench/por.spice.
30. **Preamplifier gain 4.6 at slow_cold** with 154 kOhm loads (5.3 typical, 6.2 fast_hot),
    against ~8 in the design: the pair is not in deep weak inversion. Fix: 231 kOhm, gain 6.8,
    7.9 and 9.1 (slow_cold, typical, fast_hot), outputs at 0.33-0.58 V.

31. **The kit's flip-flop reset the state in ngspice.** The first synchroniser of entry 27 was
    a sky130_fd_sc_hd__dfrtp_1. A 1 ms run of the chain at typical with the field alternating
    +-4.5 mT every five periods counted five false releases, out falling ~100 ns after a strobe or
    at a phase edge, because the flip-flop's output dipped to 0 V at accepted time points and
    rstb overrides the latch. With rstb tied to the timer the same run was clean, as it was with
    a 20 ns step limit or trtol = 3 at 1.5 to 1.6 times the run time. Fix: two NAND latches of
    own gates, every device with its junction areas (spice/por.spice): clean at 100, 50 and
    20 ns step limits.
32. **CI over its CPU budget.** A steps run (250 us of the whole chain) took 90 s of CPU at
    slow_cold, 0.36 s per us; the test DAC holds 214 of the chain's 422 MOSFETs and ~58 % of that
    time, and ~560 of a period's ~670 time points lie within 200 ns of CLK's edges, so a looser
    step limit gains little (63k against 67k points a ms at 200 ns). The dac bench took 65 s a
    run, every operating point ending in gmin stepping after 500 Newton iterations. Run CI-3
    (commit 70eb39f, a clean clone) took 165 CPU-minutes against 150. Attempts on the dac bench
    failed: a dc sweep of the code with noopiter (33 s) solved codes of mismatch samples 31 and
    12 wrongly (DNL 27 and 61 LSB) through ngspice's transient fallback, and so did itl1 = 50 and
    200 on sample 12, so it keeps itl1 = 500. Fix: shorter benches. steps holds each level two
    periods after a 15 us first level (the power-on reset holds out low there), trip ramps at
    0.05 mT a period over 1.45-2.75 mT, testmode ramps over 1.45-2.75 mT and steps the code from
    14 to 28, idd averages over 100-200 us, and powerup runs to 35 us past the ramp at two phases
    of CLK (2.5 and 4 us, the failing cases of entry 27 at typical and slow_cold). Runs CI-4 and
    CI-5 then took 145 and 129 CPU-minutes with the same figures.

33. **The state latch flipped within one time step.** Run CI-3 counted 2 step errors in
    mismatch sample 39 at slow_cold: out fell 170 ns after CLK rose at 85 us with no set or
    reset asserted, as srq and srqb swapped within one 0.7 ns step across the clamp's edge, and
    the next decision restored it. ngspice accepts a step whose charge error stays below
    trtol x chgtol (7e-14 C), more than a 2 fF node's whole charge. Fix: 100 fF MIM state holders
    on srq and srqb and on the power-on reset's release latch. The sample (sim), all 40 samples
    at slow_cold (sim) and run CI-4 came out clean.

## The drawn core

Runs are `signoff run signoff/core.toml --only drc,lvs` on build/gds/core.gds from `make layout`;
the device functions were first checked alone in small test cells in a scratch project.

34. **Cut arrays off the grid.** The first centred contact arrays were biased by half a grid
    step, so mcons and licons stood 5 nm outside their li1 strips (KLayout ct.4, Magic licon.1
    on every contact). Fix: arrays centred without the bias.
35. **Via pads against the neighbouring strap.** In the nfet test cell (0.15 um gate, strips
    at 0.44 um pitch) a square 0.32 um met1 via pad came 0.135 um from the next strap (m1.2). Fix: via1 pads 0.26 um across the
    strap and 0.32 um along it, which still meets the 0.085 um end enclosure.
36. **Latch-up reach in the long rows (Magic LU.3).** With body taps at the row ends only, the
    middle of the 64 um tail row and of the 32 um pair rows lay more than 15 um from an n-tap.
    Fix: a tap column after every 7 fingers (9 for tail 2), so no p-diffusion is more than
    11 um from a tap. The pair rows became ABBAABB|AABBAAB over their reverse, which keeps
    them common-centroid.
37. **Tail n-well left floating in LVS.** The met2 tracks spanned only +-18.5 um, so the tail
    rows' end taps and outer strips landed their vias on no track: the well and half the
    fingers were open. Fix: every row's tracks span at least the row.
38. **npc spacing at the switch gates (npc.2).** Two 0.15 um gates contacted on the same side at
    0.6 um pitch left 0.23 um between their npc shapes. Fix: npc drawn a full pitch wide at
    narrow gates, so neighbours merge.
39. **B_OP fell 8 % on the first extracted core.** core_bop read 1.862 / 2.199 / 1.798 mT
    against 2.026 / 2.393 / 1.956 on the schematic (`signoff run signoff/core.toml`). The load
    and common-mode resistors are drawn as two, four and four straight segments, and each
    segment brings its own contact heads (about 278 Ohm at w = 1.41 um and 960 Ohm at
    0.35 um in the kit's model), so R_L1 came out 4.5 % and R_L2 4.0 % high, and the gain with
    them. Fix: segments of 12.25, 21.67 and 15.27 um, whose series totals equal the former
    single bars within 0.03 % (hand deck at tt), written in spice/core.spice as drawn.
    core_bop then read 2.019 / 2.385 / 1.946 mT.
40. **The extracted core cost 23 % more CPU.** Magic writes each of the 92 amplifier fingers as
    its own transistor, and steps at typical took 58 s against 47 s on the schematic, which
    would have taken CI past its budget. Fix: layout/reduce.py merges parallel fingers (same
    gate, bulk, model, length and finger width, drain and source either way round) into one
    device with nf, as the schematic writes them, and keeps every other element. Both
    configurations simulate that netlist (extracted = ...), which signoff matches against the
    schematic. steps took 45 s, and core_bop moved by at most 0.005 mT against Magic's
    netlist. Run CI-7 (commit 258b952, idle machine) took 134 CPU-minutes; run CI-6, the same
    figures on a machine shared with two other jobs, took 164.
41. **core_bop chopped on the wrong edge.** bench/core.spice first flipped the
    plate-equivalent signal on CLK, while the spinning matrix flips on ph0, T_d later. The
    closed clamp stored part of the new phase, and core_bop read 1.9 to 4.2 % high. Fix: the
    source follows v(ph0) (1.982 / 2.284 / 1.885 mT, review case D1).

## Mismatch benches of the comparator's inputs

Runs are `signoff sim signoff/shaft_trip.toml BENCH --corner slow_cold --samples 40 -j 3`.

42. **The trial input of bench offset moved in 1 uV steps.** The bench holds da and db at a
    trial V(a) - V(b) through the operating point, lets go before the strobe and bisects on the
    decision. Its first cut set each node's absolute voltage with `alter`, and a value passed
    through `$&` keeps about six significant digits, so the trial moved in 1 uV steps at 0.33 V.
    Fix: a common-mode source and two differential sources in series, each altered by half the
    trial.
43. **Comparator offset over its budget at CI's draw.** Row latch_offset_mismatch read 0.827 mV
    sigma on the extracted core (0.7 mV allowed). The first run, on the schematic core before
    its resistors were split into segments, read 0.519 mV. Every change to a deck's device
    list moves the draws, and three more sets of 40 samples read 0.611 to 0.805 mV (0.706 mV
    pooled over all five). With only the preamplifier's 200/1 um pair mismatched (the other
    devices at mult = 1e12, which scales the kit's mismatch term alone), CI's draw gives
    0.710 mV, and with only the StrongARM's 40/0.5 um pair 0.312 mV. Loads and cross-coupled
    pairs add less than 0.1 mV. Fix: the preamplifier's pair at 400/1 um (0.641 mV alone) and
    the StrongARM's at 80/0.5 um, whose larger kick the preamplifier's 1 pF outputs take:
    0.591 mV (offset, 40 samples at slow_cold, extracted core, sim on the work tree after
    commit 66660b1). The StrongARM decides 0.1 mV in 7.2 / 15.4 / 4.5 ns (latch, sim). The
    larger pair loads a and b with about 0.7 pF more, which lowered k by about 6 % and raised
    core_bop from 1.982 to 2.100 mT at typical, so R1 and R2 went from 3.0 to 2.8 um
    (core_bop 2.001 / 2.288 / 1.925 mT, extracted, sim).

44. **The sequencer latched the next code.** seq samples out on clk's rising edge, half a period
    after the decision, and sees the edge one period later, so a rise on the fourth decision of
    a code reached the state machine after the step: trip_code read code + 1. Noise makes that
    decision the deciding one in about one run in five (a fixed-seed cocotb run of 100 trips at
    0.2 mT rms: 20 wrong, +0.20 LSB on average). Fix: a register holds the code that each
    decision saw, and trip_code and the DAC take it at done (logic, cases on the third and
    fourth decision and the noisy run; review table Q1).

45. **The sequencer's gate netlist made the chain eleven times slower.** With spice/shaft_trip.spice
    (hall_afe and the 146 routed kit cells of seq) in place of hall_afe, the first 40 us of
    testmode took 224 CPU-s against 20 s (12139 circuit equations against 2453, the same 4490
    time points), and testmode at typical did not finish within signoff's 30-minute limit
    (sim on the work tree after commit 5c20720). Three corners would cost several CPU-hours of a
    150 CPU-minute budget. The cells alone, clocked at 100 kHz with test_en and out from sources,
    stepped correctly for 300 us only with reltol = 1e-4 (460 to 970 CPU-s at typical, scratch
    deck through signoff), and with ngspice's default tolerances, trtol = 1, chgtol = 1e-16 or
    2 fF on every net their registers moved before their clock and the sequence stuck at code 63;
    the cause was not found. Not fixed: testmode drives sign and d5..d0 from the bench as before,
    the sequencer is checked by its cocotb bench, reset test and flow, and the item stays in
    signoff/pending (sequencer).
46. **The DAC bench spent 45 CPU-minutes.** Every one of its 131 operating points failed plain
    Newton and converged only by gmin stepping, because the DAC's weak-inversion reference (nA
    currents under long-channel cascodes) converges slowly in Newton at any tolerance (a scratch
    bisection of the DAC's devices; relaxing reltol to 1e-4 or continuing a .dc sweep from the
    last point changed nothing). noopiter, which starts at gmin stepping, gave the same codes to
    1e-7 uV in the nominal run and samples 1-13 at about 40 % less CPU, but in CI's run of
    commit cb286da sample 31 fell through gmin and source stepping to the transient fallback
    (DNL 24 LSB). Not fixed: noopiter is gone, and the bench keeps its 500 Newton iterations.

## CI time

Runs are `signoff sim signoff/shaft_trip.toml dac --corner typical` on the work tree after
commit de66613, timed with /usr/bin/time (user and system, signoff's own work included) on a
machine shared with other runs.

47. **The DAC bench solved every code from scratch.** Each of its 131 operating points ended in
    gmin stepping (entry 46), 94 CPU-s a run at typical and 59 of run CI-9's 214 CPU-minutes,
    although the DAC's references do not move with the code. In a transient at the operating
    point's tolerances with 10 ns steps, V(inp) - V(inn) came within 0.001 uV of its final value
    4.4 us after a ph0 edge and within 4.0 us after the code steps 31 to 32, 32 to 63 and 63 to
    0. The amplifier's outputs are the slowest nodes it sees (0.1 uV after 7.3 us). The DAC's
    gate lines ptop and ntop keep tails of a few nV for up to 100 us, but after 20 us the read
    moves by less than 0.02 nV.
    Fix: one operating point and one transient. Pulse sources through the 1 kOhm resistors count
    the code once every two 20 us holds, with 2 ns edges and ph0 high in the first hold. The
    count runs from code 21 round to code 21, so the last period gives code 21 and the first,
    just after the operating point, serves only the repeat check. Each hold is read on the edge
    that ends it, and the bench writes the code that the sources show there, so a wrong sequence
    fails the post script (tried with d0 shifted by a period).

    The transient at reltol = 1e-7 and abstol = 1e-16 stopped at 1.78 ms on a time step too
    small, and at the default trtol the step control spent about 1000 points of 5 ps on each
    edge (22 CPU-s for 8 holds). The bench now runs at reltol = 1e-4, vntol = 1e-9 and
    abstol = 1e-14, with trtol = 1000 and a 1.25 us step limit. Against it, a whole run at
    reltol = 1e-6, vntol = 1e-11 and abstol = 1e-15 reads every code within 1e-4 uV, 40 us holds
    within 1e-4 uV (also at slow_cold and fast_hot), and a 0.31 us step limit within 4e-4 uV,
    all far below 0.01 LSB (0.03 uV). In six holds with the trapezoidal rule the reads were off
    by up to 8 uV, so Gear stays.

    | figure, typical | operating points | transient |
    |---|---|---|
    | dnl_lsb | 0.00027375 | 0.00027375 |
    | inl_lsb | 0.00018251 | 0.00022813 |
    | inl_mid_lsb | 6.845e-05 | 6.8469e-05 |
    | lsb_uv | 3.1311 | 3.1311 |
    | plate_share_pct | -3.1398e-05 | -3.1494e-05 |
    | idd_on_ua, idd_off_ua | 3.3235, 3.1246 | 3.3235, 3.1246 |
    | ileak_off_pa | 141.08 | 141.08 |
    | repeat check (uV) | +3.2e-05 | -3.2e-05 |
    | worst dnl_lsb, inl_lsb over 40 samples | 0.176, 0.091 (run CI-9) | 0.17637 (sample 32), 0.091386 (sample 23) |
    | CPU-s, typical alone | 93.9 | 18.4 |
    | CPU-minutes, typical and 40 samples | 59 (run CI-9) | 11.0 (-j 2) |

    Every code of the typical run and of samples 12, 23, 31 and 32 (the old deck run by hand on
    the same draws) agrees with the operating points to the six digits that dac_codes.txt holds,
    within one unit of the last (0.001 uV). The INL at typical moved by 5e-5 LSB through that
    rounding at code 58. The repeat check stayed within 1e-4 uV in all 41 runs, and none fell
    back to source stepping. The bench reads sensibly at slow_cold (LSB 3.382 uV, ileak_off_pa
    132) and fast_hot (LSB 3.028 uV, ileak_off_pa 3412), where no row asks for it.

48. **The state holders stand against a solver flip, and looser tolerances undo them.** Entry 33
    was checked in a worktree of commit 70eb39f (steps, slow_cold, mismatch sample 39, sim).
    Within one accepted 0.63 ns step, srq and srqb swapped and out fell, and the clamp fell 8 ns
    earlier than in a clean run, while set_n, rst_n and rstb stayed at the supply. The same sample
    was clean with chgtol = 1e-16, with trtol = 1, with reltol = 1e-5 and with a time point forced
    every 1 ns near CLK's edges, at 2.6, 1.75, 2.0 and 2.8 times the CPU. The 7e-14 C of entry 33
    is not the test that ngspice makes, whose charge floor is reltol x chgtol and scales with
    trtol. Without the holders on the extracted core, steps at slow_cold counted errors in 1 of 40
    samples, in 2 with reltol = 1e-3 and trtol = 1, and in 8 with ngspice's reltol = 1e-3 and
    vntol = 1e-6. Each probed case swapped the latch within one step with no set or reset asserted,
    and was clean with reltol = 1e-5. With trtol = 1 all 40 samples were clean at 2.2 times the
    CPU, and so were all 40 with the holders and the fixture's tolerances. With the holders,
    reltol = 1e-3 still failed 5 of 40 samples, because its 20 ns steps across the strobe's fall
    half-charged the 100 fF. Not changed: the holders and the fixture's tolerances stay, because
    trtol = 1 would double the CPU of every whole-chain bench (review case T3).

49. **The chain's benches spent most of their time in the DAC.** steps at typical took 48 CPU-s
    over 11379 time points, and 20 CPU-s with the DAC left out, though the DAC is idle with
    test_en low. ngspice's bypass skips a device's evaluation inside a time point's Newton
    iterations while its terminal voltages and currents stay within the tolerances. With
    `bypass=1` in bench/fixture.spice the same run took 35 CPU-s with the same figures (latency
    4.75908 against 4.75907 us), steps at slow_cold over 40 samples switched in the same period as
    before with no error, and trip at slow_cold read the same switch points (sim, scratch copies).
    reltol = 3e-4 and 5e-4 with bypass took 31 and 28 CPU-s but were not run over the mismatch
    samples, where reltol = 1e-3 failed (entry 48), so the chain keeps reltol = 1e-4. In the
    whole run B_RP at fast_hot read -1.774 mT, one 0.05 mT ramp step from -1.824 mT (run CI-9),
    so b_sum there reads 0.050 mT; every other switch point read as before.

## Test mode with its sequencer

Runs are `signoff sim signoff/shaft_trip.toml BENCH --corner C --samples 0` on the work tree after
commit de66613, or scratch decks where an entry says so.

50. **The DAC was not ready for a test entered soon after power-up.** With the supply and IREF
    ramped over 1 us and test_en high from 20 us, a scratch copy of the entry deck put the
    injection within 1 % of its final value 414 / 485 / 333 us after the ramp (typical /
    slow_cold / fast_hot). For 250-400 us it sat near half its value, because one of the four
    unit arrays' gate lines, charged by its 50 nA reference, was still slewing. The sequencer
    waited 12 periods from test_en, so a tester that raised test_en 100 us after power-up would
    have stepped codes on a DAC at half its LSB. Fix: ENTRY_WAIT = 56 periods in rtl/seq.sv, so
    the release comes 59 periods after test_en, 0.59 ms, at least 0.1 ms past the DAC's settling
    at slow_cold even with test_en raised as the supply comes up. The cost is 0.44 ms more a test.
    Bench testmode now enters test mode 25.25 us after power-up, the earliest with out set high,
    and own row test_entry keeps it there.

51. **The sequencer's gate netlist in the chain.** Entry 45 ran seq's 146 routed kit cells as
    transistors. testmode now runs the same routed netlist as Verilog with the kit's functional
    cell models in Icarus, inside ngspice's d_cosim (spice/seq_cosim.spice, built by `make gates`
    and `make cosim`), bridged at half the supply, with 1 kOhm in each output. The sequencer
    changes the code at CLK's rise, 120-190 ns before the clamp opens. At typical the run gave
    trip_code 20 from the sequencer's pins, equal to the code on the DAC's pins at out's rise,
    and test_trip -0.074 mT (reltol 1e-4, 16 CPU-minutes for 1290 us).

52. **A false high at 0 mT after a 100 us supply ramp (case found while adding powerup_zero).**
    With the plate offset reversed (doff = -100.5) and the supply and IREF ramped over 100 us,
    out rose at 90.0 / 100.0 / 80.0 us and stayed high at 0 mT at every corner; the 1 us ramp and
    the offset the other way are clean. Probed at typical: rstb releases at 80.2 us (1.44 V), and
    30 ns before the next strobe V(a) - V(b) read +3.67 mV where -14.7 mV is due with the offset
    the other way. The plate current follows IREF, which is still rising, so the amplified
    offset grows by about 10 mV between the clamp's sample and the decision (97.7, 134.9 and
    154.6 mV at the amplifier's output at 80, 90 and 100 us), and it reads as a field. At
    -4.5 mT the next decision clears it, which is why powerup_slow passes; at 0 mT the
    hysteresis holds it. Not fixed: the power-on reset releases on the bias cell, which has no
    knowledge of IREF. Own row powerup_zero_reversed keeps the case, listed in signoff/pending.

## CPU of the chain with the sequencer

Runs are the whole `make test` on an earlier session's work tree (its commits did not land) before
its last bench changes, with each process's CPU read from /proc, and scratch copies of testmode's deck.

53. **Any XSPICE instance doubles the time points.** testmode with the sequencer took about
    16 CPU-minutes a corner, twice what its length suggested: about 1500 time points a period
    against 690 in trip, over the whole run and not only in test mode. Scratch copies of its
    first 100 us at typical gave 22185 points with the d_cosim instance and its bridges, the
    same with d_cosim removed, 22188 with one adc_bridge on a static pin alone, and 10045 with no
    XSPICE instance. Neither tstep, trtol = 7 stated explicitly nor minbreak changed it. The
    cause was found later (entry 63).

54. **Shorter chain benches.** The whole run took 152 CPU-minutes. steps now steps from -4.5 mT
    straight to +4.5 mT at 15.25 us, without the first 0 mT level, and runs 95 us instead of
    115. That step is the harder case for the first decision, whose clamp phase at -4.5 mT
    cancels the evaluation at +4.5 mT, so steps_operate reads the second decision (about
    14.76 us) at every corner. Out at 0 mT after power-up is held by the rows powerup_zero
    instead. testmode's magnetic ramp covers 1.6 to 2.6 mT (20 periods) instead of 1.45 to
    2.75 mT, which still brackets B_OP at every corner and at the fast_cold crossing (1.82-2.42 mT).

## Crossings with the sequencer

55. **Two rows at one time point.** `make crossings` ended SIGNOFF FAIL because
    bench/post/chain.py refused testmode's table at fast_cold: ngspice had written two rows at
    870.005 us, an event time of the d_cosim bridges, and the post required strictly rising
    time. Fix: rows at a repeated time point keep the later one, and time that goes back still
    fails (tests/test_chain.py). The post then read test_trip -0.324 mT from that table, and
    `make crossings` on a clean clone of commit e491970 ends SIGNOFF PASS with the same figure.

## Drawn blocks

The blocks after the core are drawn by one gdstk script each on layout/devices.py and judged in
signoff/core.toml. Figures are from `signoff sim` and `signoff run --only drc,lvs` on the work
tree of the commit that drew the block, unless an entry says otherwise.

56. **por's tracks coupled its latches to clamp.** The first drawing of por ran every track over
    its row's whole width, as the core's rows do, so 20 nets lay side by side for up to 56 um:
    arm to armb 20 fF and arm to clamp 8.4 fF. With por's layout in the chain, steps at typical
    took 7727 time points against 7108 with its schematic. Fix: fitted tracks (mos_row's fit),
    each reaching only its own straps and its trunk. arm to clamp is now 1.6 fF, and steps takes
    7096 points.

57. **por's first drawing failed DRC in four places.** Body taps of two device groups in one row
    stood 0.3 um apart, which left their implants 0.05 um apart (0.38 um asked); metal3 of the
    trunks came within 1.34 um of the timer capacitor; drain straps of 0.5 um devices took the
    gate side where their net had a track on both sides and came within 0.12 um of a gate
    contact; and a 16 um PMOS pair stood 17 um from its tap (LU.3). Fix: groups 0.7 um apart,
    trunks ended 1.7 um above the capacitors with a metal4 tab, a strip side chosen per row, and
    a tap between the long devices.

58. **preamp's pair rows and tail.** The 56 um pair rows had taps only at their ends, 42 fingers
    more than 15 um from an n-tap (LU.3): a tail tap now cuts each row in the middle, with
    dummies at each half's ends. The output trunks came 0.6 um from the capacitors' bottom
    plates (1.2 um asked): they now end 1.6 um away and a metal4 strap reaches the plate. The
    tail first drawn as four 10 um fingers ran 6.8 % more current than bias_cgm's single 40 um
    unit that it copies, and the extracted gain read 8.92 against 8.25: it is one 40 um finger
    now (8.42, the rest from the load segments' heads).

59. **The latch's first drawing was lopsided.** Track spans that defaulted to the axis ran rn
    into its mirror image sn (LVS counted 17 nfets against 18); a neutral default span fixed it.
    Where xa/xb and oa/ob cross on the axis, via stacks stood only on the metal4 net, which left
    xb 0.07 fF and ob 0.09 fF heavier and read +0.21 mV of offset at typical; both nets now end in
    the same via stacks (+0.011 mV). The trunks ended 0.5 um from the state holders' capacitors
    (capm.11 asks 1.34 um) and now end 1.6 um away. 1 fF on xa moves the offset by 1.45 mV, so
    the row latch_offset_drawn (0.35 mV) allows about 0.25 fF of imbalance.

60. **The DAC's first drawings.** The first extraction had no transistors (the new fingers()
    drew strips and gates but no diffusion or implant). Logic cells drawn one call each placed
    the tap they shared twice at two heights (ct.1_b, licon.2, via.1a_b); one call a logic row
    fixed it. Two straps of one net 0.3 um apart on a track each had a via (m1.2, via.2); a pin
    within 0.5 um of another on its track now joins it in metal1. Separately drawn rows 0.05 um
    apart in implant (nsdm.1) are now 1.5 um apart.

61. **The drawn DAC cost 1.6 times the schematic's CPU in the chain.** Its merged netlist has
    1,555 capacitors, of which 1,353 couple the DAC's own nets; the solver's matrix became dense.
    dac at typical took 34 CPU-s against 20.7 on the schematic, and steps at slow_cold 62
    against 39. With every coupling to a rail the same deck took 18.1 s; KLU took 15.9 s but
    made the whole chain slower (steps at typical 78 s against 34, 8936 time points against
    7122). Fix: the chain's DAC (tdac_chain.spice, reduce.py --ground) moves every coupling that
    touches none of the four injection nodes to ground at both ends and lumps each net's
    capacitance into one capacitor. The DAC's own row and the DNL comparison run on the full
    netlist. The first version of that option wrote the last capacitor it had read for every
    grounded net (70 fF on each, where ptop has 2.25 pF) and moved capacitance to vdd onto vss;
    its tests compared femtofarads with pytest's default absolute tolerance of 1e-12 and passed
    (review cases A1, A2, A5). Run CI-13 ran on that netlist.

62. **Couplings, not devices, made the drawn chain slow.** Run CI-13 (a clean clone of commit
    056e079, the machine shared with a review's simulations) took 169 CPU-minutes: steps 36,
    trip 26 and dac 15 against 23.7, 19.7 and 10.8 in run CI-12. ngspice's rusage of steps at
    typical (scratch configurations, three runs at a time): 29.5 s with only the core drawn,
    41.3 s with the six blocks and every coupling but the DAC's inner ones, 35.6 s with every
    coupling of every block moved to ground (each net's capacitance to each rail kept), and
    7135, 7372 and 7113 time points. With bypass on, an idle MOS costs little and every
    capacitor is loaded at every iteration. Fix: the chain takes the full netlist of the core
    only, and *_chain.spice for the other five, with their couplings moved to ground (the DAC's
    couplings to its injection nodes kept); the blocks' own rows in signoff/core.toml run on the
    full netlists. The chain then loses the Miller share of the preamplifier's input
    capacitance (a to bp, 24 fF) and the couplings inside the latch. bench dac also takes KLU,
    18 % faster with the same DNL and INL to 1e-8 LSB.

63. **ngspice lowers trtol to 1 in any deck with an XSPICE instance.** Every testmode log reads
    "Reducing trtol to 1 for xspice 'A' devices"; the override comes after .options, which is
    why trtol = 7 stated there changed nothing. A copy of bench steps with one static
    adc_bridge took 15182 points against 7797 without it, and 7797 again with `set xtrtol=7`,
    its table byte for byte the same as the deck without the bridge. A copy of testmode at
    typical took 902.6 CPU-s and 194083 points with the override and 530.9 s and 99129 points
    with xtrtol = 7, and printed the same trip code (21), release (589.75 us) and B_OP
    (2.0738 mT); entry_us moved from 24.348 to 24.339 us, one row of the supply ramp. Fix:
    bench testmode sets xtrtol = 7, the trtol of every other chain bench.

## Open limits and attempts

Attempts are counted from the first whole run that missed the limit (the first `signoff run`
on the work tree, before commit 932c8bc; entry 18 is that run); three recorded attempts that
fail put a row to the out-of-reach test. Figures are schematic, from run CI-4 (`bash .ci/run`
on a clean clone of commit c0d8990) unless a row says otherwise; run CI-12 is the same on commit
e491970, run CI-13 on commit 056e079 and run CI-14 on commit d6fb24c.

| limit | figure | attempts | note |
|---|---|---|---|
| chain hot: b_op, b_rp, function, test_trip, steps_operate at fast_hot | met: b_op 1.774 mT, function 0 errors, test_trip +0.188 mT | 2 (entry 19 fixed the clamp's sample only; entry 21 met it) | closed |
| b_sum at slow_cold | met: 0.000 mT (0.750 in run CI-1) | 1 (entry 21, traced in entry 23) | closed |
| ina budgets (linearity at 5 mV, bandwidth, noise, current at corners) | signoff/pending | 0 | block budgets, no locked row; their cost is in doc/datasheet.md, What is not met |
| k >= 0.96 | 0.916-0.935 (scratch, commit c0d8990) | 0 | re-budgeted (entry 24), pending k_budget |
| latch_offset_mismatch (0.7 mV sigma at slow_cold) | met: 0.591 mV (0.827 before), run CI-6 | 1 (entry 43) | closed |
| CI within 150 CPU-minutes | met: 114.7 CPU-minutes with six blocks drawn, run CI-14 (137.5 in run CI-12 with the core alone; 169 in run CI-13; 214 in run CI-9) | 6 (entry 46, reverted; entries 47, 49, 54, 62 and 63) | closed |
| sequencer's gate netlist in the chain's testmode | met: test_trip -0.074 / -0.374 / +0.176 mT, run CI-12 | 2 (entry 45 as transistors; entry 51 in d_cosim) | closed |
| powerup_zero_reversed (own row, 0 us high) | 45.0 / 0 / 55.0 us high on the 100 us ramp, run CI-14 (45.0 / 35.0 / 55.0 in run CI-12) | 0 (entry 52) | open, signoff/pending |

The amplifier's budget misses and what they cost the binding rows are given in doc/datasheet.md
(What is not met).
