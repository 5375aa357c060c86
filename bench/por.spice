* por bench: power-on reset beside bias_cgm on a ramped supply
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
.include ../spice/por.spice

* ramped supply, one meter a block
vr vdd 0 pwl(0 0 {tramp} {vdd})
vmb vdd vddb 0
vma vdd vdda 0
vmp vdd vddp 0
xb vddb 0 vbn vbp bias_cgm
xa vdda 0 inp inn vbp clamp vdda 0 ith op on ca cb core
xp vddp 0 vbp clamp rstb por

* the latch's rstb: six gates and 28 fF of its wiring
cl rstb 0 50f

* clamp as clkgen makes it from the fixture's clock: high from 0.15 us + k x 10 us for 4.8 us
vck ck 0 pulse(0 1 0.15u 2n 2n 4.8u 10u)
bclamp clamp 0 v = v(vdd) * v(ck)

* plate-like sources at 0.3 V common mode, threshold current
vcm cm 0 0.3
rp cm inp 5k
rn cm inn 5k
rith ith 0 30k

* the ramp time as a node voltage, for the .control block
vtr ptr 0 {tramp}
.save i(vmb) i(vmp) v(ptr) v(vdd) v(rstb) v(xp.ok) v(xp.ready)
* gear: the trapezoidal rule leaves a ringing displacement current in the supply meters; the
* chain's tolerances: with the defaults the synchroniser flip-flop lost its state at fast_hot on
* the 1 ms ramp
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-12
* 50 ns steps at most: at 0.2 us the release moved by 0.2 us
.tran 0.05u {tramp+110u} 0 50n
.control
run
let tr = v(ptr)[0]
let n = length(time)
let tend = time[n-1]
let vd = v(vdd)
let vo = v(rstb)
let ib = i(vmb)
let ip = i(vmp)

* bias cell last below half its final current
let ibf = ib[n-1]
let thalf = vecmax((ib lt 0.5 * ibf) * time)

* first rise of rstb through vdd/2 once vdd is above 0.5 V; 1000 if it never rises
let f = vo - vd / 2
let up = (vd gt 0.5) * (f gt 0)
let tup = vecmin(up * time + (1 - up) * 1)
let release = 1000
let vrel = 0
let held = 0
if tup lt 1
  let tprev = vecmax((time lt tup) * time)
  let fup = vecmax((time eq tup) * f)
  let fprev = vecmax((time eq tprev) * (f + 10)) - 10
  let trel = tprev + (tup - tprev) * fprev / (fprev - fup)
  let release = (trel - tr) * 1e6
  let vrel = vecmax((time eq tup) * vd)
  let held = 1 - vecmax((time gt tup) * (f lt 0))
end

* low from vdd = 0.5 V until the bias cell runs
let low = 1 - vecmax((vd gt 0.5) * (time le thalf) * (f ge 0))

* por supply current over the last 20 us
let win = time ge (tend - 20u)
let q = integ(ip * win)
let idd = q[n-1] / 20u * 1e6

* the timer, from ok to ready
let vh = vd[n-1] / 2
meas tran tok when v(xp.ok)=$&vh rise=1 > /dev/null
meas tran tready when v(xp.ready)=$&vh rise=1 > /dev/null
let timer = (tready - tok) * 1e6

echo "release_us = $&release"
echo "timer_us = $&timer"
echo "vdd_release_v = $&vrel"
echo "low_ok = $&low"
echo "held_ok = $&held"
echo "idd_ua = $&idd"
.endc
.end
