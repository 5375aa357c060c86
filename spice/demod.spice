* demod: clamped high-pass-filter demodulator with a state-steered threshold, after "A Highly
* Sensitive CMOS Digital Hall Sensor for Low Magnetic Field Applications", section 3.2
.subckt demod vdd vss ina_p ina_n a b clamp clampb state stateb ith

* C1, C2: 10 pF, top plate on the floating latch side
XC1 a ina_p sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XC2 b ina_n sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
* bottom-plate parasitic (estimate, 0.03 fF/um2)
CBP1 ina_p vss 150f
CBP2 ina_n vss 150f

* clamp switches M1, M2: smallest width for the least injected charge (~1 fC, equal on both sides)
XM1 a clamp p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 b clamp q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering M3, M4: in series with a current source, so their on-resistance stays out of V_th
XM3 ith state p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ith stateb q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold R1, R2: 10 uA x ~690 Ohm = 6.9 mV (head ~160 Ohm, body ~530 Ohm), B_OP 2.0 mT with
* k ~0.93 against the preamplifier's input capacitance
XR1 p cm vss sky130_fd_pr__res_high_po w=2 l=3.0
XR2 q cm vss sky130_fd_pr__res_high_po w=2 l=3.0
* common mode R3 || R4: 30 kOhm, 0.3 V for the PMOS preamplifier
XR3 cm vss vss sky130_fd_pr__res_high_po w=0.35 l=64
XR4 cm vss vss sky130_fd_pr__res_high_po w=0.35 l=64

* wire load (estimate)
CWA a vss 20f
CWB b vss 20f
CWP p vss 10f
CWQ q vss 10f
CWI ith vss 10f
.ends demod
