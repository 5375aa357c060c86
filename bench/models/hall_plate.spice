* Bench Hall plate: the magnet and the sensor, not part of the IP.
* A linear resistive bridge with the Hall effect added as terminal voltage sources.
* Terminals in ring order a (west), b (south), c (east), d (north).
* Figures follow "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field
* Applications" (Sensors, 2012), sections 2 and 3.1 (cross-shaped n-well plate, 100 kHz
* spinning current), with the values that the shaft-trip architecture asks of the bench:
*   S_I = 310 V/(A*T) at 27 C, +800 ppm/K (current-related sensitivity, independent of I)
*   5 kOhm between opposite terminals at 27 C, +1.5e-3/K (n-well), scaled by rscale
*   one arm 100.5 Ohm high, so the offset is 2.5 mV at 100 uA: I*R*dR/(4R+dR) with R = 5 kOhm
*   terminal capacitance 0.2 pF each to ground
*   bmt is a voltage node: 1 V means 1 mT
* Hall voltage: with the current Ix = (I_a - I_c)/2 flowing a->c, V(b) - V(d) = S_I*Ix*B;
* with Iy = (I_b - I_d)/2 flowing b->d, V(c) - V(a) = S_I*Iy*B (the Hall field turns with the
* current). The offset of one high arm appears as V(b)-V(d) = V(a)-V(c) = -I*dR/4 in both
* phases, so sensing b-d in phase 0 and a-c in phase 90 flips V_H and keeps the offset.
* The bridge resistors are plain R elements: they are noisy in .noise (5 kOhm, 9.1 nV/rtHz).
.subckt hall_plate a b c d bmt rscale=1 si=310 doff=100.5
.param tcr = 1.5e-3
.param tcs = 800e-6
* current sense (zero-volt sources) at each terminal, into the plate
va a ai 0
vb b bi 0
vc c ci 0
vd d di 0
* Hall sources in series with the terminals (zero on the two that carry the bias)
bha ai an v = -0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(vb)-i(vd))*v(bmt)*1e-3
bhc ci cn v =  0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(vb)-i(vd))*v(bmt)*1e-3
bhb bi bn v =  0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(va)-i(vc))*v(bmt)*1e-3
bhd di dn v = -0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(va)-i(vc))*v(bmt)*1e-3
* bridge arms: R = 5 kOhm makes 5 kOhm between opposite terminals (2R || 2R)
rab an bn {5000*rscale+doff*rscale} tc1={tcr}
rbc bn cn {5000*rscale} tc1={tcr}
rcd cn dn {5000*rscale} tc1={tcr}
rda dn an {5000*rscale} tc1={tcr}
* terminal capacitance
cta a 0 0.2p
ctb b 0 0.2p
ctc c 0 0.2p
ctd d 0 0.2p
.ends hall_plate
