# shaft-trip datasheet

shaft-trip is a digital Hall switch front end on SKY130 for the rotor-position input of a brushless
DC motor driver. It biases an external Hall plate with a spinning current, amplifies the plate's
voltage, demodulates it once a chopping period and decides against a threshold that the output state
steers. The operate point B_OP is +2.0 mT and the release point B_RP is -2.0 mT, with the offsets of
the plate and the amplifier cancelled and no trim. A power-on reset holds the output low until the
bias and the first clamp phase are in place. In test mode a 6-bit bipolar DAC, stepped by an on-chip
sequencer, injects an equivalent Hall voltage of 0.1 mT a code, with which a production tester finds
the operate point with no magnet. The IP runs on the kit's 1.8 V devices from 1.62 to 1.98 V and
from -40 to 120 C, with a 100 kHz complementary clock and a 10 uA reference current.

The technique follows "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field
Applications" (Sensors, 2012), section 3.1 (switched Hall plate) and section 3.2 (signal
conditioner).

## Design

### Block diagram

```
 Hall plate (a b c d)              clk/clkb 100 kHz                 iref 10 uA (sunk)
        |                                |                                |
 spin (8 TGs) <--- iplate --------------)------- bias_plate (IREF x10 plate, x1 ith, x1 idac)
        | inp_plate/inn_plate            |
        |                          clkgen: ph0/ph90 (T_d after clk), clamp, strobe
 inject (R_inj) <--- tdac (6 b, bipolar, chopped by ph0) <--- sign, d5..d0 <--- seq
        | inp/inn                                                                ^    |
 core: amplifier (2 resistive PMOS pairs, A ~ 60) <--- vbp --- bias_cgm          |    trip5..0
       demodulator (C1 C2 10 pF MIM, clamp, R1 R2, I_th steered by state)        |    done
        | a/b (floating in evaluation)                                           |
 preamp (static PMOS pair) ---> latch (StrongARM, SR latch) ---> state ---> out -+
                                     ^ rstb                        |
                                    por                    state/stateb to core
```

One block a file in spice/. spice/hall_afe.spice joins the analog blocks, and spice/shaft_trip.spice
is the IP top: hall_afe with the sequencer seq. Its routed netlist has two views made by
`make gates`: the kit's standard cells as transistors (spice/seq_gates.spice), the view for LVS,
and the same netlist as Verilog run in Icarus under ngspice's d_cosim (spice/seq_cosim.spice), the
view that bench testmode simulates. The other whole-chain benches simulate hall_afe with test mode
off.

### Spinning current

The plate current I_p = 10 IREF (100 uA) enters the plate through eight transmission gates that swap
bias and sense terminals between two phases. ph0 and ph90 do not overlap, and each rises a fixed
delay T_d after an edge of clk.

| phase | when | bias into | return to vss | to inp | to inn | demodulator |
|---|---|---|---|---|---|---|
| 0 | ph0 high (clk high) | a | c | b | d | clamp open, evaluate |
| 90 | ph90 high (clk low) | b | d | a | c | clamp closed |

The sense polarity of phase 90 (a to inp, c to inn) is chosen so that the Hall voltage
V_H = S_I I_p B changes sign between the phases while the plate's offset keeps its sign. The
amplifier's input offset keeps its sign as well.

### Demodulator and state-steered threshold

Two 10 pF MIM capacitors, C1 and C2, couple the amplifier's outputs to the floating nodes a and b.
In phase 90 the clamp ties a and b to the threshold nodes p and q, so that

    V_AB = V(a) - V(b) = V_th(state),   V_th(1) = +V_th,   V_th(0) = -V_th

while C1 and C2 store the amplifier's phase-90 output. In phase 0 a and b float, and the change of
the amplifier's output difference reaches them through the divider k = C / (C + C_par). With
V_out(0) = A (+V_H + V_os) and V_out(90) = A (-V_H + V_os), where V_os is the plate offset and the
amplifier's input offset together,

    V_AB = V_th(state) + k (V_out(0) - V_out(90)) = V_th(state) + 2 k A S_I I_p B

at the strobe. V_os enters only as a difference between the phases, and because it is the same in
both it cancels, together with the amplifier's 1/f noise and drift. The latch decides high when V_AB
is positive. From state 0 the output rises where B reaches B_OP, and from state 1 it falls where B
reaches B_RP:

    B_OP = V_th / (2 k A S_I I_p),   B_RP = -B_OP,   hysteresis B_OP - B_RP = 2 B_OP

apart from the residual that follows.

What does not cancel is what differs between the phases: unequal switch charge in the spinning
matrix, the clamp's injection, the plate's common-mode step times the amplifier's common-mode
rejection, and the comparator's own offset. These set the residual |B_OP + B_RP| and the mismatch
rows.

The threshold is V_th = I_th R_th. I_th is a 10 uA mirror of IREF, and R_th is R1 or R2
(res_high_po). The state steers I_th into R1 (state 1) or R2 (state 0) through switches in series
with the current source, which keeps their on-resistance out of V_th. The state changes right after
a strobe, while the clamp is still open, and the new threshold is in place when the clamp closes.

### Comparator and state

A static PMOS preamplifier reads a and b, so that nothing that switches touches the floating nodes.
A StrongARM latch behind it evaluates from the fall of clk (the end of phase 0) to the fall of ph0,
T_d later, and is reset for the rest of the period. Its outputs set or reset an SR latch, which is
the chip's state. out and the threshold steering follow the state within tens of nanoseconds of the
deciding strobe. A field step that lands just after the clamp opens is half seen by that evaluation
and fully by the next one. out therefore follows a step within 1.5 periods (15 us).

### Power-on reset

por holds the SR latch reset through rstb (out low, threshold set for B_OP) from the start of the
supply ramp. It releases rstb only when three things have happened in turn: the supply is high
enough for the bias cell to carry its current, a timer of about 5 us has run from then, and clamp
has risen once more. The first decision therefore takes a clamp phase that began after the bias cell
and the amplifier had started. A supply that collapses is not detected (no brown-out re-arm).

### Bias

Every quantity that sets the switch point is a ratio:

- I_p = 10 IREF, I_th = IREF and the DAC's unit current I_LSB = IREF / 6400 are mirrors of the
  external reference (bias_plate, tdac).
- The amplifier's pairs copy the unit device of a constant-gm cell (bias_cgm) at its current
  density. The cell sets gm = c / R_B, with c between 1 and ln 4. A pair of N units then has
  gm = N c / R_B, and the gain A = (N1 c R_L1 / R_B)(N2 c R_L2 / R_B) is a ratio of res_high_po
  resistors.
- k is a capacitor ratio.

IREF cancels from the operate point, B_OP = R_th / (20 k A S_I), which goes as R_th / S_I. The test
DAC's field per code, 2 I_LSB R_inj / (S_I I_p) = R_inj / (32000 S_I), goes as R_inj / S_I. R_inj is
res_generic_po, which tracks the plate's +800 ppm/K within about 90 ppm/K. The test trip therefore
follows the magnetic one over temperature. The constant-gm cell starts from a supply ramp through
its own start-up circuit (see Loops and state).

## Pins and operating conditions

Ports of the IP top, subcircuit shaft_trip in spice/shaft_trip.spice, in subcircuit order:

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| clk | input | chopping clock, 100 kHz. High is phase 0 (evaluate), and its fall strobes the decision |
| clkb | input | complement of clk |
| iref | input (current) | 10 uA drawn out of the pin by an external sink. Sets the plate, threshold and DAC currents |
| a, b, c, d | analog | Hall plate terminals in ring order (a west, b south, c east, d north) |
| test_en | input | test mode, asynchronous. Low resets the sequencer and turns the DAC's injection off. Must be low during power-up |
| start5..start0 | input | start code of the test ramp, start5 the MSB. Set before test_en rises and held until done |
| out | output | switch output: rises where B reaches B_OP, falls where B reaches B_RP. Low from power-up until the power-on reset releases |
| trip5..trip0 | output | trip code of the test, trip5 the MSB, valid while done is high |
| done | output | test finished. High until test_en falls |

The figures of this datasheet hold under these conditions:

| condition | value |
|---|---|
| corners | typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high), fast_hot (ff, 1.98 V, 120 C, res and cap low) |
| supply | ramped from 0 over 1 us (tramp) unless a row names another ramp |
| clk, clkb | 100 kHz, complementary, 5 ns edges, each through 1 kOhm. clk first rises at 5 us (tfirst) |
| iref | 10 uA sunk from the pin, with 100 MOhm in parallel, ramped with the supply |
| Hall plate (bench model) | S_I 310 V/AT at 27 C and +800 ppm/K, 5 kOhm between opposite terminals at 27 C and +1.5e-3/K, 2.5 mV offset at 100 uA, 0.2 pF a terminal |
| tester inputs | test_en and start5..start0 through 1 kOhm |
| loads | 1 pF on out, trip5..trip0 and done |

## Electrical characteristics

Figures come from `signoff run` of signoff/shaft_trip.toml and signoff/core.toml. Limits of the
locked rows (signoff/shaft_trip.limits.toml, signoff/core.limits.toml) are the specification's. Own
rows are the project's, in signoff/shaft_trip.toml. A stretch row is printed and gates nothing.

Typ is the figure at typical with the nominal sample, and where a row runs several conditions there
it is the worst of them (bop_temperature gives -40 C). Min and Max are the lowest and highest figures
over every corner, sample and condition that the row runs. A row that does not run at typical, or
runs over mismatch samples only, gives its figure in the column of its limit, and "-" marks a cell
that the row does not produce. In the source column, "six blocks extracted" means core, preamp,
latch, state, por and tdac from their extracted netlists (the core with its couplings, the other
five with their couplings moved to ground; see Layout) and bias_plate, bias_cgm, spin, inject and
clkgen from their hand-written schematics with junction areas and estimated wire loads.
"extracted" is the core alone with the extracted preamplifier as its load, and "model" is the
Python model with parameters from block runs at the same corner and sample.

