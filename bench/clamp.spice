clamp: step of V(a) - V(b) as the clamp opens, amplifier inputs held
.include ../spice/bias_plate.spice
.include ../spice/bias_cgm.spice
.include ../spice/clkgen.spice
.include ../spice/core.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice
.include ../spice/por.spice

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg

* clamp phase from the operating point; clk rises at 20 ns and the clamp opens T_d later
vclk clk_s 0 pwl(0 0 20n 0 25n {vdd})
vclkb clkb_s 0 pwl(0 {vdd} 20n {vdd} 25n 0)
rclk clk_s clk 1k
rclkb clkb_s clkb 1k
vrst rstb_s 0 0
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
xcg vdd 0 clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe clkgen
xcgm vdd 0 vbn vbp bias_cgm
xcore vdd 0 inp inn vbp clamp state stateb ith outp outn da db core
xpre vdd 0 da db vbp pa pb preamp
xlt vdd 0 pa pb strobe rstb q qb latch

* the power-on reset's gates on the clamp line, armed as after its release
xlinv vdd 0 clamp lclampb por_inv
xlnand vdd 0 larm clamp lrel por_nand2
vlarm larm 0 {vdd}

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.control
save da db clamp
tran 0.1n 0.8u 0 10n
let vh = v(clamp)[0]/2
meas tran topen when v(clamp)=$&vh fall=1 > /dev/null
let vdiff = v(da) - v(db)
let tbefore = topen - 5n
let tafter = topen + 0.5u
meas tran vbefore find vdiff at=tbefore > /dev/null
meas tran vafter find vdiff at=tafter > /dev/null
let step = 1e3*(vafter - vbefore)
echo "step_mv = $&step"
.endc
.end
