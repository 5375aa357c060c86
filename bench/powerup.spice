powerup: the whole chain powering up at a constant field (rows powerup_phase, powerup_slow, powerup_zero)
.include fixture.spice
.include afe_pins.spice

* field, 1 V is 1 mT
.param bfield = -4.5
vbmt bmt 0 {bfield}

* test mode off
vten ten_s 0 0
vsign sign_s 0 0
vd5 d5_s 0 0
vd4 d4_s 0 0
vd3 d3_s 0 0
vd2 d2_s 0 0
vd1 d1_s 0 0
vd0 d0_s 0 0

.save bmt out vdd
.tran 20n {tramp+35u} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(bmt) v(out) v(vdd)
.endc
.end