| row | condition | min | typ | max | unit | limit | source | bench | run |
|---|---|---|---|---|---|---|---|---|---|
| b_op | operate point, field ramp +1.45 to +2.75 mT at 0.05 mT a period (read on that grid), 2.5 mV plate offset, every corner | 1.824 | 2.024 | 2.424 | mT | 1.2 to 2.8 | six blocks extracted | trip | CI-14 |
| b_rp | release point, ramp -1.45 to -2.75 mT, as b_op | -2.424 | -2.024 | -1.824 | mT | -2.8 to -1.2 | six blocks extracted | trip | CI-14 |
| b_sum | \|B_OP + B_RP\|, 2.5 mV plate offset, every corner | 1.9e-06 | 6.9e-06 | 6.9e-06 | mT | at most 0.3 | six blocks extracted | trip | CI-14 |
| function_typical | step errors, +-4.5 mT steps and 0 mT holds, typical | - | 0 | - | errors | 0 | six blocks extracted | steps | CI-14 |
| function | step errors as function_typical, every corner | 0 | 0 | 0 | errors | 0 | six blocks extracted | steps | CI-14 |
| function_mismatch | step errors, 40 mismatch samples at slow_cold | - | - | 0 | errors | 0 | six blocks extracted | steps | CI-14 |
| test_trip | test-mode trip minus magnetic trip, test mode entered 25 us after power-up, every corner | -0.374 | -0.074 | 0.126 | mT | -0.5 to 0.5 | six blocks extracted, sequencer's gate netlist in Icarus | testmode | CI-14 |
| dac_dnl | test DAC max \|DNL\|, 64 codes, typical | - | 0.00027 | - | LSB | at most 0.5 | six blocks extracted | dac | CI-14 |
| dac_inl | test DAC max \|INL\|, end-point line, typical | - | 0.00018 | - | LSB | at most 1 | six blocks extracted | dac | CI-14 |
| dac_dnl_mismatch | as dac_dnl, 40 mismatch samples at typical | - | - | 0.150 | LSB | at most 0.5 | six blocks extracted | dac | CI-14 |
| dac_inl_mismatch | as dac_inl, 40 mismatch samples at typical | - | - | 0.100 | LSB | at most 1 | six blocks extracted | dac | CI-14 |
| supply_current | mean over 100-200 us at 0 mT, test mode off, plate bias and IREF included, typical | - | 323.9 | - | uA | at most 410 | six blocks extracted | idd | CI-14 |
| startup | constant-gm cell within 2 % of its held-on twin after the ramp, 1 us and 1 ms ramps, every corner | 0 | 2.053 | 2.804 | us | at most 20 | six blocks extracted | startup | CI-14 |
| model_bsum_mismatch | \|B_OP + B_RP\|, 40 mismatch samples at every corner | - | - | 0.779 | mT | at most 2.0 | model | model | CI-14 |
| model_agree | model minus chain operate point, every corner | -0.0095 | -0.0095 | -0.0095 | mT | -0.15 to 0.15 | model against six blocks extracted | agree | CI-14 |
| logic_bench | failed tests of the cocotb bench around the model | - | - | 0 | failures | 0 | RTL, Icarus | logic | CI-14 |
| logic_reset | output bits unknown after reset | - | - | 0 | outputs | 0 | RTL, Icarus | reset | CI-14 |
| slack_slow | worst setup or hold slack, ss -40 C 1.60 V Liberty, 5 % derate | 0.703 | - | - | ns | at least 0 | routed netlist, OpenSTA | flow | CI-14 |
| slack_fast | worst setup or hold slack, ff -40 C 1.95 V Liberty, 5 % derate | 0.211 | - | - | ns | at least 0 | routed netlist, OpenSTA | flow | CI-14 |
| route_violations | routing DRC, antenna and unrouted-net violations | - | - | 0 | violations | 0 | routed database | flow | CI-14 |
| noise (stretch) | switch-point noise, estimate from .noise (see Noise), every corner | 0.172 | 0.197 | 0.229 | mT rms | at most 0.25 | model | model | CI-14 |
| bop_temperature (stretch) | operate point at -40, 27 and 120 C, tt 1.8 V | 2.024 | 2.124 | 2.124 | mT | 1.7 to 2.3 | six blocks extracted | trip | CI-14 |
| core_bop | operate point of the core alone, plate-equivalent input, every corner | 1.984 | 2.050 | 2.334 | mT | 1.2 to 2.8 | extracted | core | CI-14 |
| tdac_entry (own) | DAC injection within 1 % of its final value after test_en rises, code 32, every corner | 87.23 | 96.82 | 106.47 | us | at most 120 | six blocks extracted | entry | CI-14 |
| ina_linear (own) | amplifier incremental gain at +-2.5 mV input against its gain at 0, every corner | 0.825 | 0.999 | 1.665 | % | at most 2 | six blocks extracted | ina | CI-14 |
| latch_offset_mismatch (own) | comparator input offset at V(a) - V(b), clamp open, sigma of 40 samples at slow_cold | - | - | 0.445 | mV | at most 0.7 | six blocks extracted | offset | CI-14 |
| threshold_mismatch (own) | (V_th,high + V_th,low) / 2 at V(a) - V(b), clamp closed, sigma of 40 samples at slow_cold | - | - | 0.065 | mV | at most 0.1 | six blocks extracted | threshold | CI-14 |
| clamp_mismatch (own) | step of V(a) - V(b) as the clamp opens, sigma of 40 samples at slow_cold | - | - | 0.0012 | mV | at most 0.3 | six blocks extracted | clamp | CI-14 |
| latch_resolves (own) | wrong decisions with \|V(a) - V(b)\| of 0.5 mV or more, from either state, every corner | 0 | 0 | 0 | decisions | 0 | six blocks extracted | resolve | CI-14 |
| startup_twin (own) | bias current of the held-on twin, 1 us and 1 ms ramps, every corner | 5.598 | 8.055 | 11.25 | uA | 4 to 16 | six blocks extracted | startup | CI-14 |
| steps_operate (own) | latest switch after a +-4.5 mT step (1000 when one never comes), every corner | 14.76 | 14.76 | 14.77 | us | at most 20 | six blocks extracted | steps | CI-14 |
| steps_operate_mismatch (own) | as steps_operate, 40 mismatch samples at slow_cold | - | - | 14.77 | us | at most 20 | six blocks extracted | steps | CI-14 |
| por_release (own) | rstb release after the end of a 1 us ramp, every corner | 9.155 | 9.156 | 9.160 | us | 2 to 20 | six blocks extracted | por | CI-14 |
| por_release_slow_ramp (own) | rstb release against the end of a 1 ms ramp (negative: before it), every corner | -409.8 | -289.8 | -149.8 | us | -1000 to 0 | six blocks extracted | por | CI-14 |
| por_release_supply (own) | supply at the release of rstb, 1 us and 1 ms ramps, every corner | 1.169 | 1.278 | 1.980 | V | at least 1.0 | six blocks extracted | por | CI-14 |
| por_low (own) | 1 when rstb stays low from vdd = 0.5 V until the bias cell reaches half its current, both ramps, every corner | 1.000 | 1.000 | 1.000 | flag | 1 | six blocks extracted | por | CI-14 |
| por_held (own) | 1 when rstb stays high from its release to 110 us after the ramp, both ramps, every corner | 1.000 | 1.000 | 1.000 | flag | 1 | six blocks extracted | por | CI-14 |
| por_current (own) | por's supply current once released, both ramps, every corner | 0.0145 | 0.0165 | 0.0191 | uA | 0 to 0.5 | six blocks extracted | por | CI-14 |
| powerup_phase (own) | time out is high at -4.5 mT once the supply is half up, 1 us ramp, clk first rising at 2.5 and 4 us, plate offset +-2.5 mV, every corner | 0 | 0 | 0 | us | 0 | six blocks extracted | powerup | CI-14 |
| powerup_slow (own) | time out is high at -4.5 mT from 30 us after a 100 us ramp reaches 1.62 V, plate offset +-2.5 mV, every corner | 0 | 0 | 0 | us | 0 | six blocks extracted | powerup | CI-14 |
| test_entry (own) | test_en's rise after the supply reaches 1.62 V in testmode, every corner | 24.25 | 24.34 | 24.43 | us | at most 30 | six blocks extracted, sequencer's gate netlist in Icarus | testmode | CI-14 |
| test_release (own) | the sequencer's release after test_en rises, every corner | 589.75 | 589.75 | 589.75 | us | at least 580 | six blocks extracted, sequencer's gate netlist in Icarus | testmode | CI-14 |
| tdac_powerup (own) | DAC injection within 1 % of its final value after test_en rises 10 us after a 1 us ramp, code 32, every corner | 322.0 | 420.3 | 504.4 | us | at most 570 | six blocks extracted | entry | CI-14 |
| logic_gates_bench (own) | failed tests of the cocotb bench around the routed gate netlist | - | 0 | - | failures | 0 | gate netlist, Icarus | logic_gates | CI-14 |
| powerup_zero (own) | time out is high at 0 mT once the supply is half up, 1 us and 100 us ramps, every corner | 0 | 0 | 0 | us | 0 | six blocks extracted | powerup | CI-14 |
| powerup_zero_reversed (own, open) | as powerup_zero with the plate offset reversed | 0 | 44.99 | 54.99 | us | 0 | six blocks extracted | powerup | CI-14 |

The trip ramps step 0.05 mT a period, so b_op and b_rp read up to 0.05 mT late and b_sum carries up
to 0.05 mT of the ramp's step. In signoff/core.toml the drawn core must also have zero DRC errors in
the kit's KLayout deck and in Magic's rules, and match its schematic in LVS (see Layout).

## Blocks

Every leaf block is a hand-written SPICE subcircuit in spice/, with the reason for each size in a
comment beside the device. Ports are in subcircuit order.

