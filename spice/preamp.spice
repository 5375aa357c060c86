* preamp: comparator preamplifier between the demodulator's floating nodes and the StrongARM
.subckt preamp vdd vss a b vbias ap bp

* tail: one copy of bias_cgm's 40/2 unit, ~3.9 uA
xmt tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input pair: 400/1 um each (400 um2), weak inversion at ~2 uA a side; 200 um2 left the
* comparator at 0.83 mV sigma; bulks on the tail in their own n-well: a/b sit at 0.26-0.34 V,
* and the tail keeps its headroom at slow_cold only without body effect
xm1 bp a tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=116 as=116 pd=801.2 ps=801.2
xm2 ap b tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=116 as=116 pd=801.2 ps=801.2

* loads: 231 kOhm (172 um2, 0.16 % mismatch) put the outputs at 0.33-0.58 V and the gain at
* 6.8-9.1 (slow_cold to fast_hot), which divides the StrongARM's offset; more would leave the
* pair 0.2 V at fast_hot
xrla ap vss vss sky130_fd_pr__res_high_po w=0.5 l=345
xrlb bp vss vss sky130_fd_pr__res_high_po w=0.5 l=345

* output capacitors: 1 pF with 231 kOhm (~230 ns) soak up the StrongARM's kick long before it
* could reach a/b through the pair's gate-drain capacitance
xca ap vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcb bp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends preamp
