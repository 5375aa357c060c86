* bias_plate: IREF distribution and the Hall-plate bias current (shaft-trip).
* The bench sinks IREF = 10 uA out of pin iref. A cascoded PMOS mirror copies it:
*   iplate = 10 x IREF (plate bias, 100 uA), ith = 1 x IREF (threshold current of demod),
*   idac = 1 x IREF (reference of the test DAC).
* Every copy is a ratio of IREF, so the plate current, the threshold current and the DAC
* LSB all track IREF: B_OP ~ R_th / (S_I R_ref-free), test trip ~ R_inj / S_I.
* Cascode bias: the reference current also flows through rc, which puts the cascode gates
* (iref) I*rc = 0.23 V below the mirror gates (n1): each mirror device keeps
* V_SD ~ 0.2 V and an output needs only ~0.4 V (headroom budget <= 0.55 V).
* Unit device: pfet_01v8_lvt W = 24 um, L = 2 um at 10 uA (0.42 uA/um): gm/ID ~ 11 /V, gm/gds
* ~130 (sizing/gmid.py, build/sizing/pfet_01v8_lvt_tt.csv: 0.32 uA/um at gm/ID 10),
* V_SD,sat ~ 0.15 V; long L for r_out and matching. The lvt device keeps V_SG near 0.8 V at
* slow_cold (pfet_01v8 needs ~1.3 V there, which leaves no room for the cascode).
.subckt bias_plate vdd vss iref iplate ith idac
* reference branch: mirror device, cascode, cascode-bias resistor
XM1 x1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 n1 iref x1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* rc: 23 kOhm res_high_po (w 1 um, ~325 ohm/sq), 10 uA x 23 kOhm = 0.23 V of cascode margin
XRC n1 iref vss sky130_fd_pr__res_high_po w=1 l=70
* plate current: ten units side by side (W = 10 x 24 um), cascoded
XM3 x3 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM4 iplate iref x3 vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
* threshold current for demod: one unit, cascoded
XM5 x5 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6 ith iref x5 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* DAC reference: one unit, cascoded
XM7 x7 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM8 idac iref x7 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* wire load (estimate)
CW1 n1 vss 20f
CW2 iref vss 20f
CW3 iplate vss 20f
CW4 ith vss 10f
CW5 idac vss 10f
.ends bias_plate
