* trip: operate and release points of the whole chain (rows b_op, b_rp, b_sum, bop_temperature)
.include fixture.spice
.include afe_pins.spice

* field, 1 V is 1 mT
vbmt bmt 0 pwl(0 -4.5 25.15u -4.5 25.25u 1.45 285.25u 2.75 285.35u 4.5 315.15u 4.5 315.25u -1.45 575.25u -2.75)

* test mode off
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
tran 20n 580u 0 100n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(bmt) v(out) v(vdd)
.endc
.end
