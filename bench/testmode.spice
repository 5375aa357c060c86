* testmode: test-mode trip against the magnetic trip (row test_trip)
.include fixture.spice

* field, test_en and sign
* out is set low by -4.5 mT, the magnetic ramp operates it, and test mode then starts with out
* high: a release (sign = 1, code 63, two periods), then the code ramp at 0 mT. The DAC's bias
* lines need ~0.4 ms from power-up, which the magnetic ramp covers. Every change lands 250 ns
* after CLK rises, just after the clamp opens.
vbmt bmt 0 pwl(0 -4.5 35.15u -4.5 35.25u 1.45 555.25u 2.75 555.35u 0)
vten ten_s 0 pwl(0 0 555.25u 0 555.255u {vdd})
vsign sign_s 0 pwl(0 0 555.25u 0 555.255u {vdd} 575.25u {vdd} 575.255u 0)

* code staircase, a stand-in for the sequencer
bcode code 0 v = time < 555.25u ? 0 : time < 575.25u ? 63 : min(14 + floor((time - 575.25u)/40u), 63)
bd5 d5_r 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bd4 d4_r 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bd3 d3_r 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bd2 d2_r 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bd1 d1_r 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bd0 d0_r 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))

* tester drivers
* 1 kOhm and 2 pF give ~2 ns edges ahead of the fixture's 1 kOhm
rd5r d5_r d5_s 1k
rd4r d4_r d4_s 1k
rd3r d3_r d3_s 1k
rd2r d2_r d2_s 1k
rd1r d1_r d1_s 1k
rd0r d0_r d0_s 1k
cd5 d5_s 0 2p
cd4 d4_s 0 2p
cd3 d3_s 0 2p
cd2 d2_s 0 2p
cd1 d1_s 0 2p
cd0 d0_s 0 2p

.control
save bmt out vdd test_en sign d5 d4 d3 d2 d1 d0
tran 20n 1175u 0 100n
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(bmt) v(out) v(vdd) v(test_en) v(sign) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