| block | ports | function |
|---|---|---|
| bias_plate | vdd vss iref iplate ith idac | cascoded IREF mirror: plate, threshold and DAC currents |
| spin | vdd vss ph0 ph0b ph90 ph90b iplate a b c d inp inn | spinning matrix, 8 transmission gates |
| tdac | vdd vss iref_dac test_en sign ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate | 6-bit bipolar test DAC, floating injection |
| inject | vss inp_plate inn_plate inp inn | the two R_inj |
| bias_cgm | vdd vss vbn vbp | constant-gm bias with start-up |
| core | vdd vss inp inn vbias clamp state stateb ith outp outn a b | amplifier and demodulator, the drawn cell |
| preamp | vdd vss a b vbias ap bp | comparator preamplifier |
| latch | vdd vss a b strobe rstb q qb | StrongARM and the SR latch (the state) |
| state | vdd vss q qb out outb state stateb | output buffers and threshold steering lines |
| por | vdd vss vbias clamp rstb | power-on reset |
| clkgen | vdd vss clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe | phases, clamp and strobe |
| hall_afe | vdd vss clk clkb iref a b c d test_en sign d5 d4 d3 d2 d1 d0 out | the analog chain |
| seq | clk done out rst_n sign test_en dac.5..dac.0 start.5..start.0 trip_code.5..trip_code.0 vdd vss | sequencer as kit cells (generated) |
| shaft_trip | see Pins | IP top, hall_afe and seq, with rst_n tied to test_en |

### Plate bias (bias_plate)

A cascoded pfet_01v8_lvt mirror copies IREF to the plate (iplate, 100 uA), to the threshold network
(ith, 10 uA) and to the DAC (idac, 10 uA). pfet_01v8 would need V_SG of about 1.3 V at slow_cold and
leave no headroom for the cascode. The reference current through RC sets the cascode gates 0.23 V
below the mirror gates. Each mirror device then keeps about 0.2 V, and an output works to within
0.4 V of vdd (budget 0.55 V). The unit device runs at gm/ID of about 11 /V with gm/gds of about 130.
I_p is 100.9 / 101.1 / 102.0 uA at typical / slow_cold / fast_hot and moves 0.34 / 0.19 / 0.53 % for
a plate voltage of 0.3 to 0.9 V (scratch bench of bias_plate alone).

| device | size (W/L um) | role |
|---|---|---|
| XM1, XM2 | 24/2 lvt | reference and its cascode (unit) |
| XM3, XM4 | 240/2 lvt | plate current, ten units |
| XM5, XM6 | 24/2 lvt | threshold current |
| XM7, XM8 | 24/2 lvt | DAC reference |
| XRC | res_high_po 1/70 (23 kOhm) | cascode gate offset |

### Spinning matrix (spin)

The phases are those of the table under Spinning current. A bias gate must stay below 600 Ohm at the
top terminal (0.45-0.75 V) at slow_cold and 1.62 V for 100 uA to drop at most 60 mV. The sense gates
carry no DC current, are of minimum width for the least switching charge, and are about 3 kOhm
beside the plate's 5 kOhm. The return gates' PMOS halves conduct nothing and keep the injected
charge symmetric.

| gates | NMOS (W/L um) | PMOS lvt (W/L um) |
|---|---|---|
| bias (iplate to a, b) | 4/0.15 | 8/0.35 |
| return (c, d to vss) | 4/0.15 | 1/0.35 |
| sense (to inp, inn) | 1/0.15 | 1/0.35 |

### Test DAC and injection (tdac, inject)

With test_en = 1, code N and c = 1 (c = ph0 xor sign), side p sources N I_LSB into inp and sinks
N I_LSB from inp_plate, and side n sources into inn_plate and sinks from inn. Then

    V(inp) - V(inn) = V(inp_plate) - V(inn_plate) + 2 N I_LSB R_inj

c = 0 reverses every current, so the injected voltage flips with the spinning matrix's edge (ph0),
and sign inverts it.

The LSB is a ratio of the 10 uA on idac. Two ratio stages (20:2 NMOS, 20:1 PMOS) make 50 nA for an
NMOS reference of 32 unit cells, and mn4 copies its 50 nA into a PMOS reference of 32 units, so
I_LSB = 10 uA / (10 x 20 x 32) = 1.5625 nA. With R_inj = 992 Ohm, 2 I_LSB R_inj = 3.1 uV, which is
0.1 mT-equivalent at 31 uV/mT. The unit cells work in weak inversion under wide-swing cascodes at
4-5 Ut. A sink works down to 0.22 V, below the sense common mode of 0.24-0.45 V.

| device | size (W/L um) | note |
|---|---|---|
| PMOS unit source | 2/20, cascode 2/2 | about 1.7 % a unit |
| NMOS unit sink | 2/12, cascode 2/2 | about 1.9 % a unit |
| bit k | 2^k units as one device (m and mult) | the mismatch draw of 2^k units |
| steering switches | 0.42/1 NMOS | L = 1 um against leakage across R_inj at ff 120 C |
| logic | L = 0.5 um | a 0.15 um gate leaks about 0.1 uA at ff 120 C |
| R_inj (inject) | res_generic_po 2/40, 992 Ohm a side | w = 2 um is 1.944 um in the kit's model |

Every cell always carries its current. A bit that is on puts its source and sink on opposite ends of
R_inj, and a bit that is off puts both on the plate node, where they cancel. No cell drain moves
more than about 0.2 mV, nothing recharges at a code change or a chop edge, and an off switch sees
about 0 V. The plate sees only the source-sink imbalance, which is the same in both chop states. It
is a static offset of a few uV that the spinning cancels like the plate offset. The dac bench shows
a chopped plate share below 1e-4 % at typical and in three mismatch samples.

With test_en = 0 the cells' cascode lines go to their off rails and every cell steers to the plate
nodes. Leakage into the four injection nodes is 0.14 nA at 27 C and 3.4 nA at ff 120 C, nearly all
common mode. The unit gate lines, the ratio stages and the reference cascodes stay biased, and the
DAC draws about 3.1 uA plus the 10 uA reference out of test mode. In return the injected voltage
settles within 10 % about 25 us after test_en rises (typical, a transient run outside CI) and
within 1 % inside the sequencer's entry wait (row tdac_entry). With the bias lines cut as well,
enable took about 0.4 ms.

R_inj sits at the top of the 300 Ohm to 1 kOhm range. The plate's share of the injected voltage is
dI/I x 5 kOhm / (2 R_inj), so 1 kOhm allows the most imbalance (2 % for a 5 % share), and the pair's
noise is 5.7 nV/rtHz. R_inj / S_I moves about +90 ppm/K (+0.8 % at 120 C, -0.6 % at -40 C), where
res_high_po would give -290 ppm/K. The 1.3 % mismatch a side only scales the LSB.

### Bias (bias_cgm)

The cell is a PMOS-referenced beta multiplier, in which mp1 (one unit, diode) and mp2 (four units,
degenerated by R_B) carry equal currents through the NMOS mirror mn3/mn4. Then gm(mp1) = c / R_B,
where c = (gm/ID)(V_SG1 - V_SG2) lies between ln 4 = 1.39 in weak inversion and 1 in strong
inversion. It is 1.31 at typical and 1.29 at slow_cold and fast_hot. The cell draws 3.9 uA a branch
plus 0.27 uA of start-up current at typical, and its corners are those of row startup_twin. While
the cell is off, the weak pull-up lifts sx and xms3 pulls vbp down. Once vbn is up, xms2 sinks about
4 uA and holds sx at 6 mV, so the start-up draws only the pull-up's current.

| device | size (W/L um) | note |
|---|---|---|
| xmp1 | 40/2 pfet_01v8 | unit, gm/ID 16 /V, copied by every amplifier PMOS |
| xmp2 | 160/2, 4 fingers | bulk on its own source, which keeps body effect out of c |
| xrb (R_B) | res_high_po 1.41/90, about 21 kOhm | the width of the amplifier loads |
| xmn3, xmn4 | 8/8 | L = 8 um holds c within 1 % over supply |
| xms1a, xms1b | 0.42/20 in series | always-on pull-up of 0.27 uA (20 um is the longest pfet bin) |
| xms2 | 8/8 | copy of mn3, holds sx low once the cell runs |
| xms3 | 1/1 | pulls vbp down while sx is high |

### Amplifier (core)

The amplifier and the demodulator form one leaf cell, core (spice/core.spice), which is drawn and
simulated extracted (see Layout). Every PMOS of the amplifier is a copy of bias_cgm's mp1 (40/2 um)
at its current density, every resistor is res_high_po, and stage 1 is PMOS because the plate's sense
common mode is 0.2-0.5 V.

| stage | pair (a side) | tail | current a side | load | gain | output common mode |
|---|---|---|---|---|---|---|
| 1 | 14 units, 560/2 um, gm 0.86 mS | 28 units | 54 uA | R_L1 about 6.2 kOhm | 5.31 | 0.33 V |
| 2 | 9 units, 360/2 um, gm 0.55 mS | 18 units | 35 uA | R_L2 about 21 kOhm | 11.5 | 0.73 V (0.55-0.93 V) |

The two stages draw 177 uA at typical. C_B (2 x 22 pF MIM with plates swapped) across the stage-1
outputs sets the dominant pole 1/(2 pi R_L1 2 C_B) near 280 kHz, and the stage-2 pole with the
demodulator's 10 pF lies near 0.7 MHz. The input pair's thermal noise is about 5.5 nV/rtHz of the
6.8 nV/rtHz input noise. Load and common-mode resistors are written as the straight segments that
are drawn (2 x 12.25, 4 x 21.67 and 4 x 15.27 um), because each segment carries its own contact
heads. Their series totals equal single bars of 25.7, 90.3 and 64 um within 0.03 %.

| figure | typical | slow_cold | fast_hot | source |
|---|---|---|---|---|
| gain | 61.1 | 58.4 | 59.3 | bench ina, core extracted, sim on the work tree after commit 66660b1 |
| -3 dB, clamp closed, extracted | 234 kHz | 193 kHz | 289 kHz | as gain |
| -3 dB, clamp closed, schematic | 245.4 kHz | 200.8 kHz | 303.6 kHz | bench ina, schematic, run CI-4 |
| -3 dB, floating | 278.8 kHz | - | 344.3 kHz | bench ina, schematic, run CI-4 |
| input noise at 50 kHz | 6.80 nV/rtHz | 6.26 nV/rtHz | 7.60 nV/rtHz | bench ina, schematic, sim |
| current, ina and bias_cgm | 185 uA | - | 260 uA | bench ina |

### Demodulator (core)

