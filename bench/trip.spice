* trip: operate and release points of the whole chain (rows b_op, b_rp, b_sum, bop_temperature)
* Set the state low with -4.5 mT, ramp +1.1 -> +2.9 mT at 0.025 mT a period (72 periods);
* set it high with +4.5 mT, ramp -1.1 -> -2.9 mT the same way. bench/post/chain.py trip reads
* the waveform and prints bop_mt, brp_mt, bsum_mt, hyst_mt (transistors); a ramp with no
* transition prints a value outside the row, never a stale measure.
.include fixture.spice
vbmt bmt 0 pwl(0 -4.5 35.15u -4.5 35.25u 1.1 755.25u 2.9 755.35u 4.5 785.15u 4.5 785.25u -1.1 1505.25u -2.9)
vten ten_s 0 0
vsign sign_s 0 0
vd5 d5_s 0 0
vd4 d4_s 0 0
vd3 d3_s 0 0
vd2 d2_s 0 0
vd1 d1_s 0 0
vd0 d0_s 0 0
.control
save bmt out vdd
tran 20n 1510u 0 100n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(bmt) v(out) v(vdd)
.endc
.end
