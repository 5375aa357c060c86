* testmode: test-mode trip against the magnetic trip (row test_trip)
* 1. +4.5 mT with test mode off: out starts high (the case of a previous test run).
* 2. 0 mT, test_en = 1, sign = 1, code 63 for two periods: the DAC releases out.
* 3. test mode off, magnetic ramp +1.1 -> +2.9 mT at 0.025 mT a period: B_OP.
* 4. release again as in 2; then at 0 mT, sign = 0, the code ramps from 10, one step every
*    four periods (the bench stands in for the sequencer, which is not built yet).
* bench/post/chain.py testmode reads the trip at code - 0.5 LSB (0.1 mT-equivalent per LSB)
* and prints trip_err_mt = test trip - magnetic trip (transistors), with bop_mag_mt,
* trip_code, and start_high / release_ok (1 = the release in 2 and 4 worked).
* Every change lands 250 ns after CLK rises, just after the clamp opens.
.include fixture.spice
vbmt bmt 0 pwl(0 4.5 25.15u 4.5 25.25u 0 45.15u 0 45.25u 1.1 765.25u 2.9 765.35u 0)
vten ten_s 0 pwl(0 0 25.25u 0 25.255u {vdd} 45.25u {vdd} 45.255u 0 765.25u 0 765.255u {vdd})
vsign sign_s 0 pwl(0 0 25.25u 0 25.255u {vdd} 45.25u {vdd} 45.255u 0 765.25u 0 765.255u {vdd} 785.25u {vdd} 785.255u 0)
* code staircase (bench stand-in for the sequencer): 63 during the releases, then 10, 11, ...
bcode code 0 v = time < 25.25u ? 0 : time < 45.25u ? 63 : time < 765.25u ? 0 : time < 785.25u ? 63 : min(10 + floor((time - 785.25u)/40u), 63)
bd5 d5_r 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bd4 d4_r 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bd3 d3_r 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bd2 d2_r 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bd1 d1_r 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bd0 d0_r 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
* tester drivers: 1 kOhm and 2 pF give ~2 ns edges ahead of the fixture's 1 kOhm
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
tran 20n 1625u 0 100n
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(bmt) v(out) v(vdd) v(test_en) v(sign) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
