* agree: the whole chain's operate point on a narrow ramp around the model's (bmodel, in mT)
* Included by model/agree.py after the corner's header and cells and .param bmodel.
.include ../bench/fixture.spice
.include ../bench/afe_pins.spice

* state set low by -4.5 mT as in bench trip, then bmodel -0.4 to +0.4 mT at 0.02 mT a period
vbmt bmt 0 pwl(0 -4.5 25.15u -4.5 25.25u {bmodel - 0.4} 425.25u {bmodel + 0.4})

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
* The run stops once out is high, so only the ramp up to the operate point is simulated; 1.45 V
* lies above half the supply at every corner, so the table holds the edge that chain.py reads.
save bmt out vdd
stop when v(out) > 1.45
tran 20n 430u 0 100n
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(bmt) v(out) v(vdd)
.endc
