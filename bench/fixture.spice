* shaft-trip whole-chain fixture: supply, IREF, clocks and plate
.include ../spice/hall_afe.spice
.include models/hall_plate.spice

* gear: the trapezoidal rule with 100 ns steps across the phase edges flipped a regenerated
* StrongARM in ngspice with no physical cause (doc/design-notes.md, entry 18)
* bypass: idle devices keep their last evaluation, about a quarter less CPU with the same
* figures (entry 49)
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear bypass=1
* a row's `at` overrides these: signoff's .param lines come after the deck's
.param rplate = 1
.param doff = 100.5
.param tper = 10u
.param tfirst = 5u
.param tramp = 1u

* power-up: vdd and IREF rise from 0, so no latch starts from the operating point
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iiref iref 0 pwl(0 0 {tramp} 10u)
rirefs iref 0 100meg

* CLK rises at 5 us + k x 10 us and falls (the strobe of period k) at 10 us + k x 10 us; CLKB is
* held to the ramping supply
vclk clk_s 0 pulse(0 {vdd} {tfirst} 5n 5n {tper/2-5n} {tper})
vclkb clkb_0 0 pulse({vdd} 0 {tfirst} 5n 5n {tper/2-5n} {tper})
bclkb clkb_s 0 v = min(v(clkb_0), v(vdd))
rclk clk_s clk 1k
rclkb clkb_s clkb 1k

xplate a b c d bmt hall_plate rscale={rplate} doff={doff}
