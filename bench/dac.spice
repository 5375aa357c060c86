* dac: test DAC linearity bench (shaft-trip), tdac + inject loaded as the chain loads them
.include ../spice/tdac.spice
.include ../spice/inject.spice
.include ../spice/bias_plate.spice
.include ../spice/spin.spice
.include ../spice/bias_cgm.spice
.include ../spice/core.spice
.include models/hall_plate.spice

* tight tolerances because 1 LSB is 3.1 uV on ~0.3 V nodes; itl1 = 500 because with 50 or 200
* Newton iterations some operating points of mismatch sample 12 fell through gmin and source
* stepping to ngspice's transient fallback and came out wrong (DNL 61 LSB)
.options reltol=1e-7 vntol=1e-12 abstol=1e-16 itl1=500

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
VTEN tens 0 {vdd}
RTEN tens ten 1k
VSGN sgns 0 0
RSGN sgns sgn 1k
VPH0 ph0s 0 {vdd}
RPH0 ph0s ph0 1k
VPH0B ph0bs 0 0
RPH0B ph0bs ph0b 1k
VD5 d5s 0 0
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

.control
set numdgt=12
shell rm -f dac_codes.txt
op
let vt = v(vdd)
set vh = "$&vt"
* Each code is solved in both chop states. Half the difference of V(inp) - V(inn) is the
* injected voltage, and the plate offset cancels.
set code = 0
while $code < 64
  * bits of the code onto d5..d0
  let c = $code
  let b5 = floor(c/32)
  let r = c - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let x5 = b5*$vh
  let x4 = b4*$vh
  let x3 = b3*$vh
  let x2 = b2*$vh
  let x1 = b1*$vh
  let x0 = b0*$vh
  alter vd5 dc = $&x5
  alter vd4 dc = $&x4
  alter vd3 dc = $&x3
  alter vd2 dc = $&x2
  alter vd1 dc = $&x1
  alter vd0 dc = $&x0
  * chop state ph0 = 1
  alter vph0 dc = $vh
  alter vph0b dc = 0
  op
  let vpos = v(inp) - v(inn)
  let ppos = v(inp_plate) - v(inn_plate)
  let idd = -i(vdd)
  set plp = $curplot
  * chop state ph0 = 0
  alter vph0 dc = 0
  alter vph0b dc = $vh
  op
  let vneg = v(inp) - v(inn)
  let pneg = v(inp_plate) - v(inn_plate)
  let hd = 0.5e6*({$plp}.vpos - vneg)
  let hp = 0.5e6*({$plp}.ppos - pneg)
  * code and microvolts for bench/post/dac_linearity.py
  echo $code $&hd >> dac_codes.txt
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
    let iddon = 1e6*{$plp}.idd
    echo "idd_on_ua = $&iddon"
  end
  let nc = $code + 1
  set code = "$&nc"
end

* code 21 again, printed as a plain line and never as a figure
alter vd5 dc = 0
alter vd4 dc = $vh
alter vd3 dc = 0
alter vd2 dc = $vh
alter vd1 dc = 0
alter vd0 dc = $vh
alter vph0 dc = $vh
alter vph0b dc = 0
op
let vpos = v(inp) - v(inn)
set plp = $curplot
alter vph0 dc = 0
alter vph0b dc = $vh
op
let hd = 0.5e6*({$plp}.vpos - v(inp) + v(inn))
let rep = hd - $hd21
echo "repeat check: code 21 solved again differs by $&rep uV"

* test_en = 0 at code 63
* Relax the tolerances here because every cell is off and its inner nodes float on leakage.
option reltol=1e-4 vntol=1e-9 abstol=1e-14
alter vd5 dc = $vh
alter vd3 dc = $vh
alter vd1 dc = $vh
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
