* hall_afe: shaft-trip analog front end, every block of the chain
.subckt hall_afe vdd vss clk clkb iref a b c d test_en sign d5 d4 d3 d2 d1 d0 out

* bias and clocks
xbp vdd vss iref iplate ith idac bias_plate
xcgm vdd vss vbn vbp bias_cgm
xcg vdd vss clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe clkgen
xpor vdd vss vbp clamp rstb por

* plate, test injection
xsp vdd vss ph0 ph0b ph90 ph90b iplate a b c d inp_plate inn_plate spin
xdac vdd vss idac test_en sign ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate tdac
xinj vss inp_plate inn_plate inp inn inject

* amplifier and demodulator, decision, state
xcore vdd vss inp inn vbp clamp state stateb ith outp outn da db core
xpre vdd vss da db vbp pa pb preamp
xlt vdd vss pa pb strobe rstb q qb latch
xst vdd vss q qb out outb state stateb state
.ends hall_afe
