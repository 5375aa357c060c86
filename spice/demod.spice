* demod: clamped high-pass-filter demodulator with a state-steered threshold (shaft-trip).
* "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field Applications",
* section 3.2, Figure 4 and equations (6)-(7):
*   clamp phase (phase 90, clamp high): a and b are tied to the threshold nodes p and q,
*     V(a)-V(b) = +V_th (state = 1) or -V_th (state = 0), while C1 and C2 store the
*     amplifier's phase-90 output (offsets included).
*   evaluate phase (phase 0, clamp open): a and b float; the charge on C1, C2 is kept, so
*     V(a)-V(b) = V_th(state) + 2 k A V_H, k = C/(C + C_a) ~ 0.96, and offsets cancel.
* V_th = I_th x R1 (or R2): I_th is a mirror of IREF (from bias_plate), R1, R2 res_high_po,
* so B_OP ~ R1/S_I with A a resistor ratio. The state steers I_th into R1 or R2; it changes
* only right after the strobe, while the clamp is open, so a and b never see the step.
* R3 || R4 set the latch input common mode: 10 uA x ~30 kOhm ~ 0.3 V (PMOS-input latch).
.subckt demod vdd vss ina_p ina_n a b clamp clampb state stateb ith
* C1, C2: 10 pF cap_mim_m3_1 (70.5 um square, 2 fF/um2), top plate (c0) on the latch side,
* where the floating node must see the least parasitic; 10 pF per the reference, section 3.2.
XC1 a ina_p sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XC2 b ina_n sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
* bottom-plate (metal3) parasitic to substrate, estimate 0.03 fF/um2 x 5000 um2
CBP1 ina_p vss 150f
CBP2 ina_n vss 150f
* clamp switches M1, M2: NMOS at ~0.3 V with V_GS ~ 1.5 V, R_on ~ 1 kOhm; smallest width
* for the least injected charge (~1 fC, 0.1 mV common mode on 10 pF, equal on both sides)
XM1 a clamp p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 b clamp q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering M3, M4: I_th into p (state 1: V(p) > V(q)) or into q (state 0); they sit in
* series with a current source, so their on-resistance does not enter V_th
XM3 ith state p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ith stateb q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold resistors R1, R2: 10 uA x ~720 Ohm = 7.2 mV (B_OP = 2.0 mT at A = 60, k = 0.96);
* w = 2 um, l = 3.2 um res_high_po (head ~160 Ohm + body ~560 Ohm)
XR1 p cm vss sky130_fd_pr__res_high_po w=2 l=3.2
XR2 q cm vss sky130_fd_pr__res_high_po w=2 l=3.2
* common-mode resistors R3 || R4: 2 x 60 kOhm (w 0.35, ~930 ohm/um) = 30 kOhm, 0.3 V
XR3 cm vss vss sky130_fd_pr__res_high_po w=0.35 l=64
XR4 cm vss vss sky130_fd_pr__res_high_po w=0.35 l=64
* wire load (estimate)
CWA a vss 20f
CWB b vss 20f
CWP p vss 10f
CWQ q vss 10f
CWI ith vss 10f
.ends demod