C1 and C2 (10 pF cap_mim_m3_1, 70.5 x 70.5 um, top plate on a and b) couple the amplifier's outputs
to the floating nodes. The clamp switches tie a and b to p and q in phase 90. R1 and R2 (res_high_po
2/2.8 um, about 655 Ohm, head about 160 Ohm and body about 495 Ohm) carry I_th from the steering
switches, and V_th = 10 uA x 655 Ohm = 6.6 mV. R3 || R4 (32 kOhm) put a and b at 0.26-0.34 V for the
preamplifier's PMOS pair.

| device | size (W/L um) | note |
|---|---|---|
| xc1, xc2 | cap_mim_m3_1 70.5 x 70.5, 10 pF | demodulator capacitors |
| xms1, xms2 | nfet 1/0.15 | clamp switches, smallest width for about 1 fC, equal on both sides |
| xms3, xms4 | nfet 1/0.15 | steering, in series with I_th |
| xr1, xr2 | res_high_po 2/2.8 | threshold resistors R1, R2 |
| xr3, xr4 | res_high_po 0.35/15.27, four segments each | common-mode resistors |

k = C / (C + C_par) was 0.928, 0.935 and 0.916 at typical, slow_cold and fast_hot with the
preamplifier's earlier 200/1 um pair (a scratch ac analysis at 10 kHz with the clamp open, on the
blocks of commit c0d8990). Its 400/1 um pair lowers k by about 6 % more, an estimate from the rise
of the operate point that it caused (core_bop 1.982 to 2.100 mT at typical), for which R1 and R2
were shortened from 3.0 to 2.8 um. The model's bench measures k at each corner and sample with the
preamplifier in place (figure model.k).

### Comparator (preamp, latch)

The preamplifier's pfet_01v8 pair (400/1 um, 40 fingers, bulks on the tail in their own n-well) runs
in weak inversion from one copy of bias_cgm's unit (about 3.9 uA) into 231 kOhm loads (res_high_po
0.5/345 um), with 1 pF MIM on each output. The 1 pF with 231 kOhm (about 230 ns) takes the
StrongARM's kick long before it could reach a and b through the pair's gate-drain capacitance.

The figures below come from a scratch dc sweep of the preamplifier alone at its input common mode
(0.30, 0.34 and 0.26 V), with the loads and the 200/1 um pair of commit c0d8990, schematic. The
wider pair has not been swept.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| preamplifier gain (DC, +-0.5 mV) | 7.9 | 6.8 | 9.1 |
| preamplifier output common mode | 0.45 V | 0.33 V | 0.58 V |
| tail headroom (V_SD) | 0.63 V | 0.27 V | 1.02 V |

The StrongARM (80/0.5 um pair in 8 fingers, 8/0.5 um PMOS and 2/0.5 um NMOS cross-coupled pairs,
4/0.5 um tail) evaluates while strobe is high and resets all its nodes to vss while strobe is low.
Two NANDs of equal size turn oa and ob into the active-low reset and set of an SR latch. Their weak
long NMOS against a strong PMOS switch above about 1 V, past the common-mode rise of oa and ob that
comes before regeneration. rstb low forces q = 0 and blocks both NANDs. 100 fF MIM state holders sit
on the SR latch's nodes srq and srqb (design notes, entry 33). The comparator draws no static
current apart from the preamplifier's tail. Its input offset is row latch_offset_mismatch, to which
the preamplifier's pair contributes most. Drawn and extracted, the comparator decides 0.1 mV in
9.22 / 26.54 / 5.76 ns (own row latch_decision, bench latch in signoff/core.toml, typical /
slow_cold / fast_hot; 7.2 / 15.4 / 4.5 ns on the schematic).

### State (state)

Two inverter chains tapered by about 4 (0.5/1 um to 8/16 um NMOS/PMOS) buffer q and qb to out and
outb, with edges of about 3 ns into the 1 pF pin load. One inverter each drives state and stateb to
the demodulator's steering switches.

### Power-on reset (por)

A copy of the bias cell's current (0.13-0.16 uA over the corners) feeds a supply detector. A replica
PMOS of a quarter of the copy's W/L pulls against a sink of twice that current, which has headroom
only once the supply is high enough. From then a second copy charges a 0.9 pF timer for about 5 us,
and a trip inverter with a regenerative pull-up raises ready. Two NAND latches then raise rstb at
the next rise of clamp (arm sets while clamp is low, rstb at its rise). Once ready is high the
detector is off and only leakage remains. Every device that sits off has L of at least 0.5 um,
because 0.15 um leaks about 0.1 uA at fast_hot, and the release latch carries the same 100 fF
holders as the state latch. The release and its supply are rows por_release, por_release_slow_ramp
and por_release_supply.

### Clock generator (clkgen)

| output | rises | falls |
|---|---|---|
| ph0 | T_d after clk rises | just ahead of ph90's rise (the non-overlap) |
| ph90 | T_d after clk falls | just ahead of ph0's rise |
| clamp | after ph90 rises | two gate delays before ph90 falls |
| strobe | one gate delay after clk falls | as ph0 falls, T_d later |

T_d comes from two identical RC cells (res_high_po 0.5/178 um, about 116 kOhm, with 2 pF MIM), one
on clk and one on clkb. Each charges while its clock is high and is reset by an NMOS when the clock
falls, and a long-L inverter detects the rising crossing. A NOR latch (q0) is set by cell a and
reset by cell b. The delays of ph0 and ph90 then differ only by mismatch. The RC spread over the res
and cap corners and temperature gives x1.23 at slow_cold and x0.80 at fast_hot. The phases are made
break-before-make through late copies (about 39 kOhm and 0.3 pF, about 8 ns), for a non-overlap of
at least 5 ns at fast_hot. clamp is ph90 and q0b. strobe is NOR(clk, ph0b), a pulse from clk's fall
to ph0's fall. The latch decides within 50 ns of the strobe's rise and resets as the phases switch
and the clamp closes (design notes, entry 19). ph0, ph0b, ph90 and ph90b drive about 0.1 pF each,
clamp and clampb two clamp switches. ph0 also chops the test DAC. The only static current is the
detectors' crowbar, a few uA for about 100 ns a period.

### Bench plate (bench/models/hall_plate.spice)

A linear resistive bridge with the Hall effect added as voltage sources at the terminals, after
"A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field Applications", sections 2 and
3.1. It stands for the magnet and the sensor and is no part of the IP.

| quantity | value |
|---|---|
| S_I | 310 V/AT at 27 C, +800 ppm/K, independent of the current |
| resistance between opposite terminals | 5 kOhm at 27 C, +1.5e-3/K, scaled by rscale |
| offset | 2.5 mV at 100 uA, one arm 100.5 Ohm high (doff), equal in both phases |
| terminal capacitance | 0.2 pF each |
| field | node bmt, 1 V is 1 mT |
| noise | plain resistors, 9.1 nV/rtHz in .noise |

The current Ix = (I_a - I_c)/2 gives V(b) - V(d) = S_I Ix B, and Iy = (I_b - I_d)/2 gives
V(c) - V(a) = S_I Iy B. The offset appears as V(b) - V(d) = V(a) - V(c) = -I dR / 4 in both phases.

### Layout

core is drawn with gdstk by layout/core.py (`make layout`, build/gds/core.gds, 213 x 489 um). From
the top: C_B's two plates, the stage-1 pair in two rows, both tails, the stage-2 pair in two rows,
then the load, common-mode and threshold resistors and the four switches, with C1 and C2 on either
side of the resistors.

- The stage-1 pair is common-centroid, ABBAABB|AABBAAB over its reverse, with a tap column after
  every 7 fingers. The stage-2 pair, 9 fingers a row, is common-centroid in x and about 5 um apart
  in y.
- Resistors are interleaved ABBA between dummies shorted to vss.
- C1 and C2, and the two plates of C_B, are mirrored about the cell's vertical axis.
- The clamp and steering switches are two mirrored pairs sharing p and q.
- Only vss taps the substrate, and each pair has its own n-well on its tail node. The drawing is
  symmetric about one vertical axis, and the ports are labelled on metal2 or metal3.
- Tap columns after every 7 fingers (9 in the stage-2 tail) keep every p-diffusion within 11 um of a
  tap.

`make extract` runs Magic's extraction through signoff (capacitance only), and layout/reduce.py
merges the parallel fingers into one device with nf, as the schematic writes them. Both
configurations simulate that netlist. `signoff run signoff/core.toml` checks the core: zero errors
in the kit's KLayout deck and in Magic's rules, an LVS match against spice/core.spice, and row
core_bop on the extracted netlist.

Magic also counts the metal4-metal3 overlap inside each MIM as wiring capacitance on top of the MIM
device (1.888 pF between o1n and o1p, 0.42 pF across C1 and C2, about 4 % of each). The extracted
amplifier therefore reads about 4 % slow, and its bandwidth budget is judged on the schematic
figures (review case D2). doc/plots/core.png (under Plots) shows the drawing.

The other five blocks are drawn the same way, one script each on the device functions of
layout/devices.py, and checked in signoff/core.toml with zero DRC errors in both decks, an LVS
match and their own rows on the extracted netlist. The table gives each block's size and its
matching, and the rows below it give the figures of run CI-14 (extracted, typical / slow_cold /
fast_hot).

| block | size (um) | matching |
|---|---|---|
| core | 213 x 489 | as above |
| preamp | 63 x 132 | input pair ABBA in two rows (the lower the reverse of the upper), cut by a tail tap in the middle with dummies at each half's ends, on its own n-well on tail; loads in 8 segments a side interleaved LRRLRLLR twice between dummies; output capacitors, trunks and a/b wiring mirrored about the axis |
| latch | 28 x 78 | the StrongARM drawn once and mirrored about its axis with a/b, xa/xb, oa/ob and the set/reset NANDs exchanged; input pair AABBBBAA on the left and its mirror image on the right; the three crossings on the axis end in equal via stacks; the SR latch and its two state holders below, mirrored |
| state | 15 x 54 | none asked; three buffer chains in rows of one width each |
| por | 57 x 102 | comparator pair and reference devices in one row, timer capacitor (21 x 21 um) and release latch capacitors below |
| tdac | 297 x 274 | unit sources (2/20 um with 2/2 cascodes) in a PMOS array of 16 x 10 sites and sinks (2/12 um) in an NMOS array of 12 x 16, each with a ring of dummies; every site is paired with its mirror image through the array's centre and both take the same bit, so each bit of 2 or more units has its centroid at the centre (the two 1-unit bits share the centre pair); the reference units of the same size in the same arrays; logic and switches in rows of their own |

