* two-finger pair and a resistor, extracted by Magic (hand-written case)
.subckt pair d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.29 as=2.9 ps=20.1 w=40 l=2
X1 s g d b sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.1 as=5.8 ps=40.29 w=40 l=2
X2 d g s b sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.29 as=5.8 ps=40.29 w=40 l=1
X3 d vss vss sky130_fd_pr__res_high_po_1p41 l=12.25
Cw0 d s 1.5e-15
.ends pair
