latch block bench: preamp and latch, decision time at 0.1 mV and sign at +-1 mV
.include ../spice/bias_cgm.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice
.include ../spice/state.spice

vdd vdd 0 {vdd}
vcm cm 0 0.3
* V_d, set 2.5 us ahead of each strobe
vd vd 0 pwl(0 -1m 12.4u -1m 12.5u 0.1m 22.4u 0.1m 22.5u -0.1m
+ 32.4u -0.1m 32.5u 1m 42.4u 1m 42.5u 1m 52.4u 1m 52.5u -1m 62.4u -1m 62.5u 1m
+ 72.4u 1m 72.5u -1m 82.4u -1m 82.5u -1m 92.4u -1m 92.5u 1m 102.4u 1m 102.5u -1m)
ea as cm vd 0 0.5
eb bs cm vd 0 -0.5
ra as a 10k
rb bs b 10k
ca a 0 10p
cb b 0 10p

* strobe
vst sts 0 pulse(0 {vdd} 5u 2n 2n 5u 10u)
rst sts strobe 1k

* bias on its own supply
vddb vddb 0 {vdd}
xcgm vddb 0 vbn vbp bias_cgm
xpre vdd 0 a b vbp pa pb preamp
vrst rstb_s 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rstb_s rstb 1k
xdut vdd 0 pa pb strobe rstb q qb latch
* load: the state buffers
vdds vdds 0 {vdd}
xst vdds 0 q qb out outb state stateb state
cout out 0 1p
coutb outb 0 1p
cst state 0 20f
cstb stateb 0 20f

* the chain's tolerances: with the defaults, +-0.5 mV decided wrong at ss 1.98 V -40 C
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.save v(vdd) v(strobe) v(q) v(qb) v(a) v(b) v(vd) i(vdd)
.control
tran 0.5n 116u
let vh = v(vdd)[0]/2
meas tran tdr trig v(strobe) val=$&vh rise=2 targ v(q) val=$&vh rise=1 > /dev/null
meas tran tdf trig v(strobe) val=$&vh rise=3 targ v(q) val=$&vh fall=1 > /dev/null
let tdec = 1e9*(tdr + tdf + abs(tdr - tdf))/2
echo "t_dec_ns = $&tdec"
* expected q after each strobe k = 0..10
compose qexp values 0 1 0 1 1 0 1 0 0 1 0
let nerr = 0
let k = 0
while k < 11
  let t1 = 5e-6 + k*10e-6 + 4e-6
  let t2 = 5e-6 + k*10e-6 + 9.5e-6
  meas tran qa find v(q) at=$&t1 > /dev/null
  meas tran qh find v(q) at=$&t2 > /dev/null
  let qe = qexp[k]
  if abs(qa - qe*2*vh) > vh
    let nerr = nerr + 1
  end
  if abs(qh - qe*2*vh) > vh
    let nerr = nerr + 1
  end
  let k = k + 1
end
echo "latch_errors = $&nerr"
meas tran iavg avg i(vdd) from=32u to=112u > /dev/null
let idd = -1e6*iavg
echo "idd_ua = $&idd"
.endc
.end
