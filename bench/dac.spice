* dac: test DAC linearity bench (shaft-trip), tdac + inject loaded as the chain loads them
.include dac_load.spice

* Only settled points are read, and there Newton starts from the previous solution, so the
* chain's reltol reads the injection within 1e-4 uV of a run at reltol = 1e-6 (1 LSB is 3.1 uV
* on ~0.3 V nodes). The former reltol = 1e-7 and abstol = 1e-16 stopped the transient on a
* time step too small.
* trtol = 1000 leaves the step to tmax and Newton, because the step control spent about 1000
* points of 5 ps on every edge of the logic.
* Gear because with the trapezoidal rule at these steps the reads were off by up to 8 uV.
* abstol = 1e-14 for ileak_off_pa, a sum of pA.
* itl1 = 500 because with 50 or 200 Newton iterations some operating points of mismatch
* sample 12 fell through gmin and source stepping to ngspice's transient fallback and came out
* wrong (DNL 61 LSB)
* KLU: 18 % less CPU on this deck with the drawn DAC, the same DNL and INL to 1e-8 LSB
.options reltol=1e-4 vntol=1e-9 abstol=1e-14 trtol=1e3 itl1=500 method=gear klu

* The read value settles to 0.001 uV within 5 us of a code or chop edge at typical, the
* amplifier's outputs being the slowest nodes it sees, so a hold is four times that.
.param hold=20u period={2*hold} edge=2n
.csparam hold={hold}
.csparam vsup={vdd}
.save v(inp) v(inn) v(inp_plate) v(inn_plate) i(vdd) i(vmp) i(vmpp) i(vmn) i(vmnp)
.save v(ph0s) v(d5s) v(d4s) v(d3s) v(d2s) v(d1s) v(d0s)

* supplies, the DAC's own apart
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* IREF 10 uA through 100 MOhm and 1 pF
IREF iref 0 10u
RIREF iref 0 100meg
CIREF iref 0 1p

* digital inputs through 1 kOhm
VTEN tens 0 {vdd}
RTEN tens ten 1k
VSGN sgns 0 0
RSGN sgns sgn 1k

* one code a period, ph0 high in its first hold, each bit a square wave
* The count starts at code 21 and wraps round to it, so the last period repeats the first.
VPH0 ph0s 0 pulse({vdd} 0 {hold} {edge} {edge} {hold-edge} {period})
RPH0 ph0s ph0 1k
VPH0B ph0bs 0 pulse(0 {vdd} {hold} {edge} {edge} {hold-edge} {period})
RPH0B ph0bs ph0b 1k
VD5 d5s 0 pulse(0 {vdd} {11*period} {edge} {edge} {32*period-edge} {64*period})
RD5 d5s d5 1k
VD4 d4s 0 pulse({vdd} 0 {11*period} {edge} {edge} {16*period-edge} {32*period})
RD4 d4s d4 1k
VD3 d3s 0 pulse(0 {vdd} {3*period} {edge} {edge} {8*period-edge} {16*period})
RD3 d3s d3 1k
VD2 d2s 0 pulse({vdd} 0 {3*period} {edge} {edge} {4*period-edge} {8*period})
RD2 d2s d2 1k
VD1 d1s 0 pulse(0 {vdd} {period} {edge} {edge} {2*period-edge} {4*period})
RD1 d1s d1 1k
VD0 d0s 0 pulse({vdd} 0 {period} {edge} {edge} {period-edge} {2*period})
RD0 d0s d0 1k

.control
set numdgt=12
shell rm -f dac_codes.txt
let tstop = 130*hold
let tmax = hold/16
tran $&tmax $&tstop 0 $&tmax

* Period n holds code (21 + n) mod 64. A hold is read at the last time point before the edge
* that ends it, which the sources' breakpoints place on the edge.
* Half the difference of V(inp) - V(inn) between the two chop states is the injected voltage,
* and the plate offset cancels.
set code = 0
while $code < 65
  * code 21 from the last period, and the first one for the repeat check
  let n = $code - 21 + 64*($code lt 22)
  if $code = 64
    let n = 0
  end
  let tpos = (2*n + 1)*hold*(1 + 1e-9)
  let tneg = (2*n + 2)*hold*(1 + 1e-9)
  let kp = floor(mean(time le tpos)*length(time) - 0.5)
  let kn = floor(mean(time le tneg)*length(time) - 0.5)
  let vpos = v(inp)[kp] - v(inn)[kp]
  let vneg = v(inp)[kn] - v(inn)[kn]
  let hd = 0.5e6*(vpos - vneg)
  let hp = 0.5e6*(v(inp_plate)[kp] - v(inn_plate)[kp] - v(inp_plate)[kn] + v(inn_plate)[kn])

  * code as the sources set it in both holds, -1 when they disagree or ph0 is wrong
  let cp = 32*nint(v(d5s)[kp]/vsup) + 16*nint(v(d4s)[kp]/vsup) + 8*nint(v(d3s)[kp]/vsup)
  let cp = cp + 4*nint(v(d2s)[kp]/vsup) + 2*nint(v(d1s)[kp]/vsup) + nint(v(d0s)[kp]/vsup)
  let cn = 32*nint(v(d5s)[kn]/vsup) + 16*nint(v(d4s)[kn]/vsup) + 8*nint(v(d3s)[kn]/vsup)
  let cn = cn + 4*nint(v(d2s)[kn]/vsup) + 2*nint(v(d1s)[kn]/vsup) + nint(v(d0s)[kn]/vsup)
  let bad = abs(cn - cp) + abs(nint(v(ph0s)[kp]/vsup) - 1) + abs(nint(v(ph0s)[kn]/vsup))
  let cw = (bad eq 0)*cp - (bad ne 0)

  if $code < 64
    * code and microvolts for bench/post/dac_linearity.py
    echo $&cw $&hd >> dac_codes.txt
  end
  * code 0 is the reference of the plate share
  if $code = 0
    set hd0 = "$&hd"
    set hp0 = "$&hp"
  end
  if $code = 20
    let share = 100*(hp - $hp0)/(hd - $hd0)
    echo "plate_share_pct = $&share"
  end
  if $code = 21
    set hd21 = "$&hd"
  end
  if $code = 63
    let iddon = -1e6*i(vdd)[kp]
    echo "idd_on_ua = $&iddon"
  end
  if $code = 64
    * printed as a plain line and never as a figure
    let rep = $hd21 - hd
    echo "repeat check: code 21 solved again differs by $&rep uV"
  end
  let nc = $code + 1
  set code = "$&nc"
end

* test_en = 0 at code 63
alter vd5 dc = $&vsup
alter vd4 dc = $&vsup
alter vd3 dc = $&vsup
alter vd2 dc = $&vsup
alter vd1 dc = $&vsup
alter vd0 dc = $&vsup
alter vph0 dc = 0
alter vph0b dc = $&vsup
alter vten dc = 0
op
let idoff = 1e6*(-i(vdd))
echo "idd_off_ua = $&idoff"
let l1 = abs(i(vmp))
let l2 = abs(i(vmpp))
let l3 = abs(i(vmn))
let l4 = abs(i(vmnp))
let lk = 1e12*(l1 + l2 + l3 + l4)
echo "ileak_off_pa = $&lk"
.endc
.end
