* bench Hall plate, after "A Highly Sensitive CMOS Digital Hall Sensor for Low Magnetic Field
* Applications", sections 2 and 3.1
.subckt hall_plate a b c d bmt rscale=1 si=310 doff=100.5
.param tcr = 1.5e-3
.param tcs = 800e-6

* current sense into the plate
va a ai 0
vb b bi 0
vc c ci 0
vd d di 0

* Hall sources in series with the terminals
* These stand for the magnet and the sensor and are no part of the IP. The field bmt is in volts
* (1 V is 1 mT). The current a to c drives V(b) - V(d), and the current b to d drives V(c) - V(a).
bha ai an v = -0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(vb)-i(vd))*v(bmt)*1e-3
bhc ci cn v =  0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(vb)-i(vd))*v(bmt)*1e-3
bhb bi bn v =  0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(va)-i(vc))*v(bmt)*1e-3
bhd di dn v = -0.5*{si}*(1+{tcs}*(temper-27))*0.5*(i(va)-i(vc))*v(bmt)*1e-3

* bridge in ring order, 5 kOhm between opposite terminals
* doff makes one arm high for a 2.5 mV offset at 100 uA. Plain R elements keep the plate noisy in
* .noise (9.1 nV/rtHz).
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
