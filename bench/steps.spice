* steps: the chain's main function (rows function_typical, function, function_mismatch)
* -4.5 mT first (out must end it low), then 0, +4.5, 0, -4.5, 0 mT, four periods each; every
* step lands 250 ns after CLK rises, just after the clamp opens (T_d = 100-200 ns), the phase
* in which the evaluation sees half of the step. bench/post/chain.py steps prints step_errors
* (a missing or late (> 20 us) transition, a transition the wrong way, any change at 0 mT, out
* not low after the first level) and latency_us (transistors).
.include fixture.spice
vbmt bmt 0 pwl(0 -4.5 45.15u -4.5 45.25u 0 85.15u 0 85.25u 4.5 125.15u 4.5 125.25u 0 165.15u 0 165.25u -4.5 205.15u -4.5 205.25u 0)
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
tran 20n 250u 0 100n
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(bmt) v(out) v(vdd)
.endc
.end
