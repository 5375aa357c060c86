* idd: supply current of the whole chain, plate bias and IREF included (row supply_current)
.include fixture.spice
.include afe_pins.spice

* 0 mT, test mode off
vbmt bmt 0 0
vten ten_s 0 0
vsign sign_s 0 0
vd5 d5_s 0 0
vd4 d4_s 0 0
vd3 d3_s 0 0
vd2 d2_s 0 0
vd1 d1_s 0 0
vd0 d0_s 0 0

.control
save vdd#branch
tran 20n 200u 0 100n
* ten whole periods after ten from power-up
meas tran iavg avg vdd#branch from=100u to=200u > /dev/null
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
