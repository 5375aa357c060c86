* 6-bit bipolar test DAC, floating injection across R_inj

* logic gates
* L = 0.5 um because a 0.15 um gate leaks ~0.1 uA at ff 120 C
.subckt tdac_inv vdd vss a y
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tdac_inv

.subckt tdac_nand2 vdd vss a b y
XMN1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tdac_nand2

* steering of one bit, a = d.ec and b = d.ecb
.subckt tdac_bitlogic vdd vss d ec ecb a ab b bb
XNA vdd vss d ec ab tdac_nand2
XIA vdd vss ab a tdac_inv
XNB vdd vss d ecb bb tdac_nand2
XIB vdd vss bb b tdac_inv
.ends tdac_bitlogic

* pmos source cell of mu units
.subckt tdac_pcell vdd vss vg vc sel selb outa outb mu=1
* 40 um2 for ~1.7 % a unit in weak inversion
* m and mult both set, so bit k is one kit device with the mismatch draw of 2^k units
XMS s vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC o vc s vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 1 um because the off switch sits across R_inj, where a 0.15 um one leaks ~0.1 uA at
* ff 120 C (~30 kOhm)
XSA o sel outa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB o selb outb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tdac_pcell

* nmos sink cell of mu units
.subckt tdac_ncell vdd vss vg vc sel selb outa outb mu=1
* 24 um2 for ~1.9 % a unit in weak inversion
XMS s vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC o vc s vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches as in the source cell
XSA o sel outa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB o selb outb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tdac_ncell

.subckt tdac vdd vss iref_dac test_en sign ph0 ph0b d5 d4 d3 d2 d1 d0 inp inp_plate inn inn_plate

* enable and chop logic
XIT1 vdd vss test_en tenb tdac_inv
XIT2 vdd vss tenb ten tdac_inv
XIS vdd vss sign signb tdac_inv
* chop select, c = ph0 xor sign
XTN1 ph0 signb cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP1 ph0 sign cm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTN2 ph0b sign cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP2 ph0b signb cm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIC1 vdd vss cm cb tdac_inv
XIC2 vdd vss cb c tdac_inv
* gated chop, both low out of test mode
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

* reference ratios, always on
* 20 units at 500 nA
XMN0 iref_dac iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA
XMN1 pr iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 units at 50 nA
XMP2 pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 nA to the unit reference, 1 uA to the cascode bias
XMP3 ntop pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 vcnr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos cascode bias at 64x the cascodes' density, V_DS of the sinks ~4 Ut
XMGN vcnr vcnr vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* nmos unit reference, 32 units
XMND ndm ntop vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDC ntop vcnr ndm vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 nA from the pmos reference
XMN4 n4m ntop vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4C ptop vcnr n4m vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos unit reference, 32 units
XMPD pdm ptop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDC ptop vcpr pdm vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos cascode bias at ~128x the cascodes' density
XMN7 vcpr iref_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP vcpr vcpr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cell cascode lines, off rails out of test mode
* The references keep their own always-on cascode nodes (vcnr, vcpr), so ntop and ptop hold
* out of test mode. L >= 0.5 um because a 0.15 um device leaks tens of nA at ff 120 C.
XTGN1 vcnr ten vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP1 vcnr tenb vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGN2 vcpr ten vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP2 vcpr tenb vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF3 vcn tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF6 vcp ten vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit arrays, bit k is 2^k units
* sources sp, sn and sinks kp, kn of sides p and n
* a steers sp and kn to the amplifier nodes, b steers kp and sn, and a cell left off sits on
* the plate node of its side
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
.ends tdac
