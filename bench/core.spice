* core: operate point set by the core alone, plate-equivalent input, state held low
.include ../spice/bias_cgm.spice
.include ../spice/bias_plate.spice
.include ../spice/clkgen.spice
.include ../spice/preamp.spice
.include ../spice/core.spice

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.param bstart = 1.0
.param bstep = 0.1
.param nlead = 3
.param nlevel = 21

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg

* CLK rises at 5 us + k x 10 us (clamp opens) and falls at 10 us + k x 10 us (strobe)
vclk clk_s 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
vclkb clkb_s 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
rclk clk_s clk 1k
rclkb clkb_s clkb 1k

* field in mT: nlead periods at bstart, then one bstep a period, 0.5 us after each strobe
bbmt bmt 0 v = {bstart} + {bstep} * max(floor((time - 0.5u) / 10u) - {nlead}, 0)

* plate equivalent: 2.5 kOhm a side (5 kOhm between the sense terminals), 2.5 mV offset, and
* 31 uV/mT whose sign follows ph0, as the spinning matrix does, T_d after CLK
vcm cm 0 0.3
bsrc sp cm v = 2.5m + 31u * v(bmt) * (2 * v(ph0) / {vdd} - 1)
rsp sp inp 2.5k
rsn cm inn 2.5k

* bias and clocks as in the chain, state low
xbp vdd 0 iref iplate ith idac bias_plate
rplate iplate 0 5k
ridac idac 0 30k
xcgm vdd 0 vbn vbp bias_cgm
xcg vdd 0 clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe clkgen
vstate state 0 0
vstateb stateb 0 {vdd}

* core, loaded by the preamplifier as in the chain
xdut vdd 0 inp inn vbp clamp state stateb ith outp outn a b core
xpre vdd 0 a b vbp pa pb preamp

* the level counts as node voltages, for the .control block
vnlead pnlead 0 {nlead}
vnper pnper 0 {nlead + nlevel}
.save a b bmt pnlead pnper
.tran 20n {(nlead + nlevel + 1) * 10u} 0 100n

.control
run
let nlead = v(pnlead)[0]
let nper = v(pnper)[0]
let vab = v(a) - v(b)

* V(a) - V(b) 20 ns before each strobe, from the first level on; the operate point is where it
* crosses zero, interpolated between levels
let k = nlead
let prev = 0
let bop = 0
let found = 0
while k lt nper
  let ts = (k + 1) * 10u - 20n
  meas tran dab find vab at=$&ts > /dev/null
  meas tran bk find v(bmt) at=$&ts > /dev/null
  if k gt nlead
    if found eq 0
      if dab * prev le 0
        let bop = bprev + (bk - bprev) * prev / (prev - dab)
        let found = 1
      end
    end
  end
  let prev = dab
  let bprev = bk
  let k = k + 1
end
if found eq 0
  echo "core: no zero crossing of V(a) - V(b) between bstart and the last level"
  quit 1
end
echo "bop_mt = $&bop"
.endc
.end
