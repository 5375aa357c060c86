* drawn_tdac: test DAC alone, chopped injection at code 63 against its dc value (row tdac_chop)
.include ../spice/tdac.spice
.include ../spice/inject.spice
.include ../spice/bias_plate.spice

* 1 % of the code-63 injection is 2 uV on ~0.3 V nodes
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear

.param tper=10u edge=5n nper=4
.csparam tper={tper}
.csparam nper={nper}
.csparam vsup={vdd}

VDD vdd 0 {vdd}

* IREF 10 uA through 100 MOhm and 1 pF, mirrored to iref_dac as in the chain
IREF iref 0 10u
RIREF iref 0 100meg
CIREF iref 0 1p
XBP vdd 0 iref iplate ith idac bias_plate
RPL iplate 0 5k
RTH ith 0 30k

* test_en = 1, sign = 0, code 63, each through 1 kOhm
VTEN tens 0 {vdd}
RTEN tens ten 1k
VSGN sgns 0 0
RSGN sgns sgn 1k
VCODE codes 0 {vdd}
RD5 codes d5 1k
RD4 codes d4 1k
RD3 codes d3 1k
RD2 codes d2 1k
RD1 codes d1 1k
RD0 codes d0 1k

* ph0 high in the first half of each period, 5 ns edges as CLK's in the chain
VPH0 ph0s 0 pulse({vdd} 0 {tper/2} {edge} {edge} {tper/2-edge} {tper})
RPH0 ph0s ph0 1k
VPH0B ph0bs 0 pulse(0 {vdd} {tper/2} {edge} {edge} {tper/2-edge} {tper})
RPH0B ph0bs ph0b 1k

* R_inj in series with each amplifier input, the plate's sense path behind: 2.5 kOhm a side to
* its common mode and 0.2 pF a terminal
XDAC vdd 0 idac ten sgn ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate tdac
XINJ 0 inp_plate inn_plate inp inn inject
VCM cm 0 0.3
RSP cm inp_plate 2.5k
RSN cm inn_plate 2.5k
CSP inp_plate 0 0.2p
CSN inn_plate 0 0.2p

.save v(inp) v(inn)

.control
set numdgt=12

* dc injection with ph0 held high, then low
op
let vdc = v(inp) - v(inn)
set vhigh = "$&vdc"
alter vph0 dc = 0
alter vph0b dc = $&vsup
op
let vdc = v(inp) - v(inn)
set vlow = "$&vdc"
alter vph0 dc = $&vsup
alter vph0b dc = 0

* chopped from the operating point with ph0 high
let tstop = nper*tper
let tmax = tper/200
tran $&tmax $&tstop 0 $&tmax

* ends of the phases after the first period, 10 ns before each edge; odd k ends a ph0-high phase
let half = tper/2
let vd = v(inp) - v(inn)
let worst = 0
let k = 3
while k le 2*nper
  let tend = k*half - 10n
  meas tran vend find vd at=$&tend > /dev/null
  if k - 2*floor(k/2) eq 1
    let vref = $vhigh
  else
    let vref = $vlow
  end
  let err = 100*abs(vend - vref)/abs(vref)
  if err gt worst
    let worst = err
  end
  let k = k + 1
end
let high = 1e6*$vhigh
let low = 1e6*$vlow
echo "vdc_high_uv = $&high"
echo "vdc_low_uv = $&low"
echo "chop_err_pct = $&worst"
.endc
.end
