* two resistively loaded pmos pairs, A ~ 60 as a resistor ratio
.subckt ina vdd vss inp inn outp outn vbias

* stage 1
* 28 units of bias_cgm's mp1, V_SD 0.15 V at slow_cold with the input at 0.3 V
xmt1 t1 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1120 l=2 nf=28 ad=324.8 as=324.8 pd=2240.58 ps=2240.58
* 14 units a side, 1120 um2 for low 1/f noise at 50 kHz, bulk on source
xm1a o1n inp t1 t1 sky130_fd_pr__pfet_01v8 w=560 l=2 nf=14 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xm1b o1p inn t1 t1 sky130_fd_pr__pfet_01v8 w=560 l=2 nf=14 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
* R_L1 ~6.1 kOhm to vss, A1 = 5.3 and an output at 0.33 V for the pmos stage 2
xrl1a o1n vss vss sky130_fd_pr__res_high_po w=1.41 l=25.7
xrl1b o1p vss vss sky130_fd_pr__res_high_po w=1.41 l=25.7
* C_B 2 x 22 pF with plates swapped, dominant pole ~280 kHz
xcb1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=105 l=105
xcb2 o1n o1p sky130_fd_pr__cap_mim_m3_1 w=105 l=105

* stage 2
* 18 units
xmt2 t2 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=2 nf=18 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
* 9 units a side
xm2a outn o1p t2 t2 sky130_fd_pr__pfet_01v8 w=360 l=2 nf=9 ad=104.4 as=104.4 pd=720.58 ps=720.58
xm2b outp o1n t2 t2 sky130_fd_pr__pfet_01v8 w=360 l=2 nf=9 ad=104.4 as=104.4 pd=720.58 ps=720.58
* R_L2 ~21 kOhm, A2 = 11.5 and an output at 0.73 V
xrl2a outn vss vss sky130_fd_pr__res_high_po w=1.41 l=90.3
xrl2b outp vss vss sky130_fd_pr__res_high_po w=1.41 l=90.3

* wire load (estimate)
ct1 t1 vss 20f
ct2 t2 vss 15f
co1p o1p vss 20f
co1n o1n vss 20f
coutp outp vss 10f
coutn outn vss 10f
cinp inp vss 10f
cinn inn vss 10f
cvb vbias vss 20f
.ends ina
