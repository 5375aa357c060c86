* model parameters of one sample: plate source, amplifier, demodulator, preamp and latch
* Included by model/bench.py after the corner's header and cells. Every analysis below runs on
* this one circuit, so all parameters belong to the same mismatch sample.

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg

* field in mT, also the ac stimulus
vbmt bmt 0 dc 0 ac 1

* plate, biased and sensed in phase 0 by bench levels
xbp vdd 0 iref iplate_m ith idac bias_plate
vip iplate_m iplate 0
ridac idac 0 30k
vph0 ph0 0 {vdd}
vph0b ph0b 0 0
xsp vdd 0 ph0 ph0b ph0b ph0 iplate ta tb tc td inp_plate inn_plate spin
xpl ta tb tc td bmt hall_plate
xinj 0 inp_plate inn_plate inp inn inject

* clamp, strobe and state from bench sources
* The clamp falls in 0.1 ns as clkgen drives it (90 to 10 %, 0.09-0.11 ns at the three
* corners). A source stands in for clkgen, which would double the cost of every transient below.
vclamp clamp 0 pwl(0 {vdd} 1 {vdd})
vstrobe strobe 0 pwl(0 0 1 0)
vrst rstb_s 0 pwl(0 0 1n 0 1.5n {vdd})
rrst rstb_s rstb 1k
vstate state 0 {vdd}
vstateb stateb 0 0

* amplifier and demodulator, comparator loaded as in bench offset
xcgm vdd 0 vbn vbp bias_cgm
xcore vdd 0 inp inn vbp clamp state stateb ith outp outn da db core
xpre vdd 0 da db vbp pa pb preamp
xlt vdd 0 pa pb strobe rstb q qb latch
cq q 0 5f
cqb qb 0 5f

* dc path for the floating plates in the evaluate phase's ac, open until altered
* Junction leakage pulls a floating a and b to ~50 mV in an operating point at 120 C, where the
* chain's evaluation starts from the clamp's levels. 100 MOhm holds them within a few mV and
* changes k at 10 kHz by 1e-4.
rha da sc 1e15
rhb db sc 1e15

* trial input of the offset search, as bench offset, open until altered
vcmab sc 0 0.3
vsa sa sc 0
vsb sc sb 0
vhold hold 0 pwl(0 0 1 0)
sa da sa hold 0 hold
sb db sb hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e15

.control
set wr_singlescale
set wr_vecnames
shell rm -f blocks.out ac_closed.dat ac_open.dat noise_closed.dat

* threshold in each state, clamp closed
op
let x = v(vdd)
set vsupply = "$&x"
let x = i(vip)
echo "ip $&x" >> blocks.out
let x = v(xcore.cm)
set vcm = "$&x"
let x = v(da) - v(db)
set vth_high = "$&x"
echo "vth_high $&x" >> blocks.out
let x = v(pa) - v(pb)
set vpre_high = "$&x"
alter vstate dc = 0
alter vstateb dc = $vsupply
op
let x = v(da) - v(db)
set vth_low = "$&x"
echo "vth_low $&x" >> blocks.out
let x = v(pa) - v(pb)
set vpre_low = "$&x"

* preamplifier gain and its own offset, between the two thresholds
let x = ($vpre_high - $vpre_low) / ($vth_high - $vth_low)
set gpre = "$&x"
echo "preamp_gain $&x" >> blocks.out
let x = $vth_low - $vpre_low / $gpre
set center = "$&x"

* clamp phase: gain, bandwidth, noise
ac dec 20 100 100meg
let hout = mag(v(outp) - v(outn))
let hin = mag(v(inp) - v(inn))
wrdata ac_closed.dat hout hin
noise v(outp,outn) vbmt dec 20 100 100meg
setplot previous
wrdata noise_closed.dat onoise_spectrum

* clamp step, state low
alter @vclamp[pwl] = [ 0 $vsupply 20n $vsupply 20.1n 0 ]
save da db
tran 0.1n 0.6u 0 10n
let vdiff = v(da) - v(db)
meas tran vbefore find vdiff at=15n
meas tran vafter find vdiff at=520n
let x = vafter - vbefore
echo "clamp_step $&x" >> blocks.out

* evaluate phase: gain, bandwidth and k, the plates held at the clamp's level for dc
alter @vclamp[pwl] = [ 0 0 1 0 ]
alter vcmab dc = $vcm
alter rha = 100meg
alter rhb = 100meg
save all
ac dec 20 100 100meg
let hout = mag(v(outp) - v(outn))
let hin = mag(v(inp) - v(inn))
let hab = mag(v(da) - v(db))
wrdata ac_open.dat hout hin hab
alter rha = 1e15
alter rhb = 1e15

* offset of preamp and latch at V(a) - V(b), bisection on the decision as bench offset
* The search brackets 1 mV either side of the preamplifier's own offset (five trials, 62 uV)
* and, when both ends decide alike, 4 mV (eight trials), since the StrongARM adds a few tenths
* of a mV behind the preamplifier's gain.
alter @vhold[pwl] = [ 0 1 0.5n 1 0.6n 0 ]
alter @vstrobe[pwl] = [ 0 0 3n 0 5.25n $vsupply ]
save da db strobe xlt.oa xlt.ob
set found = 0
set width = 1e-3
set trials = 5
repeat 2
  if $found = 0
    let x = $center - $width
    set lo = "$&x"
    let x = $center + $width
    set hi = "$&x"
    set vablo = 9
    set vabhi = 9
    set count = 0
    while $count < $trials
      let vtry = ($lo + $hi)/2
      let vhalf = vtry/2
      set vtry = "$&vtry"
      alter vsa dc = $&vhalf
      alter vsb dc = $&vhalf
      tran 0.1n 40n 0 1n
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
      let x = $count + 1
      set count = "$&x"
    end
    if $vablo < 1
      if $vabhi < 1
        set found = 1
      end
    end
    set width = 4e-3
    set trials = 8
  end
end
if $found = 1
  let x = ($vablo + $vabhi)/2
  echo "offset $&x" >> blocks.out
end
.endc
