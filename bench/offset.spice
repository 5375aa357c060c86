offset: input offset of preamp and latch at V(a) - V(b), fed through the demodulator
.include ../spice/bias_plate.spice
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg

* strobe with clkgen's edge (1.8 ns from 10 to 90 % at slow_cold), clamp open
vstrobe strobe 0 pwl(0 0 3n 0 5.25n {vdd})
vclamp clamp 0 0
vrst rstb_s 0 pwl(0 0 1n 0 1.5n {vdd})
rrst rstb_s rstb 1k
vstate state 0 0
vstateb stateb 0 {vdd}

* amplifier inputs: the plate's 5 kOhm a side and its 2.5 mV offset, no field
vsp sp 0 0.3025
vsn sn 0 0.3
rsp sp inp 5k
rsn sn inn 5k

xbp vdd 0 iref iplate ith idac bias_plate
rplate iplate 0 5k
ridac idac 0 30k
xcgm vdd 0 vbn vbp bias_cgm
xcore vdd 0 inp inn vbp clamp state stateb ith outp outn da db core
xpre vdd 0 da db vbp pa pb preamp
xlt vdd 0 pa pb strobe rstb q qb latch
cq q 0 5f
cqb qb 0 5f

* trial input
* The operating point holds da and db at the trial's V(a) - V(b) about the threshold network's
* common mode, and the switches let go at 0.55 ns. Their 1e15 Ohm off state moves a 10 pF node
* by less than 1 nV in the run.
vcmab sc 0 0.3
vsa sa sc 0
vsb sc sb 0
vhold hold 0 pwl(0 1 0.5n 1 0.6n 0)
sa da sa hold 0 hold
sb db sb hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e15

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.control
save da db strobe xcore.cm xlt.oa xlt.ob
op
let vcm = v(xcore.cm)
alter vcmab dc = $&vcm

* bisection on the decision
* A decision is the sign of ob - oa at 60 ns, not q, so that a latch still slow to resolve
* near its threshold is not read as a low decision.
set lo = -4e-3
set hi = 4e-3
set vablo = 9
set vabhi = 9
repeat 10
  let vtry = ($lo + $hi)/2
  let vhalf = vtry/2
  set vtry = "$&vtry"
  alter vsa dc = $&vhalf
  alter vsb dc = $&vhalf
  tran 0.1n 60n 0 1n
  meas tran tstrobe when v(strobe)=0.8 rise=1 > /dev/null
  let vdiff = v(da) - v(db)
  meas tran vab find vdiff at=tstrobe > /dev/null
  let decision = v(xlt.ob)[length(time) - 1] - v(xlt.oa)[length(time) - 1]
  if decision > 0
    set hi = "$vtry"
    set vabhi = "$&vab"
  else
    set lo = "$vtry"
    set vablo = "$&vab"
  end
end

* an offset outside +-4 mV prints 1000
let offset = 1000
if $vablo < 1
  if $vabhi < 1
    let offset = 1e3*($vablo + $vabhi)/2
  end
end
echo "offset_mv = $&offset"
.endc
.end
