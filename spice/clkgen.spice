* clock phases, clamp and strobe

* gates, junctions from a 0.29 um diffusion length
.subckt clkgen_inv vdd vss i o wn=0.5 wp=1
xmn o i vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp o i vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

.subckt clkgen_nor2 vdd vss a b o wn=0.5 wp=2
xmna o a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb o b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb o b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

.subckt clkgen_nand2 vdd vss a b o wn=1 wp=1
xmna o a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa o a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb o b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

.subckt clkgen vdd vss clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe

* strobe = nor(clk, ph0b)
* The strobe is a pulse from clk's fall to ph0's fall, so the latch resets as the clamp closes.
* A reset at clk's rise kicked a/b just before the clamp opened.
xis vdd vss clk ph0b strobe clkgen_nor2 wn=1 wp=4

* clock inverters
xica vdd vss clk ckna clkgen_inv wn=0.5 wp=1
xicb vdd vss clkb cknb clkgen_inv wn=0.5 wp=1
* dummy on clkb, equal to the strobe gate on clk
xid vdd vss clkb vss nc_d clkgen_nor2 wn=1 wp=4

* delay cell a
* Each phase takes T_d from the rising edge of one of two identical cells. The delays of ph0
* and ph90 then differ only by mismatch.
* ~3 kOhm, 2 % of R
xpa pa ckna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ~116 kOhm and 2 pF
xra pa rca vss sky130_fd_pr__res_high_po w=0.5 l=178
xca rca vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* resets rca in ~10 ns
xna rca ckna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector near 0.45 vdd, L = 2 um limits the crowbar on the slow edge
xdan dan rca vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdap dan rca vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xda vdd vss dan da clkgen_inv wn=0.5 wp=1

* delay cell b
xpb pb cknb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb pb rcb vss sky130_fd_pr__res_high_po w=0.5 l=178
xcb rcb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xnb rcb cknb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn dbn rcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp dbn rcb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdb vdd vss dbn db clkgen_inv wn=0.5 wp=1

* phase latch
xq0 vdd vss db q0b q0 clkgen_nor2 wn=0.5 wp=2
xq0b vdd vss da q0 q0b clkgen_nor2 wn=0.5 wp=2

* non-overlapping phases
xn0 vdd vss q0b p90l n0 clkgen_nor2 wn=0.5 wp=2
xn90 vdd vss q0 p0l n90 clkgen_nor2 wn=0.5 wp=2
* drivers for ~0.1 pF
xp0a vdd vss n0 n0b clkgen_inv wn=0.5 wp=1
xp0 vdd vss n0b ph0 clkgen_inv wn=2 wp=4
xp0b vdd vss n0 ph0b clkgen_inv wn=2 wp=4
xp9a vdd vss n90 n90b clkgen_inv wn=0.5 wp=1
xp9 vdd vss n90b ph90 clkgen_inv wn=2 wp=4
xp9b vdd vss n90 ph90b clkgen_inv wn=2 wp=4
* late copies for break-before-make, ~8 ns
xr0 ph0 r0 vss sky130_fd_pr__res_high_po w=0.5 l=60
xc0 r0 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xl0a vdd vss r0 r0b clkgen_inv wn=0.5 wp=1
xl0b vdd vss r0b p0l clkgen_inv wn=0.5 wp=1
xr9 ph90 r9 vss sky130_fd_pr__res_high_po w=0.5 l=60
xc9 r9 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xl9a vdd vss r9 r9b clkgen_inv wn=0.5 wp=1
xl9b vdd vss r9b p90l clkgen_inv wn=0.5 wp=1

* clamp = ph90 and q0b
* Take the clamp from q0b. From dan it loaded cell a alone and cut the lead to 0.07 ns at
* fast_hot.
xcl vdd vss ph90 q0b cln clkgen_nand2 wn=1 wp=1
xclo vdd vss cln clamp clkgen_inv wn=1 wp=2
xclb vdd vss clamp clampb clkgen_inv wn=1 wp=2

* wire load (estimate)
cw_clk clk vss 5f
cw_clkb clkb vss 5f
cw_st strobe vss 5f
cw_ckna ckna vss 2f
cw_cknb cknb vss 2f
cw_ncd nc_d vss 2f
cw_pa pa vss 2f
cw_pb pb vss 2f
cw_rca rca vss 5f
cw_rcb rcb vss 5f
cw_dan dan vss 2f
cw_dbn dbn vss 2f
cw_da da vss 3f
cw_db db vss 3f
cw_q0 q0 vss 3f
cw_q0b q0b vss 3f
cw_n0 n0 vss 3f
cw_n90 n90 vss 3f
cw_n0b n0b vss 2f
cw_n90b n90b vss 2f
cw_ph0 ph0 vss 10f
cw_ph0b ph0b vss 10f
cw_ph90 ph90 vss 10f
cw_ph90b ph90b vss 10f
cw_r0 r0 vss 2f
cw_r9 r9 vss 2f
cw_r0b r0b vss 2f
cw_r9b r9b vss 2f
cw_p0l p0l vss 2f
cw_p90l p90l vss 2f
cw_cln cln vss 2f
cw_clamp clamp vss 5f
cw_clampb clampb vss 5f
.ends clkgen
