* testmode: test-mode trip with the sequencer against the magnetic trip (rows test_trip, test_entry)
.include fixture.spice
.include ../spice/shaft_trip.spice
.include ../spice/seq_cosim.spice

* the sequencer's gate netlist in Icarus, compiled by `make cosim`
.model seq_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq.vvp"]

* field and test_en
* +4.5 mT from power-up sets out high by the first decision after the power-on reset, and test
* mode is entered at 0 mT right after it, the earliest entry with out set. Once the sequencer is
* done, test mode ends and -4.5 mT sets out low for the magnetic ramp. Every change lands 250 ns
* after CLK rises, just after the clamp opens.
vbmt bmt 0 pwl(0 4.5 25.15u 4.5 25.25u 0 1005.15u 0 1005.25u -4.5 1025.15u -4.5 1025.25u 1.6 1225.25u 2.6)
vten ten_s 0 pwl(0 0 25.25u 0 25.255u {vdd} 1005.25u {vdd} 1005.255u 0)

* start code 15, so the ramp crosses the carry into 16
vst5 st5_s 0 0
vst4 st4_s 0 0
vst3 st3_s 0 {vdd}
vst2 st2_s 0 {vdd}
vst1 st1_s 0 {vdd}
vst0 st0_s 0 {vdd}

* tester inputs through 1 kOhm
rten ten_s test_en 1k
rst5 st5_s start5 1k
rst4 st4_s start4 1k
rst3 st3_s start3 1k
rst2 st2_s start2 1k
rst1 st1_s start1 1k
rst0 st0_s start0 1k

xdut vdd 0 clk clkb iref a b c d test_en start5 start4 start3 start2 start1 start0 out
+ trip5 trip4 trip3 trip2 trip1 trip0 done shaft_trip
cout out 0 1p
ctrip5 trip5 0 1p
ctrip4 trip4 0 1p
ctrip3 trip3 0 1p
ctrip2 trip2 0 1p
ctrip1 trip1 0 1p
ctrip0 trip0 0 1p
cdone done 0 1p

.control
* ngspice forces trtol to 1 in a deck with an XSPICE instance, which doubled the time points;
* xtrtol gives back the default of 7 that every other chain bench runs with
set xtrtol=7
save bmt out vdd test_en done trip5 trip4 trip3 trip2 trip1 trip0 xdut.sign xdut.d5 xdut.d4 xdut.d3 xdut.d2 xdut.d1 xdut.d0
tran 20n 1230u 0 100n
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(bmt) v(out) v(vdd) v(test_en) v(done) v(trip5) v(trip4) v(trip3) v(trip2) v(trip1) v(trip0) v(xdut.sign) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
.endc
.end
