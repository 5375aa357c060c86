* steps: the chain's main function (rows function_typical, function, function_mismatch)
.include fixture.spice
.include afe_pins.spice

* field, 1 V is 1 mT
* Every step lands 250 ns after CLK rises, just after the clamp opens, so the evaluation sees
* half of it. The step from -4.5 to +4.5 mT is seen only by the second evaluation, because the
* clamp phase held -4.5 mT and the Hall voltage changes sign between the phases.
vbmt bmt 0 pwl(0 -4.5 15.15u -4.5 15.25u 4.5 35.15u 4.5 35.25u 0 55.15u 0 55.25u -4.5 75.15u -4.5 75.25u 0)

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
tran 20n 95u 0 100n
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(bmt) v(out) v(vdd)
.endc
.end
