* shaft-trip bench fixture, included by every whole-chain deck (trip, steps, testmode, idd).
* Supply from {vdd}; IREF 10 uA sunk from pin iref with 100 MOhm source impedance; the
* 100 kHz complementary clock with 5 ns edges through 1 kOhm; the bench Hall plate at
* rscale = {rplate}; digital inputs through 1 kOhm from sources the deck names *_s;
* out loaded by 1 pF (the motor driver's input and its route).
* Solver: tolerances well below the 0.1 mT (0.36 mV) that the comparator must resolve, and
* Gear integration: with the trapezoidal rule and 100 ns steps, steps across the phase edges
* flipped the regenerated StrongARM in ngspice (out set 148 ns after the strobe at slow_cold,
* no physical cause); Gear, or a 5 ns step limit, removes it (docs/design-notes.md).
* Clock: CLK rises at 5 us + k x 10 us (phase 0, evaluate, starts T_d later) and falls at
* 10 us + k x 10 us (the strobe: the decision of period k).
.include ../spice/hall_afe.spice
.include models/hall_plate.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.param rplate = 1
.param tper = 10u
vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg
vclk clk_s 0 pulse(0 {vdd} {tper/2} 5n 5n {tper/2-5n} {tper})
vclkb clkb_s 0 pulse({vdd} 0 {tper/2} 5n 5n {tper/2-5n} {tper})
rclk clk_s clk 1k
rclkb clkb_s clkb 1k
xplate a b c d bmt hall_plate rscale={rplate}
rten ten_s test_en 1k
rsign sign_s sign 1k
rd5 d5_s d5 1k
rd4 d4_s d4 1k
rd3 d3_s d3 1k
rd2 d2_s d2 1k
rd1 d1_s d1 1k
rd0 d0_s d0 1k
xdut vdd 0 clk clkb iref a b c d test_en sign d5 d4 d3 d2 d1 d0 out hall_afe
cout out 0 1p
