* spinning-current switch matrix, after "A Highly Sensitive CMOS Digital Hall Sensor for Low
* Magnetic Field Applications", section 3.1
.subckt spin vdd vss ph0 ph0b ph90 ph90b iplate a b c d inp inn

* phase 0 bias, iplate to a
* ~300 Ohm each at slow_cold with the terminal at 0.45-0.75 V, so 100 uA drops <= 60 mV
XN1 iplate ph0 a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 iplate ph0b a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase 0 return, c to vss
* the nmos conducts alone here, the pmos keeps the injected charge symmetric
XN2 c ph0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 c ph0b vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 90 bias, iplate to b
XN3 iplate ph90 b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 iplate ph90b b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase 90 return, d to vss
XN4 d ph90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 d ph90b vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 0 sense, b to inp and d to inn
* minimum width for the least switching charge, since no dc current flows
XN5 b ph0 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 b ph0b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 d ph0 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 d ph0b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 90 sense, a to inp and c to inn
* Sense a-c, not c-a. The Hall voltage then changes sign between the phases and the plate
* offset does not.
XN7 a ph90 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 a ph90b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 c ph90 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 c ph90b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load (estimate)
CWA a vss 15f
CWB b vss 15f
CWC c vss 15f
CWD d vss 15f
CWI iplate vss 20f
CWP inp vss 10f
CWN inn vss 10f
.ends spin
