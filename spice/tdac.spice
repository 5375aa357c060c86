* tdac: 6-bit bipolar test DAC of shaft-trip, floating current injection across R_inj.
*
* What it does: with test_en = 1, code N = d5..d0 and c = ph0 xor sign = 1,
*   side p: a source pushes N*I_LSB into inp, a matched sink pulls N*I_LSB from inp_plate;
*   side n: a source pushes N*I_LSB into inn_plate, a matched sink pulls N*I_LSB from inn;
* so V(inp)-V(inn) = V(inp_plate)-V(inn_plate) + 2*N*I_LSB*R_inj. c = 0 reverses every
* current (the chop, on ph0: the spinning matrix's edge); sign = 1 inverts the chop.
* 2*I_LSB*R_inj = 3.1 uV (0.1 mT-equivalent at 31 uV/mT) with R_inj = 992 Ohm (inject).
*
* LSB derivation, all ratios of the 10 uA that bias_plate sources into iref_dac:
*   10 uA -> NMOS diode mn0 (20 units) -> mn1 (2 units): 1 uA
*   1 uA  -> PMOS diode mp2 (20 units) -> mp3 (1 unit): 50 nA
*   50 nA -> NMOS reference mnd (32 cell units, cascoded) -> each sink unit 1.5625 nA
*   mnd's line -> mn4 (32 units) 50 nA -> PMOS reference mpd (32 cell units) -> each source unit
*   I_LSB = 10 uA / (10 * 20 * 32) = 1.5625 nA;  R_inj = 3.1 uV / (2 I_LSB) = 992 Ohm.
* Unit cells work in weak inversion (gm/ID ~ 25 /V NMOS, ~17 /V PMOS): the current ratio is
* the count of equal devices, and the mismatch is sigma(VT) * gm/ID: NMOS W/L = 2/12 um
* (24 um2, ~0.75 mV, ~1.9 %), PMOS W/L = 2/20 um (40 um2, ~1.0 mV, ~1.7 %). Bit k is one kit
* device with m = mult = 2^k, so its mismatch draw is that of 2^k units in parallel.
* Cascodes: wide-swing (Sooch) on both sides, the references cascoded alike, so every unit and
* its reference sit at the same V_DS (~4-5 Ut = ~110-130 mV, tracking temperature); an NMOS
* sink output works down to ~0.22 V (the plate's sense common mode is 0.24-0.45 V).
*
* Steering: every cell always carries its current. Per bit and side, the source and the sink
* each go through two NMOS switches to either the amplifier node or the plate node. Bit on:
* source and sink sit on opposite ends of R_inj. Bit off: both sit on the plate node, where
* their (matched) currents cancel. So a cell's drain never moves more than the ~0.2 mV across
* R_inj, nothing has to recharge after a code change or a chop edge, and an off switch sees
* ~0 V across it (no leakage at 120 C). The plate sees only source-sink imbalance, and the
* same imbalance in both chop states (the chop swaps which end of R_inj each current enters, not
* the net current into a side): it is a static offset of a few uV that the spinning and the
* demodulator cancel like the plate offset, not a chopped share of the test voltage. The dac
* bench shows the chopped plate share below 1e-4 % at typical and in 3 mismatch samples.
*
* test_en = 0: the cells' cascode lines go to their off rails (vcn to vss, vcp to vdd), which
* stops every cell, and every cell steers to the plate nodes: no current into inp/inn/inp_plate/
* inn_plate beyond leakage of off devices (0.14 nA in all at 27 C, 3.4 nA at ff 120 C, nearly all
* common-mode into the plate nodes). The unit gate lines (ntop, ptop), the ratio stages and the
* references' cascode bias (vcnr, vcpr) stay biased: the DAC draws ~3.1 uA from vdd plus the
* 10 uA reference out of test mode. Cutting them too would leave ~0.4 ms of enable time (50 nA
* references slewing ~10-30 pF unit-gate lines from the rails). As it is, the cells' s nodes
* charging at test_en's rise kick the unit lines (~20-30 mV), which the 50 nA references restore
* with a ~20-30 us time constant: the injected voltage is within 1 % of final ~80 us after
* test_en rises (typical, hand transient), 10 % after ~25 us.
*
* Ports: vdd vss iref_dac test_en sign ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate

* ---------------------------------------------------------------- logic gates (own, CMOS)
* L = 0.5 um, not the minimum: at ff 120 C a 0.15 um gate leaks ~0.1 uA when off (16 gates
* would draw ~2 uA with test_en = 0); 0.5 um still switches in well under a ns.
.subckt tdac_inv vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wire load (estimate)
CWY y vss 2f
.ends tdac_inv

.subckt tdac_nand2 vdd vss a b y
XMN1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wire load (estimate)
CWY y vss 2f
CWX x vss 1f
.ends tdac_nand2

* one bit's steering controls: a = d.ec (p source and n sink to the amplifier nodes),
* b = d.ecb (p sink and n source to the amplifier nodes); ab, bb their complements
.subckt tdac_bitlogic vdd vss d ec ecb a ab b bb
XNA vdd vss d ec ab tdac_nand2
XIA vdd vss ab a tdac_inv
XNB vdd vss d ecb bb tdac_nand2
XIB vdd vss bb b tdac_inv
.ends tdac_bitlogic

* ---------------------------------------------------------------- unit-cell arrays
* PMOS source cell of mu units: weak-inversion source (W/L 2/20: 40 um2 for ~1.7 % per unit),
* wide-swing cascode (2/2, V_SD of the source ~4-5 Ut), two NMOS steering switches (0.42/1:
* they carry nA and see <= 0.45 V at the sense nodes, so an NMOS is fully on at vdd; the off one
* has ~0.2 mV across it, i.e. a conductance I_off/Ut across R_inj, so L = 1 um, not 0.15 um,
* whose ~0.1 uA off current at ff 120 C would put ~30 kOhm across R_inj).
.subckt tdac_pcell vdd vss vg vc sel selb outa outb mu=1
XMS s vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC o vc s vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA o sel outa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB o selb outb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire load (estimate)
CWS s vss 3f
CWO o vss 3f
.ends tdac_pcell

* NMOS sink cell of mu units: weak-inversion sink (W/L 2/12: 24 um2 for ~1.9 % per unit),
* wide-swing cascode (2/2), two NMOS steering switches.
.subckt tdac_ncell vdd vss vg vc sel selb outa outb mu=1
XMS s vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC o vc s vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA o sel outa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB o selb outb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire load (estimate)
CWS s vss 3f
CWO o vss 3f
.ends tdac_ncell

* ---------------------------------------------------------------- the DAC
.subckt tdac vdd vss iref_dac test_en sign ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate

* ---- enable and chop logic
XIT1 vdd vss test_en tenb tdac_inv
XIT2 vdd vss tenb ten tdac_inv
XIS vdd vss sign signb tdac_inv
* chop select: c = ph0 when sign = 0, ph0b when sign = 1 (transmission-gate mux, L 0.5 as the gates)
XTN1 ph0 signb cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP1 ph0 sign cm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTN2 ph0b sign cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP2 ph0b signb cm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIC1 vdd vss cm cb tdac_inv
XIC2 vdd vss cb c tdac_inv
* gated by test_en: ec = ten.c, ecb = ten.cb (both low out of test mode: every cell to the plate)
XNE1 vdd vss ten c ecn tdac_nand2
XIE1 vdd vss ecn ec tdac_inv
XNE2 vdd vss ten cb ecbn tdac_nand2
XIE2 vdd vss ecbn ecb tdac_inv
XB0 vdd vss d0 ec ecb a0 ab0 b0 bb0 tdac_bitlogic
XB1 vdd vss d1 ec ecb a1 ab1 b1 bb1 tdac_bitlogic
XB2 vdd vss d2 ec ecb a2 ab2 b2 bb2 tdac_bitlogic
XB3 vdd vss d3 ec ecb a3 ab3 b3 bb3 tdac_bitlogic
XB4 vdd vss d4 ec ecb a4 ab4 b4 bb4 tdac_bitlogic
XB5 vdd vss d5 ec ecb a5 ab5 b5 bb5 tdac_bitlogic

* ---- reference: 10 uA in (always on), ratio stages down to the unit lines
* mn0: 20 units of 2/8 um at 500 nA each (moderate inversion, ~0.8 mV sigma VT a unit)
XMN0 iref_dac iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mn1: 2 units -> 1 uA into the PMOS ratio diode
XMN1 pr iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mp2: 20 units of 4/8 um at 50 nA each
XMP2 pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mp3: 1 unit -> 50 nA into the NMOS unit reference; mp5: 20 units -> 1 uA for the NMOS cascode
* bias (1 uA slews its ~6 pF line in ~3 us when test_en rises)
XMP3 ntop pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 vcnr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode bias: diode 20/2 um at 1 uA = 64x the cascodes' current density (2/2 um at
* 1.5625 nA), so the unit sinks keep V_DS ~ Ut ln 64 ~ 4 Ut
XMGN vcnr vcnr vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS unit reference: 32 sink units + cascode, gate line ntop (wide-swing: gate on the cascode's drain)
XMND ndm ntop vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDC ntop vcnr ndm vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mn4: 32 sink units + cascode -> 50 nA out of the PMOS unit reference
XMN4 n4m ntop vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4C ptop vcnr n4m vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS unit reference: 32 source units + cascode, gate line ptop
XMPD pdm ptop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDC ptop vcpr pdm vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS cascode bias: mn7 (2 units of mn0, 1 uA) into a 10/2 um diode: ~128x the cascodes'
* density in weak-to-moderate inversion, V_SD of the unit sources ~4-5 Ut; 1 uA slews the line
XMN7 vcpr iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP vcpr vcpr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The references' cascodes sit on the always-on bias nodes vcnr/vcpr (so ntop/ptop stay put out
* of test mode); the cells' cascode lines vcn/vcp follow them through transmission gates
* (1/0.5 um each: nA load, ~0.5-0.75 V levels need both devices) when test_en = 1, and are
* pulled to their off rails when test_en = 0 (every cell cascode off). L >= 0.5-1 um: in test
* mode these are off beside the lines, where a 0.15 um device leaks ~tens of nA at ff 120 C.
XTGN1 vcnr ten vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP1 vcnr tenb vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGN2 vcpr ten vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP2 vcpr tenb vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF3 vcn tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF6 vcp ten vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- arrays: bit k is 2^k units; sp/kp = side p source/sink, sn/kn = side n source/sink
*  sp: to inp when a (else inp_plate)   kp: from inp when b (else inp_plate)
*  sn: to inn when b (else inn_plate)   kn: from inn when a (else inn_plate)
XSP0 vdd vss ptop vcp a0 ab0 inp inp_plate tdac_pcell mu=1
XSP1 vdd vss ptop vcp a1 ab1 inp inp_plate tdac_pcell mu=2
XSP2 vdd vss ptop vcp a2 ab2 inp inp_plate tdac_pcell mu=4
XSP3 vdd vss ptop vcp a3 ab3 inp inp_plate tdac_pcell mu=8
XSP4 vdd vss ptop vcp a4 ab4 inp inp_plate tdac_pcell mu=16
XSP5 vdd vss ptop vcp a5 ab5 inp inp_plate tdac_pcell mu=32
XKP0 vdd vss ntop vcn b0 bb0 inp inp_plate tdac_ncell mu=1
XKP1 vdd vss ntop vcn b1 bb1 inp inp_plate tdac_ncell mu=2
XKP2 vdd vss ntop vcn b2 bb2 inp inp_plate tdac_ncell mu=4
XKP3 vdd vss ntop vcn b3 bb3 inp inp_plate tdac_ncell mu=8
XKP4 vdd vss ntop vcn b4 bb4 inp inp_plate tdac_ncell mu=16
XKP5 vdd vss ntop vcn b5 bb5 inp inp_plate tdac_ncell mu=32
XSN0 vdd vss ptop vcp b0 bb0 inn inn_plate tdac_pcell mu=1
XSN1 vdd vss ptop vcp b1 bb1 inn inn_plate tdac_pcell mu=2
XSN2 vdd vss ptop vcp b2 bb2 inn inn_plate tdac_pcell mu=4
XSN3 vdd vss ptop vcp b3 bb3 inn inn_plate tdac_pcell mu=8
XSN4 vdd vss ptop vcp b4 bb4 inn inn_plate tdac_pcell mu=16
XSN5 vdd vss ptop vcp b5 bb5 inn inn_plate tdac_pcell mu=32
XKN0 vdd vss ntop vcn a0 ab0 inn inn_plate tdac_ncell mu=1
XKN1 vdd vss ntop vcn a1 ab1 inn inn_plate tdac_ncell mu=2
XKN2 vdd vss ntop vcn a2 ab2 inn inn_plate tdac_ncell mu=4
XKN3 vdd vss ntop vcn a3 ab3 inn inn_plate tdac_ncell mu=8
XKN4 vdd vss ntop vcn a4 ab4 inn inn_plate tdac_ncell mu=16
XKN5 vdd vss ntop vcn a5 ab5 inn inn_plate tdac_ncell mu=32

* wire load (estimate): bias lines run along the arrays, ports to the injection resistors
CW2 pr vss 5f
CW3 ntop vss 20f
CW4 ptop vss 20f
CW5 vcn vss 20f
CW6 vcp vss 20f
CW18 vcnr vss 5f
CW19 vcpr vss 5f
CW7 ndm vss 3f
CW8 n4m vss 3f
CW9 pdm vss 3f
CW10 cm vss 2f
CW11 iref_dac vss 10f
CW12 inp vss 10f
CW13 inp_plate vss 10f
CW14 inn vss 10f
CW15 inn_plate vss 10f
CW16 ec vss 10f
CW17 ecb vss 10f
.ends tdac