| own row | limit | figure |
|---|---|---|
| preamp_cin_asym (fF, a less b at 100 kHz) | -10 .. 10 | -0.105 / -0.085 / -0.125 |
| preamp_cin (fF) | <= 1000 | 887.8 / 853.2 / 955.1 |
| latch_offset_drawn (mV at a - b, through 231 kOhm and 1 pF a side) | -0.35 .. 0.35 | 0.0104 / 0.0084 / 0.0094 |
| latch_decision (ns, 0.1 mV, preamp, latch and state extracted) | <= 50 | 9.22 / 26.54 / 5.76 |
| latch_decisions_right (wrong or lost decisions) | 0 | 0 / 0 / 0 |
| state_out_edge (ns, into 1 pF) | <= 3 | 0.75 / 1.11 / 0.61 |
| state_delay (ns) | <= 10 | 0.95 / 1.44 / 0.71 |
| por_release_drawn (us after a 1 us ramp) | 2 .. 20 | 9.156 / 9.160 / 9.155 |
| por_timer_drawn (us, ok to ready) | 2.5 .. 10 | 5.21 / 5.52 / 5.28 |
| por_held_drawn, por_low_drawn | 1 | 1 / 1 / 1 |
| tdac_chop (% of the dc injection, code 63) | <= 1 | 0.0002 / 0.0001 / 0.0001 |

The extraction raises the preamplifier's input capacitance from 724 to 888 fF at typical (24 fF
from a's gate to bp's drain, multiplied by the pair's gain), which lowers k and moves core_bop
from 2.001 / 2.288 / 1.925 to 2.050 / 2.334 / 1.984 mT. The latch's wiring is far above its old
estimates (xa 26.5 fF and oa 25.9 fF against 3 and 2 fF), and its decision at slow_cold with
0.1 mV takes 26.5 ns against 15.4 ns on the schematic (row latch_decision), within the 50 ns
budget and half of T_d. 1 fF on xa alone moves the latch's offset by 1.45 mV, so the row allows
about 0.25 fF of imbalance.

Magic writes every finger and every unit as its own device. layout/reduce.py merges the
fingers of core, preamp and latch into one device with nf, and the DAC's units per bit into
one device of m = mult = the unit count, as the schematic writes them. On the DAC bench at
typical the merged netlist reads DNL 0.00027372 and INL 0.00022807 LSB against 0.00027372 and
0.00022808 on Magic's own (sim, 34 against 138 CPU-s).

