* spin: spinning-current switch matrix of the Hall plate (shaft-trip).
* "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field Applications",
* section 3.1: two states, 0 and 90 degrees, from complementary clocks.
*   phase 0  (ph0 high):  iplate -> a, c -> vss, sense b -> inp, d -> inn
*   phase 90 (ph90 high): iplate -> b, d -> vss, sense a -> inp, c -> inn
* The Hall voltage changes sign between the phases and the plate offset does not
* (sensing a-c rather than c-a in phase 90), so the demodulator's phase difference keeps
* 2 V_H and drops plate and amplifier offsets.
* Eight transmission gates; ph0/ph0b and ph90/ph90b come from clkgen (the delayed clock).
* Bias gates carry 100 uA: R_on x 100 uA <= 60 mV means R_on <= 600 Ohm at the top terminal
* (0.45-0.75 V, where the NMOS has least drive at slow_cold, 1.62 V): NMOS W = 4 um plus
* pfet_01v8_lvt W = 8 um, both near 300 Ohm there. The grounded terminal needs only the NMOS
* (V_GS = vdd), kept as a gate pair for symmetry of the charge it injects.
* Sense gates carry no DC current (the amplifier input is a gate behind R_inj): the smallest
* sizes (W = 1 um) keep the switching spike charge small; ~3 kOhm beside the plate's 5 kOhm.
.subckt spin vdd vss ph0 ph0b ph90 ph90b iplate a b c d inp inn
* phase 0 bias: iplate -> a
XN1 iplate ph0 a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 iplate ph0b a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* phase 0 return: c -> vss
XN2 c ph0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 c ph0b vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phase 90 bias: iplate -> b
XN3 iplate ph90 b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 iplate ph90b b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* phase 90 return: d -> vss
XN4 d ph90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 d ph90b vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phase 0 sense: b -> inp, d -> inn
XN5 b ph0 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 b ph0b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 d ph0 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 d ph0b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phase 90 sense: a -> inp, c -> inn
XN7 a ph90 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 a ph90b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 c ph90 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 c ph90b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load (estimate): routes to the plate terminals and the sense pair
CWA a vss 15f
CWB b vss 15f
CWC c vss 15f
CWD d vss 15f
CWI iplate vss 20f
CWP inp vss 10f
CWN inn vss 10f
.ends spin
