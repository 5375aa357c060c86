* power-on reset: ready a set time after the bias cell runs from a high enough supply, and
* rstb released at the next rise of clamp, so the first decision's clamp phase starts after it
* L = 0.5 um gates, as every device that sits off here: 0.15 um leaks ~0.1 uA at fast_hot
.subckt por_inv vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends por_inv

.subckt por_nand2 vdd vss a b y
xmna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends por_nand2

.subckt por vdd vss vbias clamp rstb

* supply detector
* 0.13-0.16 uA from the bias cell over the corners (a 1/8 copy spreads 1.75x)
xmref reftop vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off once ready is high; L = 0.5 um because a 0.15 um pfet leaks 0.18 uA at fast_hot
xmrefsw ref ready reftop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrefn ref ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sink of twice the reference
xmsink1 replica ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsink2 replica ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* A quarter of xmref's W/L needs about 0.2 V more gate drive than the bias cell, so the sink has
* headroom only from 1.15 V (fast_hot) to 1.36 V (slow_cold) up, where the bias cell already runs
* at more than half its current. Keep the width of xmref: a 0.42 um replica is the stronger one
* at -40 C while the bias cell is starved, and gave a false ok near 1 V.
xmreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ok once the replica carries more than the reference
xmokp ok replica vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmokn ok ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds ok high once the detector is off, so the okb inverter never floats
xmokh ok hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmokbn okb ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmokbp okb ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer
* 0.13-0.16 uA into 0.9 pF, about 5 us from ok to the trip point
xmtimer timer vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* tens of uA against the timer and the bias cell's start-up kick
xmclamp timer okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trip inverter and regenerative pull-up
* trips at 0.69 V (slow_cold) to 1.03 V (fast_hot); the weak NMOS holds the crowbar current
* to 3.6 uA (fast_hot) while the timer ramps through it
xmtripn hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtripp hold timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlatch timer hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ready driver
* NMOS the stronger side, so ready stays low while the supply is below the thresholds
xmoutn ready hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutp ready hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* release on clamp: a decision taken on a clamp phase that began during the bias cell's and the
* amplifier's start-up read +22 mV where -23 mV was due (typical, CLK first rising at 2.5 us).
* arm sets while clamp is low and ready high, rstb at the next rise of clamp; ready low clears
* both. Static gates only: the kit's dfrtp_1 in this place glitched its output low in ngspice
* and reset the state latch.
xiclamp vdd vss clamp clampb por_inv
xnarm vdd vss ready clampb arm_set por_nand2
xnarmq vdd vss arm_set armb arm por_nand2
xnarmb vdd vss arm ready armb por_nand2
xnrel vdd vss arm clamp rel_set por_nand2
xnrelq vdd vss rel_set relb rstb por_nand2
xnrelb vdd vss rstb ready relb por_nand2
* 100 fF on the release latch for the reason given at the state latch (spice/latch.spice)
xc_rel rstb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_relb relb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends por
