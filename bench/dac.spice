* dac: test DAC linearity bench (shaft-trip), tdac + inject loaded as the chain loads them
.include ../spice/tdac.spice
.include ../spice/inject.spice
.include ../spice/bias_plate.spice
.include ../spice/spin.spice
.include ../spice/bias_cgm.spice
.include ../spice/ina.spice
.include models/hall_plate.spice

* tight tolerances because 1 LSB is 3.1 uV on ~0.3 V nodes; at these every point ends in gmin
* stepping, so noopiter goes there at once (half the run time, the same codes within 0.1 nV)
.options reltol=1e-7 vntol=1e-12 abstol=1e-16 itl1=500 noopiter

* supplies, the DAC's own apart
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* IREF 10 uA through 100 MOhm and 1 pF
IREF iref 0 10u
RIREF iref 0 100meg
CIREF iref 0 1p
XBP vddb 0 iref iplate ith idac bias_plate
* stand-in for the threshold network, ~0.3 V
RITH ith 0 30k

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

* amplifier and demodulator load
XCGM vddb 0 vbn vbp bias_cgm
XINA vddb 0 inp inn outp outn vbp ina
XC1 da outp sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XC2 db outn sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
RDA da 0 30k
RDB db 0 30k

* digital inputs through 1 kOhm
VTEN tens 0 {vdd}
RTEN tens ten 1k
VSGN sgns 0 0
RSGN sgns sgn 1k
VPH0 ph0s 0 {vdd}
RPH0 ph0s ph0 1k
VPH0B ph0bs 0 0
RPH0B ph0bs ph0b 1k
* the code as a voltage: a dc sweep steps it and each bit follows through a B-source
VCODE code 0 0
BD5 d5s 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
BD4 d4s 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
BD3 d3s 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
BD2 d2s 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
BD1 d1s 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
BD0 d0s 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
RD5 d5s d5 1k
RD4 d4s d4 1k
RD3 d3s d3 1k
RD2 d2s d2 1k
RD1 d1s d1 1k
RD0 d0s d0 1k

.control
set numdgt=12
shell rm -f dac_codes.txt
op
let vt = v(vdd)
set vh = "$&vt"

* every code in both chop states, each point solved from the one before; half the difference
* of V(inp) - V(inn) is the injected voltage, and the plate offset cancels
dc vcode 0 63 1
let vpos = v(inp) - v(inn)
let ppos = v(inp_plate) - v(inn_plate)
let idd = -i(vdd)
set plp = $curplot
alter vph0 dc = 0
alter vph0b dc = $vh
dc vcode 0 63 1
let vneg = v(inp) - v(inn)
let pneg = v(inp_plate) - v(inn_plate)
let hd = 0.5e6*({$plp}.vpos - vneg)
let hp = 0.5e6*({$plp}.ppos - pneg)
set plh = $curplot

* code and microvolts for bench/post/dac_linearity.py
let k = 0
while k < 64
  let x = hd[k]
  echo $&k $&x >> dac_codes.txt
  let k = k + 1
end

* plate share at code 20 against code 0; current at code 63
let share = 100*(hp[20] - hp[0])/(hd[20] - hd[0])
echo "plate_share_pct = $&share"
let iddon = 1e6*{$plp}.idd[63]
echo "idd_on_ua = $&iddon"

* code 21 alone from a fresh operating point, printed as a plain line and never as a figure
alter vcode dc = 21
alter vph0 dc = $vh
alter vph0b dc = 0
op
let vpos21 = v(inp) - v(inn)
set plp21 = $curplot
alter vph0 dc = 0
alter vph0b dc = $vh
op
let hd21 = 0.5e6*({$plp21}.vpos21 - v(inp) + v(inn))
let rep = hd21 - {$plh}.hd[21]
echo "repeat check: code 21 solved alone differs by $&rep uV"

* test_en = 0 at code 63
* Relax the tolerances here because every cell is off and its inner nodes float on leakage.
option reltol=1e-4 vntol=1e-9 abstol=1e-14
alter vcode dc = 63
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
