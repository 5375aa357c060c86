* plate bias and IREF mirrors
.subckt bias_plate vdd vss iref iplate ith idac

* reference branch
* lvt unit 24/2 um at 10 uA: pfet_01v8 needs V_SG ~1.3 V at slow_cold, which leaves no
* headroom for the cascode
XM1 x1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 n1 iref x1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 23 kOhm puts the cascode gates 0.23 V below the mirror gates
XRC n1 iref vss sky130_fd_pr__res_high_po w=1 l=70

* plate current, ten units
XM3 x3 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM4 iplate iref x3 vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58

* threshold current
XM5 x5 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6 ith iref x5 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* dac reference
XM7 x7 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM8 idac iref x7 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* wire load (estimate)
CW1 n1 vss 20f
CW2 iref vss 20f
CW3 iplate vss 20f
CW4 ith vss 10f
CW5 idac vss 10f
.ends bias_plate