The whole chain runs the core's full extraction and, for the other five blocks, netlists in
which every coupling capacitor is moved to ground at both ends and each net's capacitance to
each rail is lumped into one capacitor (build/extracted/*_chain.spice, `make extract`); the
DAC keeps its couplings to its four injection nodes. The couplings made every chain bench 40 %
slower (design notes, entries 61 and 62). Each block's own rows above run on its full
extraction. The chain therefore sees every net's capacitance but not the Miller share of the
preamplifier's input capacitance (24 fF from a to bp) or the couplings inside the latch; the
latch's offset and decision time are judged on the full netlist (latch_offset_drawn,
latch_decision). The plots of every drawn block are under Plots.

### Testbenches

The whole-chain decks include bench/fixture.spice, which ramps vdd and IREF from 0 over tramp (1 us)
so that no latch starts from an operating point, runs with the chain's tolerances (reltol 1e-4,
vntol 1e-7, abstol 1e-12), Gear integration and bypass (idle devices keep their last
evaluation), and places the bench plate with its offset arm doff
(100.5 Ohm, +2.5 mV). CLK first rises at tfirst (5 us) and then every 10 us, and falls 5 us later,
which strobes the decision of that period. A row's `at` overrides tramp, tfirst, doff and rplate.
bench/afe_pins.spice puts hall_afe under the deck's own test_en, sign and d5..d0 through 1 kOhm
(trip, steps, idd, powerup and the model's agree). testmode puts the IP top shaft_trip there
instead, with the sequencer's gate netlist in d_cosim (see Flow), test_en and start5..start0
through 1 kOhm, and 1 pF on out, trip5..trip0 and done. Field changes land 250 ns after a CLK
rise, just after the clamp opens, where the evaluation sees half of a step.

| bench | stimulus | run |
|---|---|---|
| trip | -4.5 mT to 25.2 us, ramp +1.45 to +2.75 mT over 25.25-285.25 us, +4.5 mT to 315.2 us, ramp -1.45 to -2.75 mT over 315.25-575.25 us (0.05 mT a period) | 580 us |
| steps | -4.5 mT to 15.2 us (the power-on reset holds out low), then +4.5, 0, -4.5 and 0 mT for two periods each, changes at 15.25, 35.25, 55.25 and 75.25 us. The first evaluation after the step to +4.5 mT cannot see it, because its clamp phase held -4.5 mT | 95 us |
| testmode | +4.5 mT from power-up (out set high by the first decision after the power-on reset), then 0 mT and test_en high from 25.25 us with start code 15: the sequencer's entry wait, release and code ramp. test_en falls at 1005.25 us, -4.5 mT to 1025.2 us, then the magnetic ramp +1.6 to +2.6 mT over 1025.25-1225.25 us with test mode off | 1230 us |
| powerup | a constant field bfield (-4.5 mT, or 0 mT for powerup_zero and powerup_zero_reversed), from the supply ramp on | tramp + 35 us |
| idd | 0 mT, test mode off, mean over 100-200 us (ten periods after ten from power-up) | 200 us |
| ina | bias_cgm and core, source at 0.3 V common mode through 5 kOhm a side (noiseless), 10 uA into ith, 0.4 pF on a and b for the preamplifier. The clamp is closed (clamp phase), then opened for the floating ac run | op, dc, ac, noise |
| core | bias_plate, bias_cgm, clkgen, core and preamp as in the chain, state low. A 2.5 kOhm source pair gives the 2.5 mV offset and 31 uV/mT whose sign follows ph0. The field steps 0.1 mT a period from 1.0 mT after three periods | 250 us |
| dac | bias_plate, spin and the plate at 0 mT, tdac and inject, core with its clamp closed. After one operating point, a transient holds each of the 64 codes for 20 us at ph0 = 1 and 20 us at ph0 = 0, from code 21 round to code 21 again, and reads each hold at its end. Then test_en = 0 at code 63 | op, 2.6 ms, op |
| entry | as dac, code 32 and ph0 high. From the operating point test_en rises at 20 us (tdac_entry); from a 1 us ramp of supply and IREF it rises at 10 us (tdac_powerup) | 420 us, 900 us |
| startup | bias_cgm and core (clamp closed) on a supply ramped over tramp (1 us, 1 ms), beside a twin on a constant supply started at its operating point by .ic | tramp + 100 us |
| resolve | bias_plate, bias_cgm, core, preamp, latch, state and clkgen as in the chain. A 5 kOhm source pair gives the 2.5 mV offset and a Hall voltage that flips sign with CLK. Strobes at 10, 30, 50 us and so on set the state with -+300 uV, and those at 20, 40, 60 us test it at 20-120 uV of either sign | 322 us |
| latch | preamp and latch, inputs 10 pF through 10 kOhm at 0.3 V, strobe every 10 us, V_d -1, +0.1, -0.1, then +-1 mV | 116 us |
| offset | bias_plate, bias_cgm, core with the clamp open, preamp and latch, the plate's 5 kOhm source and offset. The operating point holds a and b at a trial V(a) - V(b) through bench switches that let go at 0.55 ns, and a source strobe with clkgen's edge (1.8 ns from 10 to 90 %) follows. Ten trials bisect +-4 mV | 10 x 60 ns |
| threshold | bias_plate, bias_cgm, core with the clamp closed and preamp, state high and then low | 2 op |
| clamp | bias_plate, bias_cgm, clkgen, core, preamp, latch and por's clamp load, amplifier inputs held. The clamp opens as clkgen makes it | 0.8 us |
| por | bias_cgm with core and por on a supply ramped over tramp (1 us, 1 ms), clamp as clkgen makes it | tramp + 110 us |
| clkgen | clk and clkb at 100 kHz through 1 kOhm with 5 ns edges, rising at 1, 11 and 21 us. Loads are the gates of the spinning matrix, the DAC's steering switches, two clamp switches and the latch | 22 us |
| model | block runs at the corner and sample (model/blocks.spice, model/dac.spice), then the equations (see Model) | op, ac, noise, short transients |
| agree | the model's operate point, then the whole chain from -4.5 mT on a ramp from 0.4 mT below it to 0.4 mT above at 0.02 mT a period (model/agree.spice), stopped once out is high | up to 430 us |
| logic | cocotb bench rtl/tb/test_seq.py around rtl/seq.sv in Icarus, model/switch.py as plant | 20 tests |
| logic_gates | the same bench around the routed gate netlist rtl/seq_gates.v with the kit's functional cell models, but for power_up_enable_high, which sets the RTL's own registers | 19 tests |
| reset | rtl/tb/reset_tb.sv around rtl/seq.sv in Icarus | 24 checks |
| flow | flow/run.py, the stock OpenROAD flow and OpenSTA (see Flow) | |

The offset bench strobes from a source with clkgen's edge because clkgen in the deck took 3.6 s for
ten trials against 1.4 s, and reloading the circuit with .ic and alterparam took 0.35 s a trial at
slow_cold. The benches latch and clkgen have no row, and CI does not run them.

| figure | meaning |
|---|---|
| trip.bop_mt, trip.brp_mt | field at the first out edge inside each ramp (99 and -99 with no edge, or an edge within two periods of the ramp's start) |
| trip.bsum_mt, trip.hyst_mt | abs(B_OP + B_RP) and B_OP - B_RP |
| steps.step_errors | out high at any time in the first level once the supply is half up, a missing, wrong-way or late (more than 20 us) switch after a +-4.5 mT step, a further edge in a level, any edge at 0 mT |
| steps.latency_us | latest first switch after a +-4.5 mT step, 1000 when one never comes |
| testmode.trip_err_mt | test trip, read at (trip_code - 0.5) x 0.1 mT, minus bop_mag_mt. 99 when either is missing, out was not high at entry and at the release, a release failed, done never rose, trip_code differs from ramp_code, trip_code is not above the ramp's first code, or the ramp crossed no multiple of 16 on the way |
| testmode.trip_code, done | code on the sequencer's trip5..trip0 1 us after done rises (-1 without done), and 1 when done rose |
| testmode.ramp_code | code on the DAC's inputs at out's first rise while the sequencer steps (-1 without a rise) |
| testmode.start_high, release_ok | 1 when out was high at test entry and before the first release, and when every release left it low |
| testmode.entry_us | test_en's first rise after the supply first reaches 1.62 V |
| resolve.wrong_decisions | decisions against the sign of V(a) - V(b) 30 ns before CLK's fall, where abs(V(a) - V(b)) is 0.5 mV or more (at least four judged from either state, else no figure) |
| resolve.judged_decisions, kick_mv | decisions judged, and the largest change of V(a) - V(b) within 20 ns of CLK's fall |
| powerup.high_us | time out is high once the supply is half up |
| powerup.valid_high_us | time out is high from 30 us after the supply first reaches 1.62 V |
| latch.t_dec_ns | slower 0.1 mV decision, strobe to q at vdd/2 |
| latch.latch_errors, idd_ua | wrong q 4 us after each strobe and 4.5 us after its fall, and the mean current of preamp and latch |
| offset.offset_mv | mean of the two V(a) - V(b) at the strobe that bracket the decision's change (1000 outside +-4 mV) |
| threshold.asym_mv | (V(a) - V(b) with state high + V(a) - V(b) with state low) / 2 |
| clamp.step_mv | V(a) - V(b) 0.5 us after the clamp falls minus 5 ns before |
| core.bop_mt | field at which V(a) - V(b), 20 ns before each strobe, crosses zero, interpolated between levels |
| entry.settle_us, inject_uv | time after test_en rises until the injection stays within 1 % of its value at the end of the run (1000 when it still moves 0.2 % over the last 20 us), and that value |
| por.release_us, vdd_release_v | rstb's rise through vdd/2 after the end of the ramp (negative: before it, 1000: never), and vdd then |
| por.low_ok, held_ok | 1 when rstb stayed low from vdd = 0.5 V until the bias cell reached half its current, and 1 when it stayed high after its release |
| por.idd_ua | por's mean current over the last 20 us |
| idd.idd_ua | mean supply current of the chain, plate and IREF included |
| ina.gain | slope of V(outp) - V(outn) over +-1 mV at 0 |
| ina.gain_5mv | slope over +4 to +6 mV |
| ina.gain_dev_pct | the larger of abs(g(+2.5 mV) / g(0) - 1) and abs(g(-2.5 mV) / g(0) - 1) in percent, each slope g over +-0.5 mV |
| ina.f3db_khz, f3db_float_khz | -3 dB point against the 1 kHz gain, top plates held and floating |
| ina.noise_nv | input noise at 50 kHz, nV/rtHz, top plates held |
| ina.idd_ua, outcm_v | amplifier and bias_cgm current, output common mode |
| dac.dnl_lsb, inl_lsb, inl_mid_lsb | end-point DNL and INL over all codes, INL over codes 10-30, from half the difference of V(inp) - V(inn) between the chop states |
| dac.lsb_uv, lsb_mt | mean LSB |
| dac.plate_share_pct | part of the injected voltage across the plate at code 20, against code 0 |
| dac.idd_on_ua, idd_off_ua | tdac's own current at code 63 with test_en = 1 and 0, the 10 uA reference apart |
| dac.ileak_off_pa | sum of the currents into the four injection nodes with test_en = 0 |
| startup.settle_us | time after the ramp until the cell's bias current stays within 2 % of the twin's, 0 if already there, 1000 if never or if the twin lies outside 4-16 uA |
| startup.ibias_ua, twin_ua | bias currents at the end |
| clkgen.td_ns, td90_ns | CLK rise to ph0 rise, CLK fall to ph90 rise (second period, vdd/2 crossings) |
| clkgen.nonoverlap_ns | the smaller gap between one phase falling and the other rising |
| clkgen.strobe_delay_ns | CLK fall to strobe rise |
| clkgen.clamp_lead_ns | clamp fall ahead of ph90 fall |
| clkgen.idd_ua | mean supply current over 1-21 us |
| model.bop_mt, brp_mt, bsum_mt, hyst_mt | the model's switch points (see Model) |
| model.noise_mt | switch-point noise estimate (see Noise) |
| agree.bop_model_mt, bop_chain_mt, bop_err_mt | the model's and the chain's operate points, and model minus chain (1000 when out did not rise inside the ramp) |
| logic.failures, logic_gates.failures | failed cocotb tests (a build, run or results file that fails prints no figure) |
| reset.unknown_outputs | x or z bits among the outputs at every check of the reset test |
| flow.slack_slow_ns, slack_fast_ns | worst of setup and hold slack in each Liberty session |
| flow.violations | routing DRC violations, antenna violations and unrouted nets, summed |

## Test mode

In test mode the sequencer seq injects an equivalent Hall voltage through the test DAC and steps it
up until out rises. The code at which it rose is the test trip. The DAC's field per code and the
magnetic operate point both go as a resistor over S_I, and V_th and A cancel between them, so the
test trip stands for the magnetic one (row test_trip).

### Sequence

seq runs on clk. In shaft_trip its asynchronous reset rst_n is tied to test_en. test_en low
therefore clears every register at once, and its rise passes a two-flop synchroniser. out is
launched at the fall of clk and sampled at the next rise.

| state | sign | DAC code | trip_code | done | leaves |
|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | 0 | at the first rise of clk that sees the synchronised test_en high |
| SETTLE (entry wait) | 0 | 0 | 0 | 0 | after 56 periods |
| FREE (release) | 1 | 63 | 0 | 0 | to STEPPING once at least 2 periods have passed and out reads low, at most 16 periods. Else to FINISHED with trip_code 0 |
| STEPPING | 0 | start, one up every 4 periods | 0 | 0 | to FINISHED at out's rising edge, with the code that the deciding strobe saw. After 4 periods at code 63 with no edge, to FINISHED with 63 |
| FINISHED | 0 | trip_code | the result | 1 | when test_en falls |

Timing from the rise of test_en, counted in rising edges of clk:

| event | rising edge of clk after test_en |
|---|---|
| synchronised test_en | 2 |
| entry wait begins (IDLE to SETTLE) | 3 |
| release begins (code 63, sign 1) | 59, which is 58 to 59 periods after test_en |
| stepping begins at the start code S, at the earliest | 61 |
| code S + n begins | 61 + 4n, later by as many periods as the release ran over 2 |
| done after out's rise | the second rising edge after the deciding strobe |
| done with no edge | 61 + 4 (64 - S) at the earliest, 75 + 4 (64 - S) at the latest |
| done after a failed release | 75 |

The release thus comes at least 580 us after test_en rises. That covers the DAC's settling from
power-up, 0.41 / 0.49 / 0.33 ms at typical, slow_cold and fast_hot (design notes, entry 50), so
test mode may be entered as soon as the supply is up, and with room the settling from a running
state, which row tdac_entry limits to 120 us. A run from start code S that trips at code N ends
about 63 + 4 (N - S) periods after test_en. After done the DAC keeps the trip code with sign 0, and out stays high.

The comparator's first decision after a code change takes its clamp phase at the old code. It sees
the mean of the old and new fields, and the following decisions see the new field alone. A decision
can therefore raise out on any of the four decisions of a code, the first of which sees
code - 0.5 LSB. seq keeps the code that each decision saw in a register (decided) and latches that
code, not the one on the DAC when the edge is seen a period later (design notes, entry 44).

### Trip code

| trip_code | meaning |
|---|---|
| N, with start < N < 63 | out rose at code N and not at N - 1. The operate point lies between code N - 1 and code N, and reads B_OP = (N - 0.5) x 0.1 mT within 0.5 LSB |
| equal to start | out rose at the start code. The operate point lies at or below it, and the test is repeated from a lower start |
| 63 | out rose at code 63, or no edge came by the end of code 63 (B_OP above 6.3 mT, or out stuck low) |
| 0, with done | a failed release: out did not read low within 16 periods of code 63 with sign 1 (out stuck high, or B_RP below -6.3 mT). Code 0 is never a trip for B_OP of 1.2 mT or more |

The LSB of 0.1 mT is the design value. The DAC's own LSB (figure dac.lsb_mt) and R_inj / S_I differ
from it, and row test_trip holds the whole difference between the test trip read this way and the
magnetic operate point.

### What the test trip measures

The injected voltage per code is I_LSB R_inj, and the comparator trips where k A times the
injected voltage reaches V_th. The test trip in codes is therefore V_th / (k A I_LSB R_inj), the
electronics' threshold expressed through R_inj, and it is quoted in mT through the design value of
0.1 mT a code, which holds for a plate of 310 V/AT at 100 uA. The magnetic operate point is
V_th / (k A S_I I_p). The two agree only as far as I_LSB R_inj stands for S_I I_p, so the test
cannot see the sensitivity of the real plate. The bench plate fixes S_I at 310 V/AT (with its
800 ppm/K), and row test_trip holds the agreement for that plate alone. A plate whose S_I is x %
high moves the magnetic B_OP x % down while the test trip stays where it is.

A tester therefore uses the test trip for the electronics: gain, demodulator, threshold and
comparator, with no magnet. It relates the test trip to the magnetic operate point once, on a
sample of parts measured with a calibrated field, and sets its test limits from that relation and
from the plate's own sensitivity spread, which the test cannot measure.

### Conditions

- test_en must be low during power-up. With test_en high from power-up the asynchronous reset never
  comes, and the sequencer starts from whatever state its flops take. An unused state encoding
  returns to IDLE.
- test_en may rise as soon as the supply is up. The DAC's unit gate lines start at the rails and
  take up to 0.49 ms to settle from power-up, which the entry wait covers. Bench testmode enters
  25.25 us after the supply ramp, at the first moment out is set, and own row test_entry keeps it
  there.
- start5..start0 are set before test_en rises and held until done. The SDC treats them as static.
- The field at the plate adds to the injected one. The test is made with no magnet near the part.

### Use on a tester

1. Power the part with test_en low. test_en may rise once the supply is up.
2. Set the start code a few codes below the lowest expected trip. B_OP of 1.2 mT is code 12.
3. Raise test_en and wait for done, at most 75 + 4 (64 - start) periods.
4. Read trip5..trip0. A code above the start and below 63 gives B_OP = (code - 0.5) x 0.1 mT. A code
   equal to the start is repeated from a lower start. 63 and 0 mark a part whose trip lies out of
   range or whose output is stuck.
5. Lower test_en. The sequencer resets and the DAC steers its currents to the plate nodes. out,
   high after a trip, stays high at zero field until the field reaches B_RP.

### Logic verification

Row logic_bench runs the self-checking cocotb bench rtl/tb/test_seq.py around rtl/seq.sv in Icarus,
with model/switch.py as the plant. At every fall of clk the plant decides from the code and sign
that seq drives, as the comparator would, with the mean of old and new field on the first decision
after a change. Every run is checked for the reset values through the entry wait, the release at the
fifty-ninth rising edge and its expected length, stepping only after out reads low, four periods a
code up by one with sign 0, trip_code 0 before done, done two periods after out rose, trip_code and
the DAC equal to the expected trip at done, and every output held after done.

| case | what it does |
|---|---|
| trip_from_low_start | B_OP 1.97 mT from code 10, trip at 20 |
| trip_on_chopped_decision | B_OP 2.03 mT from code 5, the mean of 2.0 and 2.1 mT trips at 21 |
| start_above_trip | start 30 above a trip at 20, out rises at the start code |
| missing_edge | B_OP 7.0 mT from code 50, done with 63 after code 63's four periods |
| missing_edge_from_top | start 63 with no edge |
| trip_at_top_code | B_OP 6.27 mT, out rises at code 63 |
| reentry_with_out_high | a second run after a first that left out high |
| reentry_slow_release | out high at entry and B_RP -3.97 mT, the first release decision keeps it high |
| reentry_above_trip | out high at entry and a start above the trip |
| enable_dropped_mid_run | test_en falls while stepping, reset values at once, then a new run |
| enable_dropped_without_reset | rst_n held high, a fall of test_en alone ends the run through the synchroniser |
| enable_glitch_low | a 2 us low glitch while stepping restarts from the entry wait |
| enable_glitch_high | a 3 us high glitch over a rising edge while idle gives no release and no output |
| trip_on_third_decision | 0.15 mT more on the third decision of code 19, trip at 19 |
| trip_on_fourth_decision | the same on the fourth decision, seen after the step to 20, trip_code and DAC 19 |
| noisy_runs | 100 runs from code 12, B_OP 2.0 mT, 0.2 mT rms on every decision (seed 1), rises on the third and fourth decision included |
| drop_sweep_without_reset | rst_n held high, test_en high over 1 to 80 rising edges, from the entry wait to past done |
| enable_glitch_high_without_reset | rst_n held high, a 3 us high glitch while idle |
| out_stuck_high | done with trip_code 0 after 16 periods of release, then a clean run |
| power_up_enable_high | test_en high from power-up in every state encoding but FINISHED, and with every flop unknown |

Row logic_reset runs rtl/tb/reset_tb.sv in Icarus and counts the x or z bits among sign, dac,
trip_code and done at every check: under reset with no clock, under reset with the clock running,
and for 20 periods after rst_n is released with test_en still low, with start and out undriven on
odd periods and random on even ones. The planted fault tests/faults/logic_step_three.patch steps
every three periods, and row logic_bench must catch it.

### Flow

`make flow` runs flow/run.py, which takes rtl/seq.sv through the kit's stock OpenROAD flow (platform
sky130hd, flow/config.mk) and then times the routed database in OpenSTA, one Liberty file a session:

| item | setting |
|---|---|
| synthesis front end | slang |
| core utilisation, placement density | 35 %, 0.6 |
| corners, both repaired | slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| hold slack margin | 0.1 ns |
| derate in STA | cell and net delays x1.05 late and x0.95 early, propagated clock, routed parasitics where written |
| clk | 10 us period |
| out | input delay up to 1 us after the fall of clk (strobe, decision at slow and cold, state buffer), driven by inv_8 |
| other inputs | driven by buf_2 |
| sign, dac[5:0] | output delay up to 1 us before the fall of clk, where the latch decides, 15 fF load |
| trip_code[5:0], done | output delay up to 2 us, 20 fF load |
| test_en, rst_n | false path: asynchronous, through the synchroniser. Their release needs no recovery or removal check, because the registers reload their reset values until the synchronised test_en rises two periods later |
| start[5:0] | false path: static while used |

The figures are rows slack_slow and slack_fast (the worst of setup and hold slack in each session)
and route_violations (the detailed router's DRC violations, checked against its log's count, plus
antenna violations and unrouted signal nets). `make gates` then writes two views of the routed
netlist, with taps, fill and decaps left out. spice/seq_gates.spice holds the kit's standard cells
as transistors with the supplies connected, the view for the IP's LVS, which no CI bench simulates
(146 cells made the chain eleven times slower, design notes entry 45). rtl/seq_gates.v holds the
same netlist as Verilog. From the port list of spice/seq_gates.spice, flow/cosim.py writes
rtl/seq_cosim.v, a top with one input and one output vector, and spice/seq_cosim.spice, subcircuit
seq with the same ports. The latter runs the gate netlist with the kit's functional cell models in
Icarus under ngspice's d_cosim, reads its inputs at half the supply and drives its outputs rail to
rail through 1 kOhm. spice/shaft_trip.spice joins either view to hall_afe, and bench testmode uses
the second. `make cosim` compiles it to build/cosim/seq.vvp before signoff, as the core is
extracted. After a change to rtl/seq.sv, `make flow gates` is run again and its outputs are
committed.

## Model

model/equations.py computes the switch points, the test trip and the switch-point noise at the
comparator from block figures of one corner and sample. In plain notation:

    S       = S_I,27 (1 + 800e-6 (T - 27 C)) I_p       Hall voltage per unit field
    e_c     = exp(-2 pi f_c t_ph),  e_o = exp(-2 pi f_o t_ph)
    sigma   = (1 - e_c)(1 - e_o) / (1 - e_c e_o)       share of a step passed in steady chopping
    s       = 2 k A sigma S                            slope of V_AB against B
    V_os    = V_step - V_os,cmp                        clamp step less the comparator's offset
    V_AB    = V_th(state) + V_os + s B                 decides high when positive
    B_OP    = -(V_th,low + V_os) / s
    B_RP    = -(V_th,high + V_os) / s
    b_sum   = |B_OP + B_RP|,  hysteresis = B_OP - B_RP
    B_LSB   = V_LSB / S
    N       = first code with N B_LSB >= B_OP,  test trip = (N - 0.5) x 0.1 mT
    sigma_B = k A e_n sqrt(B_n,c + B_n,o) / s

S_I,27 is 310 V/AT, and t_ph is 4.8 us for both phases. The evaluate phase runs from ph0's rise, T_d
(120-190 ns) after clk's, to the strobe, and the clamp phase is a little longer. sigma follows from
solving the two phases' settling recursion for the difference between evaluate and clamp. V_th,low
is negative, so B_OP is positive. The trip code uses model/switch.py, the switch's behaviour at the
comparator: from low, out rises where the field reaches B_OP, and from high it stays high while the
field is above B_RP.

The parameters come from two decks that bench model (model/bench.py) runs at signoff's corner and
sample. model/blocks.spice holds bias_plate, the spinning matrix held in phase 0, the bench plate,
inject, bias_cgm, core, preamp and latch, with clamp, strobe and state from bench sources (the clamp
falls in 0.1 ns, as clkgen drives it). Every analysis runs on that one circuit, so its parameters
belong to the same mismatch sample. The LSB comes from a second small deck, model/dac.spice, with a
mismatch draw of its own, because tdac in the main circuit doubled each transient's cost; it feeds
the test trip only.

| parameter | meaning | deck and analysis |
|---|---|---|
| I_p | plate current | blocks, op, clamp closed |
| V_th,high, V_th,low | V(a) - V(b) with state high and low | blocks, op, clamp closed |
| A | gain, \|V(outp) - V(outn)\| / \|V(inp) - V(inn)\| at the sweep's first point (100 Hz) | blocks, ac, clamp closed |
| f_c, B_n,c | -3 dB point and noise bandwidth (integral of \|H/H(0)\|^2) in the clamp phase | blocks, ac, clamp closed |
| e_n | input-referred noise density at 50 kHz, with the plate, spinning matrix and R_inj in place | blocks, noise over the same sweep |
| V_step | step of V(a) - V(b) as the clamp opens, state low, 500 ns after the edge against 5 ns before | blocks, transient |
| f_o, B_n,o | -3 dB point and noise bandwidth with a and b floating | blocks, ac, clamp open |
| k | \|V(a) - V(b)\| / \|V(outp) - V(outn)\| at 10 kHz, clamp open | blocks, ac, clamp open |
| V_os,cmp | offset of preamp and latch at V(a) - V(b): five trials within 1 mV of the preamplifier's own offset, else eight within 4 mV | blocks, transient bisection |
| V_LSB | injected voltage per code: half the difference of V(inp) - V(inn) between the chop states at code 63, over 63 | model/dac.spice, two op |
| T | temperature | signoff's corner |

Nominal parameters and results at the three corners (bench model, nominal sample, run CI-9):

| parameter | unit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| A |  | 60.55 | 58.05 | 58.66 |
| f_c | kHz | 235.1 | 192.4 | 290.3 |
| f_o | kHz | 264.8 | 217.8 | 325.2 |
| k |  | 0.878 | 0.892 | 0.858 |
| S_I I_p | uV/mT | 31.26 | 29.64 | 33.93 |
| slope s | mV/mT | 3.321 | 3.056 | 3.415 |
| V_th,high | mV | 6.590 | 7.250 | 6.023 |
| V_th,low | mV | -6.590 | -7.250 | -6.023 |
| V_os,cmp (nominal) | mV | 0.031 | 0.031 | 0.031 |
| V_step | uV | -2.75 | -1.09 | -4.19 |
| e_n at 50 kHz | nV/rtHz | 14.70 | 13.42 | 16.77 |
| V_LSB | uV | 3.131 | 3.382 | 3.028 |
| B_OP | mT | 1.994 | 2.383 | 1.774 |
| B_RP | mT | -1.974 | -2.362 | -1.753 |
| noise (estimate) | mT rms | 0.197 | 0.172 | 0.229 |
| trip code |  | 20 | 21 | 20 |

Bench model prints the switch points and every parameter (bop_mt, brp_mt, bsum_mt, hyst_mt,
noise_mt, gain, gain_open, f3db_closed_khz, f3db_open_khz, bn_closed_khz, bn_open_khz, settled, k,
sensitivity_uv_per_mt, ip_ua, slope_mv_per_mt, vth_high_mv, vth_low_mv, offset_mv, preamp_gain,
clamp_step_uv, vos_mv, en_nv, lsb_uv, lsb_mt, trip_code, test_trip_mt). Row model_bsum_mismatch runs
it over 40 mismatch samples at every corner.

Bench agree (model/agree.py) runs the model first and then the whole chain at the same corner, with
the field at -4.5 mT to 25.15 us and then a ramp from 0.4 mT below the model's operate point to
0.4 mT above it over 400 us (0.02 mT a period). The chain's operate point is the field at out's
first rising edge inside the ramp, by bench trip's rules, and bop_err_mt is the model's less the
chain's (row model_agree).

The ramp resolves the chain's operate point to about 0.01 mT. The 0.15 mT window of model_agree
cannot see a slope error of 5 to 7 % at the corners (a model that drops the plate's 800 ppm/K
drift still reads -0.130 mT at slow_cold), so the model's readings and equations are held by
known-answer tests at 100 C in tests/test_model.py.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The switch-point
noise is therefore an estimate, which bench model prints with that caveat (row noise, stretch). It
is made in four steps:

1. .noise of the clamp-phase circuit of model/blocks.spice gives the output density across
   outp-outn. Over the ac gain it gives the input-referred density e_n at 50 kHz, with every noisy
   part in place: the bench plate's resistors, the spinning matrix's sense gates, the R_inj pair and
   the amplifier (their densities are under Bench plate, Test DAC and Amplifier).
2. The noise bandwidth of each phase, B_n,c with the clamp closed and B_n,o with a and b floating,
   is the integral of |H(f)/H(0)|^2 over the ac sweep, which must reach 1e-3 of the flat value.
3. V_AB at the strobe is the difference of two samples, the clamp phase's stored on C1 and C2 and
   the evaluate phase's. They are taken as uncorrelated, which gives k A e_n sqrt(B_n,c + B_n,o) at
   V_AB.
4. Over the slope s = 2 k A sigma S_I I_p this is referred to the field as
   sigma_B = e_n sqrt(B_n,c + B_n,o) / (2 sigma S_I I_p).

The estimate takes the density at one frequency as white over the bandwidth. It leaves out the noise
that the clamp samples on a and b and the comparator's own noise, which a hand estimate puts at
about 29 uV (kT/C on the two 10 pF capacitors) and 25 uV (preamplifier referred to a and b)
against about 650 uV from the amplifier at V_AB, so both are negligible.

At typical e_n is 14.70 nV/rtHz and B_n,c + B_n,o is 698.8 kHz, which gives 12.3 uV at the input
and 0.197 mT rms at the switch point. slow_cold gives 0.172 mT and fast_hot 0.229 mT, inside the
stretch row's 0.25 mT (bench model, nominal sample, run CI-9).

## Loops and state

The chain has one analog loop, the constant-gm cell's, with its start-up circuit, and no feedback
amplifier. Both amplifier stages are open-loop pairs with resistive loads. Start-up is shown by
bench startup in rows startup and startup_twin: after supply ramps of 1 us and 1 ms, at every
corner, the cell's current must come within 2 % of a twin held on by .ic within 20 us, and the twin
must carry 4-16 uA. The planted fault tests/faults/no_startup.patch removes the start-up devices and
row startup must catch it. There is no stability row, because no feedback amplifier exists.

The power-on reset and the SR latch are the other parts that hold state. Bench por shows the reset
held low until the bias cell runs, released once at a supply the latch can hold and held after (rows
por_*). Bench powerup shows the whole chain at -4.5 mT keeping out low through power-up at two clock
phases and either plate offset, and after a slow ramp (rows powerup_phase and powerup_slow).

## What is not met

The amplifier misses block budgets that no locked row holds. Each stands in signoff/pending.

- ina_linearity: the gain at +5 mV of input is 3.9 % low at typical, 6.4 % at slow_cold and 3.7 % at
  fast_hot (run CI-4, bench ina, gain_5mv against gain), and 2.8 / 3.7 / 6.9 % at the crossings
  slow_hot / fast_hot_1v62 / fast_cold (make crossings), against 2 %. The specification's case, the
  2.5 mV plate offset, is own row ina_linear.
- ina_gain: the gain leaves 60 +-5 % at the crossings, 56.4 at slow_hot because stage 2's tail keeps
  0.25 V at 1.62 V, and 64.3 at fast_cold because c = gm R_B rises cold (make crossings). The locked
  corners are under Amplifier.
- ina_bandwidth: the -3 dB point leaves 230-300 kHz. R_L1 C_B spreads about +-26 % over the res and
  cap corners against a +-13 % window. The figures are under Amplifier, and the crossings give 307.0
  / 183.6 / 198.6 kHz with the clamp closed (slow_hot / fast_hot_1v62 / fast_cold).
- ina_noise: the input noise exceeds 7 nV/rtHz at 50 kHz, 7.60 at fast_hot, 7.66 at slow_hot and
  8.45 at fast_hot_1v62 (crossings).
- ina_current: the amplifier with bias_cgm draws 260 uA at fast_hot and 257 uA at slow_hot against
  190 uA, because the constant-gm current rises hot with res low. The whole chain draws 409.3 uA at
  fast_hot (sim of bench idd at fast_hot on the work tree after commit 66660b1), against the
  specification's 410 uA, which it states at typical only.

These misses cost no binding row. The slowest corner (201 kHz in the clamp phase at slow_cold)
settles to exp(-2 pi 201 kHz x 4.8 us) = 0.23 % of a step in one evaluation phase, about 0.006 mT of
B_OP, and the chain's b_op at slow_cold (2.424 mT, run CI-4) already contains it, 0.376 mT inside
its limit. The wider bandwidth (344 kHz floating) and the 7.60 nV/rtHz at fast_hot raise the noise
at the switch point by about 1.24 over typical (1.11 for the root of the bandwidth against
278.8 kHz, 1.12 for the density against 6.80), which row noise shows.

The test DAC and the demodulator have two more open items:

- tdac_standby: the DAC draws about 3.1 uA of its own plus the 10 uA reference with test_en low,
  where the budget was none. It keeps its bias lines up so that enable settles in time, and
  supply_current holds.
- k_budget: k lies below its budget of 0.96 (see Demodulator). R1 and R2 are shortened to keep B_OP
  at 2.0 mT, and the model takes k as measured with the preamplifier in place.

One own row is open, powerup_zero_reversed. With the plate offset reversed and the supply and IREF
ramped together over 100 us, out is set high at 0 mT and held: high for 45.0 us at typical and
55.0 us at fast_hot (run CI-14, six blocks extracted; 35.0 us at slow_cold in run CI-12, 0 in
CI-14). The plate current follows IREF, which is
still rising when the power-on reset releases at about 1.44 V, so the amplified offset grows by
about 10 mV between the clamp's sample and the decision and reads as a field. At -4.5 mT the next
decision clears it (row powerup_slow), and with a 1 us ramp or the offset the other way the chain
starts low. Until the power-on reset also waits for IREF, an application holds IREF at its value
before the supply passes about 1.4 V, or applies a field below B_RP once after power-up.

The sequencer runs in the chain as its gate netlist in Icarus, not as transistors: with the 146
routed kit cells as transistors beside hall_afe, the first 40 us of testmode took 224 CPU-s against
20 s for hall_afe alone, and testmode at typical did not finish within signoff's 30-minute limit
(design notes, entry 45). The cells' transistor view, spice/seq_gates.spice, is kept for the IP's
LVS.

## Plots

`make plots` draws the first four from a finished signoff run of signoff/shaft_trip.toml, and
`make layout-plots` draws each drawn block. Each plot's footnote names its bench, its source and its run.

![Hysteresis at typical](plots/hysteresis.png)

The output against the field over the up and down ramps at typical, bench trip, run CI-14.

![Operate and release points](plots/trip_points.png)

B_OP and B_RP at the three corners and over temperature at typical, with the limits and the stretch
band, bench trip, run CI-14.

![Test DAC linearity](plots/dac_linearity.png)

DNL and INL of the test DAC at typical against the end-point line, with the envelope of the mismatch
samples, bench dac, run CI-14.

![Test-mode trip against magnetic trip](plots/test_trip.png)

The test-mode trip against the magnetic operate point at the three corners, with the test_trip limit
about identity, bench testmode with the sequencer's gate netlist, run CI-14.

![The drawn core](plots/core.png)

The drawn core (213 x 489 um), `make layout-plots`, from build/gds/core.gds as layout/core.py draws it.

![The drawn preamplifier](plots/preamp.png)

The preamplifier (63 x 132 um): tail and output capacitors at the top, the pair's two rows, the
interleaved loads. `make layout-plots`, from layout/preamp.py.

![The drawn latch](plots/latch.png)

The StrongARM and SR latch (28 x 78 um), mirrored about x = 0. `make layout-plots`, from
layout/latch.py.

![The drawn state buffers](plots/state.png)

The state buffers (15 x 54 um). `make layout-plots`, from layout/state.py.

![The drawn power-on reset](plots/por.png)

The power-on reset (57 x 102 um) with its timer and release capacitors below. `make
layout-plots`, from layout/por.py.

![The drawn test DAC](plots/tdac.png)

The test DAC (297 x 274 um): the PMOS unit array above, logic and reference mirrors in the
middle, the NMOS unit array below. `make layout-plots`, from layout/tdac.py.
