* state: buffers from the SR latch to the pin and to the threshold steering
.subckt state vdd vss q qb out outb state stateb

* out: taper of ~4 from 0.5/1 um to 8/16 um, ~3 ns edges into the 1 pF pin load
xmo1n o1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmo1p o1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3n out o2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* outb
xmb1n b1 q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmb1p b1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3n outb b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3p outb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* state, stateb: one inverter each for the demodulator's steering switches
xms_n state qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_p state qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb_n stateb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_p stateb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends state
