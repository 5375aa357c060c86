* latch: StrongARM comparator with a large-area PMOS input pair, then an SR latch that holds
* the decision (the chip's state) while the StrongARM resets.
*   strobe high = evaluate, strobe low = reset (outputs oa, ob and nodes xa, xb at vss).
*   q = 1 if V(a) > V(b) at strobe's rising edge; q holds through the reset.
* Ports: vdd vss a b strobe q qb. Inputs a, b sit at 0.15-0.45 V common mode (floating top
* plates of the demodulator's 10 pF capacitors): PMOS input pair, bodies at vdd.
* No static current: in reset the tail is off and every node of the StrongARM is at vss; after a
* decision the winning side's NMOS is off and the losing side's PMOS is off.
* Offset: the kit's pfet_01v8 gives sigma(VT) = 5.86 mV*um/sqrt(WL) per device (8.3 mV*um for
* a pair), so the pair alone needs WL >= 140 um2 for 0.7 mV; the cross-coupled pairs add their
* own offset divided by the integration gain (gm/I of the pair times |VTP|). Input pair 200/1 um
* (200 um2, W/L = 200 so it integrates in moderate inversion at high gm/I): 0.59 mV from the
* pair; the cross-coupled pairs are kept small (8/0.5 and 2/0.5 um) for regeneration speed.
* Measured (scratch offset ramp, 20 mismatch samples, slow_cold): sigma 0.64 mV.
* Input capacitance in reset (differential, per side, with wire): 0.30-0.32 pF over the three
* corners (scratch ramp bench): it counts in the demodulator's C_par (k = C/(C + C_par)).
* SR latch: NAND pair on nodes srq, srqb (q = srq, qb = srqb through one inverter each, so the
* latch nodes carry equal loads whatever hangs on q and qb). A bench sets the state by
*   .ic v(X.srq)=0 v(X.srqb)={vdd}      (q = 0; X is the latch instance's full path)
* Defined start (q = 0):
*   - silicon: c_por0 (srq to vss) and c_por1 (srqb to vdd), 20 fF each, make srq lag and srqb
*     follow a rising supply, so the NAND latch powers up with q = 0;
*   - ngspice: a DC operating point has no supply ramp and the metastable root of a symmetric
*     latch is a valid DC solution, so the .nodeset below starts the Newton iteration on the
*     q = 0 side; it only guides the operating point (a bench's .ic on srq/srqb overrides it).
.subckt latch vdd vss a b strobe q qb

* ---- strobe inverter: stb low = evaluate (tail on, resets off)
* drives the tail gate (2 um2) and four reset gates: a 1/2 um inverter switches it in < 0.3 ns
xmis_n stb strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmis_p stb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- StrongARM
* tail: W/L 4/0.5 limits the integration current to ~0.1-0.3 mA, which keeps the input pair in
* moderate inversion (high gm/I: more integration gain against the latch pairs' offset)
xmt tail stb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: 200/1 um (200 um2, 20 fingers of 10 um) for offset (0.59 mV for the pair at the
* kit's A_VT); W/L = 200 keeps gm/I high at the tail's current (integration gain against the
* cross-coupled pairs' offset). The b-side drain xb charges faster when V(a) > V(b).
xm1 xa a tail vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=400.6 ps=400.6
xm2 xb b tail vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=400.6 ps=400.6
* cross-coupled PMOS: sources on the integrating nodes; 8/0.5 um: 16/1 um (4x the gate cap on
* oa/ob) made the slow_cold decision 78 ns instead of 34 ns
xm3 oa ob xa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 ob oa xb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled NMOS: 2/0.5 um; they act last, after the integration and PMOS gain
xm5 oa ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 ob oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches: 1/0.15 um discharge ~0.2 pF per node in a few ns; equal on both sides
xmr1 xa stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 xb stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 oa stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 ob stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output inverters (active-low set/reset): weak long NMOS, strong PMOS, so they switch
* only above ~1 V, above the common-mode rise of oa/ob (~VTN) before the latch regenerates
xmio_an rst_n oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmio_ap rst_n oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmio_bn set_n ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmio_bp set_n ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- SR latch (NAND pair): srq = NAND(set_n, srqb), srqb = NAND(rst_n, srq)
* 1 um devices: each node drives one NAND input and one output inverter (~5 fF)
xmsq_p1 srq set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq_p2 srq srqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq_n1 srq set_n nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq_n2 nq srqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_p1 srqb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_p2 srqb srq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_n1 srqb rst_n nqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_n2 nqb srq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-up asymmetry (see header): 3x3 um MIM, ~20 fF each
xc_por0 srq vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_por1 srqb vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.nodeset v(srq)=0 v(srqb)=1.5

* ---- output inverters: q = NOT srqb = srq, qb = NOT srq = srqb; 1/2 um drive the state
* buffers' first gates (~10 fF) in well under 1 ns
xmoq_n q srqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoq_p q srqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoqb_n qb srq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoqb_p qb srq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load (estimate)
cw_a a vss 10f
cw_b b vss 10f
cw_st strobe vss 3f
cw_stb stb vss 3f
cw_tail tail vss 5f
cw_xa xa vss 3f
cw_xb xb vss 3f
cw_oa oa vss 2f
cw_ob ob vss 2f
cw_rn rst_n vss 2f
cw_sn set_n vss 2f
cw_sq srq vss 2f
cw_sqb srqb vss 2f
cw_q q vss 3f
cw_qb qb vss 3f
.ends latch
