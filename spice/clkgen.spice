* clkgen: phases, clamp and strobe from the 100 kHz chopping clock.
*   strobe = NOR(clk, ph0b): high from clk's fall (one gate delay) until ph0 falls T_d later.
*     The latch decides within 50 ns of the rise and its SR latch holds the state; its reset
*     (strobe low) then comes as the phases switch and the clamp closes, so the reset's kick on
*     the floating demodulator nodes a/b (~0.7 V at fast_hot from the 200 um2 input pair) is
*     cleared by the clamp phase. With strobe = NOT clk the reset came at clk's rise, T_d
*     before the clamp opened, and the clamp phase ended unsettled (docs/design-notes.md).
*   T_d: two identical delay cells, one on clk and one on clkb. Each charges a MIM capacitor
*     (2 pF) through res_high_po (~116 kOhm) while its clock is high and discharges it at once
*     through an NMOS when the clock falls; a long-L inverter detects the rising crossing
*     (dA = clk delayed on its rise, dB = clkb delayed on its rise). Every phase edge thus comes
*     from the same kind of edge of identical cells: T_d of ph0 and of ph90 differ only by the
*     cells' mismatch, whatever the detector's threshold does over the corners. R +14 %/-15 %
*     and C +11 %/-11 % over the res/cap corners with R's +0.51e-3/K give x1.23 at slow_cold
*     and x0.80 at fast_hot on the RC part.
*   q0 = NOR latch set by dA, reset by dB (holds while both are low, just after each clock
*     edge; at DC one of them is high, so its state is defined).
*   ph0 = NOR(q0b, ph90 late), ph90 = NOR(q0, ph0 late): break-before-make; each phase waits
*     for the other phase's output, delayed by an RC (res_high_po ~39 kOhm, MIM 0.3 pF, ~8 ns)
*     and two inverters: non-overlap >= 5 ns at fast_hot.
*   clamp = ph90 AND q0b: rises after ph90 rises and falls two gate delays before ph90 falls.
*   outputs ph0 ph0b ph90 ph90b: 2/4 um drivers for the spinning matrix's transmission gates
*   and the DAC's steering switches (~0.1 pF each); clamp clampb 1/2 um for two clamp switches.
* No static current apart from the crowbar of the detector inverters on their slow RC edge
* (L = 2 um keeps it to a few uA for ~100 ns per period).

* inverter, NOR2, NAND2 helpers (ad/as/pd/ps from W: 0.29 um diffusion length)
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

* ---- strobe = NOR(clk, ph0b): 1/4 um (series PMOS 4 um) drives the latch's strobe inverter
* and wire (~15 fF) in ~1 ns
xis vdd vss clk ph0b strobe clkgen_nor2 wn=1 wp=4
* ---- clock inverters for the delay cells (0.5/1 um each, equal loads on clk and clkb)
xica vdd vss clk ckna clkgen_inv wn=0.5 wp=1
xicb vdd vss clkb cknb clkgen_inv wn=0.5 wp=1
* clkb: dummy load equal to the strobe NOR on clk (1/4 um)
xid vdd vss clkb vss nc_d clkgen_nor2 wn=1 wp=4

* ---- delay cell A (clk): PMOS 2/0.15 um pulls pa up (R_on ~3 kOhm, 2 % of R); res_high_po
* 0.5 x 178 um (~116 kOhm, body to vss); MIM 31.6 x 31.6 um (2 pF); NMOS 1/0.15 um resets rca
* in ~10 ns when clk falls
xpa pa ckna vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra pa rca vss sky130_fd_pr__res_high_po w=0.5 l=178
xca rca vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xna rca ckna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector: L = 2 um limits the crowbar on the slow edge; 1/3 um sets its threshold near
* 0.45 vdd
xdan dan rca vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdap dan rca vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xda vdd vss dan da clkgen_inv wn=0.5 wp=1
* ---- delay cell B (clkb): the same
xpb pb cknb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb pb rcb vss sky130_fd_pr__res_high_po w=0.5 l=178
xcb rcb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xnb rcb cknb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn dbn rcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp dbn rcb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdb vdd vss dbn db clkgen_inv wn=0.5 wp=1

* ---- phase state: q0 = NOR(db, q0b), q0b = NOR(da, q0)
xq0 vdd vss db q0b q0 clkgen_nor2 wn=0.5 wp=2
xq0b vdd vss da q0 q0b clkgen_nor2 wn=0.5 wp=2

* ---- non-overlapping phases
xn0 vdd vss q0b p90l n0 clkgen_nor2 wn=0.5 wp=2
xn90 vdd vss q0 p0l n90 clkgen_nor2 wn=0.5 wp=2
* ph0 = n0 through two inverters, ph0b = NOT n0 (2/4 um drivers, ~0.1 pF loads)
xp0a vdd vss n0 n0b clkgen_inv wn=0.5 wp=1
xp0 vdd vss n0b ph0 clkgen_inv wn=2 wp=4
xp0b vdd vss n0 ph0b clkgen_inv wn=2 wp=4
xp9a vdd vss n90 n90b clkgen_inv wn=0.5 wp=1
xp9 vdd vss n90b ph90 clkgen_inv wn=2 wp=4
xp9b vdd vss n90 ph90b clkgen_inv wn=2 wp=4
* late copies of ph0 and ph90: res_high_po 0.5 x 60 um (~39 kOhm), MIM 12 x 12 um (0.3 pF)
xr0 ph0 r0 vss sky130_fd_pr__res_high_po w=0.5 l=60
xc0 r0 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xl0a vdd vss r0 r0b clkgen_inv wn=0.5 wp=1
xl0b vdd vss r0b p0l clkgen_inv wn=0.5 wp=1
xr9 ph90 r9 vss sky130_fd_pr__res_high_po w=0.5 l=60
xc9 r9 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xl9a vdd vss r9 r9b clkgen_inv wn=0.5 wp=1
xl9b vdd vss r9b p90l clkgen_inv wn=0.5 wp=1

* ---- clamp = ph90 AND q0b (q0b falls two stages before ph90 does). Taken from dan (one stage
* earlier still) it loaded cell A alone (T_d of ph0 and ph90 then differed by 2 ns) and dan's
* slow edge cut the lead to 0.07 ns at fast_hot.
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
