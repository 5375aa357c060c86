* model parameter of the test DAC: injected voltage per code, with the plate and spinning matrix
* as its load. Included by model/bench.py after the corner's header and cells.

* tight tolerances because the half difference below is ~0.2 mV on ~0.25 V nodes, as bench dac
.options reltol=1e-7 vntol=1e-12 abstol=1e-16 itl1=500

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg
xbp vdd 0 iref iplate ith idac bias_plate
rith ith 0 30k

* plate at 0 mT; the matrix follows the chop, as in the chain
vbmt bmt 0 0
xsp vdd 0 ph0 ph0b ph0b ph0 iplate ta tb tc td inp_plate inn_plate spin
xpl ta tb tc td bmt hall_plate

* code 63, test mode, chop state from ph0
xdac vdd 0 idac ten sgn ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate tdac
xinj 0 inp_plate inn_plate inp inn inject
vten ten 0 {vdd}
vsgn sgn 0 0
vph0 ph0 0 {vdd}
vph0b ph0b 0 0
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}

.control
shell rm -f dac.out
op
let x = v(vdd)
set vsupply = "$&x"
let x = v(inp) - v(inn)
set vpos = "$&x"
alter vph0 dc = 0
alter vph0b dc = $vsupply
op
let x = v(inp) - v(inn)
echo "inject_code63 $vpos $&x" >> dac.out
.endc
