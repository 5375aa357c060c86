* hall_afe: the shaft-trip analog front end, every block of the chain (top level).
* Included by every whole-chain deck; never listed as a cell (its leaves are).
*   bias_plate -> spin -> (inject <- tdac) -> ina -> demod -> latch -> state -> out
*   bias_cgm biases ina; clkgen makes the delayed phases, the clamp and the strobe.
.subckt hall_afe vdd vss clk clkb iref a b c d test_en sign d5 d4 d3 d2 d1 d0 out
xbp vdd vss iref iplate ith idac bias_plate
xcg vdd vss clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe clkgen
xsp vdd vss ph0 ph0b ph90 ph90b iplate a b c d inp_plate inn_plate spin
xdac vdd vss idac test_en sign ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate tdac
xinj vss inp_plate inn_plate inp inn inject
xcgm vdd vss vbn vbp bias_cgm
xina vdd vss inp inn outp outn vbp ina
xdm vdd vss outp outn da db clamp clampb state stateb ith demod
xlt vdd vss da db strobe q qb latch
xst vdd vss q qb out outb state stateb state
.ends hall_afe
