offset: input offset of preamp and latch, from a slow ramp of V(a) - V(b) up and down
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm cm 0 0.3
vd vd 0 pwl(0 -3m 2u -3m 122u 3m 124u 3m 244u -3m)
ea as cm vd 0 0.5
eb bs cm vd 0 -0.5
ra as a 10k
rb bs b 10k
ca a 0 10p
cb b 0 10p
vst sts 0 pulse(0 {vdd} 0.5u 2n 2n 0.5u 1u)
rst sts strobe 1k
vrst rstb_s 0 pwl(0 0 0.2u 0 0.205u {vdd})
rrst rstb_s rstb 1k

xcgm vddb 0 vbn vbp bias_cgm
xpre vdd 0 a b vbp pa pb preamp
xdut vdd 0 pa pb strobe rstb q qb latch
vdds vdds 0 {vdd}
xst vdds 0 q qb out outb state stateb state
cst state 0 20f
cstb stateb 0 20f

* the chain's tolerances: with the defaults, decisions within ~1.5 mV at the latch came out wrong
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.save v(vdd) v(q) v(vd)
.control
tran 2n 244u 0 20n
let vh = v(vdd)[0]/2
meas tran tup when v(q)=$&vh rise=1 > /dev/null
meas tran tdn when v(q)=$&vh fall=1 > /dev/null
meas tran vup find v(vd) at=$&tup > /dev/null
meas tran vdn find v(vd) at=$&tdn > /dev/null
* the mean of the two ramps' switching points cancels the preamplifier's lag
let off = 1e3*(vup + vdn)/2
echo "offset_mv = $&off"
.endc
.end
