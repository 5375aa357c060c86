threshold: asymmetry of V(a) - V(b) between the two states, clamp closed
.include ../spice/bias_plate.spice
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
.include ../spice/preamp.spice

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg
vclamp clamp 0 {vdd}
vstate state 0 {vdd}
vstateb stateb 0 0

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

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.control
op
let vhigh = v(da) - v(db)
let vsupply = v(vdd)
set vhigh = "$&vhigh"
alter vstate dc = 0
alter vstateb dc = $&vsupply
op
let vlow = v(da) - v(db)
let asym = 1e3*($vhigh + vlow)/2
echo "asym_mv = $&asym"
.endc
.end
