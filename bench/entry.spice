* entry: test DAC settling after test_en rises, from a running state or from power-up (rows tdac_entry, tdac_powerup)
.include dac_load.spice

* 1 % of code 32 is 1 uV on ~0.3 V nodes
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear

* tramp = 0 starts from the operating point; else supply and IREF ramp from 0 over tramp
.param tramp = 0
.param tten = 20u
.param tstop = 420u
.csparam tten = {tten}
.csparam tstop = {tstop}

* supplies, the DAC's own apart
VDD vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd})
VDDB vddb 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd})

* IREF 10 uA through 100 MOhm and 1 pF
IREF iref 0 pwl(0 {tramp > 0 ? 0 : 10u} {max(tramp, 1n)} 10u)
RIREF iref 0 100meg
CIREF iref 0 1p

* digital inputs through 1 kOhm
VTEN tens 0 pwl(0 0 {tten} 0 {tten + 5n} {vdd})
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

* test_en rises at tten with code 32, sign 0, ph0 high
.save inp inn
.tran 0.1u {tstop} 0 0.2u

.control
run
let vd = v(inp) - v(inn)
let tbefore = tten - 0.1u
let tlate = tstop - 20u
meas tran vbefore find vd at=$&tbefore > /dev/null
meas tran vlate find vd at=$&tlate > /dev/null
let vfinal = vd[length(vd) - 1]
let inj = vd - vbefore
let fin = vfinal - vbefore
let bad = (abs(inj - fin) gt 0.01 * abs(fin)) * (time gt tten)
let tlast = vecmax(bad * time)
let settle = (tlast - tten) * 1e6
* 1000 if the injection still moves 0.2 % in the last 20 us, so no final value is known
if abs(vfinal - vlate) gt 0.002 * abs(fin)
  let settle = 1000
end
let injuv = fin * 1e6
echo "inject_uv = $&injuv"
echo "settle_us = $&settle"
.endc
.end
