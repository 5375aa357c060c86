* latch: StrongARM decision and the SR latch that holds the chip's state
.subckt latch vdd vss a b strobe rstb q qb

* strobe inverter
xmis_n stb strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmis_p stb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm
* tail 4/0.5 um holds the integration current to ~0.1-0.3 mA
xmt tail stb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair 80/0.5 um (40 um2): ~1.5 mV of offset, divided by the preamplifier's gain of 7-9;
* the preamplifier's 1 pF outputs take its larger kick
xm1 xa a tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
xm2 xb b tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
* cross-coupled pairs 8/0.5 and 2/0.5 um: 16/1 um PMOS made slow_cold 78 ns instead of 34 ns
xm3 oa ob xa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 ob oa xb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 oa ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 ob oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 xa stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 xb stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 oa stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 ob stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset, active low: rst_n = NAND(oa, rstb), set_n = NAND(ob, rstb)
* weak long NMOS against strong PMOS: they switch above ~1 V, past the common-mode rise of oa/ob
* (~VTN) that comes before regeneration; both are NANDs so that oa and ob see equal loads
xmio_an rst_n oa rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmio_as rn rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmio_ap rst_n oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmio_ar rst_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmio_bn set_n ob sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmio_bs sn rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmio_bp set_n ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmio_br set_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch: srq = NAND(set_n, srqb), srqb = NAND(rst_n, srq, rstb), so rstb low forces q = 0
xmsq_p1 srq set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq_p2 srq srqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq_n1 srq set_n nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq_n2 nq srqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_p1 srqb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_p2 srqb srq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_p3 srqb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_n1 srqb rst_n nqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_n2 nqb srq nqc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_n3 nqc rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* state holders, 100 fF each, against a solver flip: at the chain's tolerances the 2 fF latch
* swapped within one accepted time step at a clock edge with no set or reset asserted (steps,
* slow_cold, one of 40 samples), and the same sample was clean with trtol = 1 or reltol = 1e-5,
* which double the chain's CPU (doc/design-notes.md, entries 33 and 48)
xc_hq srq vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_hqb srqb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* outputs: q = NOT srqb, qb = NOT srq
xmoq_n q srqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoq_p q srqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoqb_n qb srq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoqb_p qb srq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends latch
