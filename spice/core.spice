* core: amplifier and clamped high-pass-filter demodulator with a state-steered threshold, after
* "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field Applications", section 3.2
.subckt core vdd vss inp inn vbias clamp state stateb ith outp outn a b

* amplifier stage 1
* 28 units of bias_cgm's mp1, V_SD 0.15 V at slow_cold with the input at 0.3 V
xmt1 t1 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1120 l=2 nf=28 ad=324.8 as=324.8 pd=2240.58 ps=2240.58
* 14 units a side, 1120 um2 for low 1/f noise at 50 kHz, bulk on source
xm1a o1n inp t1 t1 sky130_fd_pr__pfet_01v8 w=560 l=2 nf=14 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xm1b o1p inn t1 t1 sky130_fd_pr__pfet_01v8 w=560 l=2 nf=14 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
* R_L1 ~6.2 kOhm to vss, A1 = 5.3 and an output at 0.33 V for the pmos stage 2
* drawn as two segments, each with its own heads: 2 x 12.25 um is the 6197 Ohm of one 25.7 um bar
xrl1a1 o1n rl1a vss sky130_fd_pr__res_high_po w=1.41 l=12.25
xrl1a2 rl1a vss vss sky130_fd_pr__res_high_po w=1.41 l=12.25
xrl1b1 o1p rl1b vss sky130_fd_pr__res_high_po w=1.41 l=12.25
xrl1b2 rl1b vss vss sky130_fd_pr__res_high_po w=1.41 l=12.25
* C_B 2 x 22 pF with plates swapped, dominant pole ~280 kHz
xcb1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=105 l=105
xcb2 o1n o1p sky130_fd_pr__cap_mim_m3_1 w=105 l=105

* amplifier stage 2
* 18 units
xmt2 t2 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=2 nf=18 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
* 9 units a side
xm2a outn o1p t2 t2 sky130_fd_pr__pfet_01v8 w=360 l=2 nf=9 ad=104.4 as=104.4 pd=720.58 ps=720.58
xm2b outp o1n t2 t2 sky130_fd_pr__pfet_01v8 w=360 l=2 nf=9 ad=104.4 as=104.4 pd=720.58 ps=720.58
* R_L2 ~21 kOhm, A2 = 11.5 and an output at 0.73 V, four segments of 21.67 um
xrl2a1 outn rl2a1 vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2a2 rl2a1 rl2a2 vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2a3 rl2a2 rl2a3 vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2a4 rl2a3 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2b1 outp rl2b1 vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2b2 rl2b1 rl2b2 vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2b3 rl2b2 rl2b3 vss sky130_fd_pr__res_high_po w=1.41 l=21.67
xrl2b4 rl2b3 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.67

* demodulator C1, C2: 10 pF, top plate on the floating side
xc1 a outp sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xc2 b outn sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* clamp switches: smallest width for the least injected charge (~1 fC, equal on both sides)
* drawn in pairs sharing p (q) with 0.45 um end strips, so both gate contacts fit on one side
xms1 a clamp p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.45 as=0.225 pd=2.9 ps=1.45
xms2 b clamp q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.45 as=0.225 pd=2.9 ps=1.45

* steering: in series with the current source, so their on-resistance stays out of V_th
xms3 ith state p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.45 as=0.225 pd=2.9 ps=1.45
xms4 ith stateb q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.45 as=0.225 pd=2.9 ps=1.45

* threshold R1, R2: 10 uA x ~655 Ohm = 6.6 mV (head ~160 Ohm, body ~495 Ohm), B_OP 2.0 mT with
* k ~0.88 against the preamplifier's input capacitance
xr1 p cm vss sky130_fd_pr__res_high_po w=2 l=2.8
xr2 q cm vss sky130_fd_pr__res_high_po w=2 l=2.8
* common mode R3 || R4: 32 kOhm, 0.3 V for the pmos preamplifier, four segments of 15.27 um each
xr3a cm r3a vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr3c r3b r3c vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr3d r3c vss vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr4a cm r4a vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr4b r4a r4b vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr4c r4b r4c vss sky130_fd_pr__res_high_po w=0.35 l=15.27
xr4d r4c vss vss sky130_fd_pr__res_high_po w=0.35 l=15.27
.ends core
