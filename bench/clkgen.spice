clkgen block bench: T_d, non-overlap, strobe delay and clamp lead
.include ../spice/clkgen.spice
.include ../spice/latch.spice

vdd vdd 0 {vdd}

* clock, 5 ns edges through 1 kOhm, rising at 1, 11 and 21 us
vclk clks 0 pulse(0 {vdd} 1u 5n 5n 4.995u 10u)
vclkb clkbs 0 pulse({vdd} 0 1u 5n 5n 4.995u 10u)
rclk clks clk 1k
rclkb clkbs clkb 1k

xdut vdd 0 clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe clkgen

* switch gates as loads, channels at the signal level
vsig sig 0 0.6
vcl cl 0 0.3
* ph0 / ph0b loads
xl0n1 sig ph0 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0n2 sig ph0 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0n3 sig ph0 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0n4 sig ph0 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0d sig ph0 sig 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl0p1 sig ph0b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0p2 sig ph0b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0p3 sig ph0b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0p4 sig ph0b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0e sig ph0b sig vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ph90 / ph90b loads
xl9n1 sig ph90 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9n2 sig ph90 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9n3 sig ph90 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9n4 sig ph90 sig 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9d sig ph90 sig 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl9p1 sig ph90b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9p2 sig ph90b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9p3 sig ph90b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9p4 sig ph90b sig vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9e sig ph90b sig vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* clamp / clampb loads
xlc1 cl clamp cl 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2 cl clamp cl 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcb1 cl clampb cl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcb2 cl clampb cl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* strobe load, the latch on its own supply
vddl vddl 0 {vdd}
vla la 0 0.3005
vlb lb 0 0.2995
xlat vddl 0 la lb strobe vddl q qb latch

.save v(vdd) v(clk) v(ph0) v(ph90) v(clamp) v(strobe) v(ph0b) v(ph90b) v(clampb) i(vdd)
.control
tran 0.1n 22u

* crossings at vdd/2 in the second period
let vh = v(vdd)[0]/2
meas tran tck_r when v(clk)=$&vh rise=2 > /dev/null
meas tran tck_f when v(clk)=$&vh fall=2 > /dev/null
meas tran t0_r when v(ph0)=$&vh rise=2 > /dev/null
meas tran t0_f when v(ph0)=$&vh fall=2 > /dev/null
meas tran t9_r when v(ph90)=$&vh rise=2 > /dev/null
meas tran t9_f when v(ph90)=$&vh fall=2 > /dev/null
meas tran tcl_f when v(clamp)=$&vh fall=2 > /dev/null
meas tran tst_r when v(strobe)=$&vh rise=2 > /dev/null
meas tran iavg avg i(vdd) from=1u to=21u > /dev/null

let td = 1e9*(t0_r - tck_r)
let td90 = 1e9*(t9_r - tck_f)
let g1 = 1e9*(t9_r - t0_f)
let g2 = 1e9*(t0_r - t9_f)
let nov = (g1 + g2 - abs(g1 - g2))/2
let sd = 1e9*(tst_r - tck_f)
let cll = 1e9*(t9_f - tcl_f)
let idd = -1e6*iavg
echo "td_ns = $&td"
echo "td90_ns = $&td90"
echo "nonoverlap_ns = $&nov"
echo "strobe_delay_ns = $&sd"
echo "clamp_lead_ns = $&cll"
echo "idd_ua = $&idd"
.endc
.end
