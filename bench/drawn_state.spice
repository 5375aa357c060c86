state block bench: out's edges into the 1 pF pin load
.include ../spice/state.spice

vdd vdd 0 {vdd}

* the SR latch's outputs, complementary, 1 ns edges
vq q 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
vqb qb 0 pulse({vdd} 0 20n 1n 1n 99n 200n)

xdut vdd 0 q qb out outb state stateb state
cout out 0 1p
coutb outb 0 1p
* the core's steering switches
cst state 0 5f
cstb stateb 0 5f

.save out outb q qb state stateb vdd
.tran 0.05n 420n

.control
run
let v10 = v(vdd)[0] * 0.1
let v50 = v(vdd)[0] * 0.5
let v90 = v(vdd)[0] * 0.9
meas tran trise trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2 > /dev/null
meas tran tfall trig v(out) val=$&v90 fall=2 targ v(out) val=$&v10 fall=2 > /dev/null
meas tran tdelay trig v(q) val=$&v50 rise=2 targ v(out) val=$&v50 rise=2 > /dev/null
meas tran tsteer trig v(qb) val=$&v50 fall=2 targ v(state) val=$&v50 rise=2 > /dev/null
meas tran tsteerb trig v(q) val=$&v50 rise=2 targ v(stateb) val=$&v50 fall=2 > /dev/null
let r = trise * 1e9
let f = tfall * 1e9
let d = max(tdelay, max(tsteer, tsteerb)) * 1e9
echo "rise_ns = $&r"
echo "fall_ns = $&f"
echo "delay_ns = $&d"
let edge = max(r, f)
echo "out_edge_ns = $&edge"
.endc
.end
