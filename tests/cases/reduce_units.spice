* a three-unit bit, a lone switch and two dummies, extracted by Magic (hand-written case)
.subckt bit vdd s o sel out
X0 s g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=20
X1 vdd g s vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=20
X2 s g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=1.16 ps=8.58 w=2 l=20
X3 o sel out vdd sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=1
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=1.9k ps=2.3k w=2 l=20
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
Cw0 s o 1.5e-15
.ends bit
