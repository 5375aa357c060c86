* ina: two resistively loaded PMOS differential pairs, outp - outn = A (inp - inn), A ~ 60.
* Every PMOS is a copy of bias_cgm's unit mp1 (W/L = 40/2, ~4 uA at typical, gm/ID ~16 /V):
* the tails mirror mp1 from vbias (= bias_cgm vbp) and each pair device runs at mp1's current
* density, so gm = N c / R_B and A = (N1 c R_L1 / R_B)(N2 c R_L2 / R_B): a resistor ratio
* (c = gm(mp1) R_B ~1.3, see bias_cgm).
* Stage 1: N1 = 14 units a side (54 uA at typical); R_L1 to vss keeps its output common mode
* low (0.33 V = A1 / (gm/ID)) for the PMOS stage 2. Stage 2: N2 = 9 units a side (35 uA).
* Typical: A = 61.1 (5.31 x 11.5), output common mode 0.73 V, 177 uA (bench/ina.spice).
* Bandwidth: C_B (two MIM halves, plates swapped for symmetry) across the stage-1 outputs sets
* the dominant pole 1/(2 pi R_L1 2 C_B) ~280 kHz; the stage-2 pole with the demodulator's 10 pF
* (clamp phase) lies near 0.7 MHz. Pair bulks are tied to their sources (own n-wells): no body
* effect in gm.
* Sizes from build/sizing/pfet_01v8_tt.csv (sizing/gmid.py, tt, 27 C; L = 2: gm/ID 16 /V at
* ID/W 0.10 uA/um, gm/gds ~540).
.subckt ina vdd vss inp inn outp outn vbias
* ---- stage 1 ----
* tail: 28 units (1120/2), 108 uA; its VSD is 0.15 V at slow_cold with the input CM at 0.3 V.
xmt1 t1 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1120 l=2 nf=28 ad=324.8 as=324.8 pd=2240.58 ps=2240.58
* input pair: 14 units each (560/2), 54 uA, gm 0.86 mS: 2 x 4kT(0.78)/gm is ~5.5 nV/rtHz of the
* 6.8 nV/rtHz input noise; W x L = 1120 um2 each keeps 1/f noise at 50 kHz low (L = 1 with
* 308 um2 gave 7.9 nV/rtHz) and matches.
xm1a o1n inp t1 t1 sky130_fd_pr__pfet_01v8 w=560 l=2 nf=14 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xm1b o1p inn t1 t1 sky130_fd_pr__pfet_01v8 w=560 l=2 nf=14 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
* R_L1 ~6.1 kOhm: A1 = 5.3 (gm1 R_L1 less gds); res_high_po w = 1.41 as R_B, so A1 tracks R_L1/R_B.
xrl1a o1n vss vss sky130_fd_pr__res_high_po w=1.41 l=25.7
xrl1b o1p vss vss sky130_fd_pr__res_high_po w=1.41 l=25.7
* C_B: bandwidth capacitor, 2 x 22 pF MIM (105 x 105 um) in parallel across o1p/o1n, c0 swapped.
xcb1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=105 l=105
xcb2 o1n o1p sky130_fd_pr__cap_mim_m3_1 w=105 l=105
* ---- stage 2 ----
* tail: 18 units (720/2), 69 uA.
xmt2 t2 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=2 nf=18 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
* pair: 9 units each (360/2), 35 uA, gm 0.55 mS; input CM = stage-1 output CM (0.25-0.43 V).
xm2a outn o1p t2 t2 sky130_fd_pr__pfet_01v8 w=360 l=2 nf=9 ad=104.4 as=104.4 pd=720.58 ps=720.58
xm2b outp o1n t2 t2 sky130_fd_pr__pfet_01v8 w=360 l=2 nf=9 ad=104.4 as=104.4 pd=720.58 ps=720.58
* R_L2 ~21 kOhm: A2 = 11.5; sets the output common mode 0.73 V (0.55-0.93 V over corners).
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
