* startup bench: bias_cgm on a ramped supply beside a held-on twin
.include ../spice/bias_cgm.spice
.include ../spice/core.spice

* ramped cell under test
vr vddr 0 pwl(0 0 {tramp} {vdd})
vmr vddr vddrb 0
xbr vddrb 0 vbnr vbpr bias_cgm
xar vddr 0 inpr innr vbpr vddr vddr 0 ithr opr onr ar br core

* twin, constant supply
vt vddt 0 {vdd}
vmt vddt vddtb 0
xbt vddtb 0 vbnt vbpt bias_cgm
xat vddt 0 inpt innt vbpt vddt vddt 0 itht opt ont at bt core

* plate-like sources at 0.3 V common mode, 5 kOhm a side
vcm cm 0 0.3
rpr cm inpr 5k
rnr cm innr 5k
rpt cm inpt 5k
rnt cm innt 5k

* threshold current of the clamped demodulator
rithr ithr 0 30k
ritht itht 0 30k

* the ramp time as a node voltage, for the .control block
vtr ptr 0 {tramp}
* twin at its operating point, owing nothing to its start-up devices
.ic v(vbnt)=0.705 v(vbpt)={vdd-1.07}
.save i(vmr) i(vmt) v(ptr) v(vddr)
* gear: the trapezoidal rule leaves a ringing displacement current in the supply meters
.option method=gear
.tran 0.2u {tramp+100u} 0 1u

.control
* figures from vectors, so a failed analysis prints nothing
run
let tr = v(ptr)[0]
let n = length(time)
let tend = time[n-1]
let ir = i(vmr) * 1e6
let it = i(vmt) * 1e6

* settle_us, last time outside 2 % of the twin
let err = abs(ir - it) / abs(it)
let bad = (err gt 0.02) * (time ge tr)
let tb = vecmax(bad * time)
let settle = (tb - tr) * 1e6
if settle lt 0
  let settle = 0
end
if tb ge tend
  let settle = 1000
end

* a dead twin fails the run
let itw = it[n-1]
let irf = ir[n-1]
if (itw lt 4) | (itw gt 16)
  let settle = 1000
end
echo "settle_us = $&settle"
echo "ibias_ua = $&irf"
echo "twin_ua = $&itw"
.endc
.end
