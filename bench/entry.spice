* entry: test DAC settling after test_en rises, tdac + inject loaded as the chain loads them
.include ../spice/tdac.spice
.include ../spice/inject.spice
.include ../spice/bias_plate.spice
.include ../spice/spin.spice
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
.include models/hall_plate.spice

* 1 % of code 32 is 1 uV on ~0.3 V nodes
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear

* supplies, the DAC's own apart
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* IREF 10 uA through 100 MOhm and 1 pF
IREF iref 0 10u
RIREF iref 0 100meg
CIREF iref 0 1p
XBP vddb 0 iref iplate ith idac bias_plate

* spinning matrix and plate at 0 mT, ph90 = ph0b
XSP vddb 0 ph0 ph0b ph0b ph0 iplate pa pb pc pd inp_plate inn_plate spin
XPL pa pb pc pd bmt hall_plate
VBMT bmt 0 0

* DAC under test, ammeters on its outputs
XDAC vdd 0 idac ten sgn ph0 ph0b d5 d4 d3 d2 d1 d0 dinp dinpp dinn dinnp tdac
VMP dinp inp 0
VMPP dinpp inp_plate 0
VMN dinn inn 0
VMNP dinnp inn_plate 0
XINJ 0 inp_plate inn_plate inp inn inject

* amplifier and demodulator load, clamp closed
XCGM vddb 0 vbn vbp bias_cgm
XCORE vddb 0 inp inn vbp vddb vddb 0 ith outp outn da db core

* digital inputs through 1 kOhm
VTEN tens 0 pwl(0 0 20u 0 20.005u {vdd})
RTEN tens ten 1k
VSGN sgns 0 0
RSGN sgns sgn 1k
VPH0 ph0s 0 {vdd}
RPH0 ph0s ph0 1k
VPH0B ph0bs 0 0
RPH0B ph0bs ph0b 1k
VD5 d5s 0 {vdd}
RD5 d5s d5 1k
VD4 d4s 0 0
RD4 d4s d4 1k
VD3 d3s 0 0
RD3 d3s d3 1k
VD2 d2s 0 0
RD2 d2s d2 1k
VD1 d1s 0 0
RD1 d1s d1 1k
VD0 d0s 0 0
RD0 d0s d0 1k

* test_en rises at 20 us with code 32, sign 0, ph0 high
.save inp inn
.tran 0.1u 420u 0 0.2u

.control
run
let vd = v(inp) - v(inn)
meas tran vbefore find vd at=19u > /dev/null
meas tran vlate find vd at=400u > /dev/null
meas tran vfinal find vd at=420u > /dev/null
let inj = vd - vbefore
let fin = vfinal - vbefore
let bad = (abs(inj - fin) gt 0.01 * abs(fin)) * (time gt 20u)
let tlast = vecmax(bad * time)
let settle = (tlast - 20u) * 1e6
* 1000 if the injection still moves 0.2 % in the last 20 us, so no final value is known
if abs(vfinal - vlate) gt 0.002 * abs(fin)
  let settle = 1000
end
let injuv = fin * 1e6
echo "inject_uv = $&injuv"
echo "settle_us = $&settle"
.endc
.end
