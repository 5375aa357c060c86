* constant-gm bias with start-up
.subckt bias_cgm vdd vss vbn vbp

* beta multiplier
* unit 40/2 um at gm/ID 16 /V (0.10 uA/um); every amplifier PMOS copies its density
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* four units, bulk on its own source so no body effect enters c
xmp2 vbn vbp ns ns sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
* R_B ~21 kOhm, the width of the amplifier loads
xrb vdd ns vss sky130_fd_pr__res_high_po w=1.41 l=90
* L = 8 um holds c within 1 % over supply (2.5 % at L = 2)
xmn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* always-on pull-up of 0.27 uA, two in series because L = 20 um is the longest pfet bin
xms1a sx vss sy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1b sy vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* copy of mn3, holds sx near vss once the cell runs
xms2 sx vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pulls vbp down while sx is high
xms3 vbp sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load (estimate)
csx sx vss 2f
csy sy vss 1f

* wire load (estimate)
cvbp vbp vss 10f
cvbn vbn vss 5f
cns ns vss 3f
.ends bias_cgm
