resolve: decisions of preamp and latch through the demodulator's source network

vdd vdd 0 {vdd}
iiref iref 0 10u
rirefs iref 0 100meg
vclk clk_s 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
vclkb clkb_s 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
rclk clk_s clk 1k
rclkb clkb_s clkb 1k
vrst rstb_s 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rstb_s rstb 1k

* hall changes 0.5 us after each strobe (CLK's fall, every 10 us); the strobes at 10, 30, 50 us ...
* set the state with -+300 uV and those at 20, 40, 60 us ... test it near its threshold
vhall hall 0 pwl(0 -300u
+ 10.5u -300u 10.6u 20u 20.5u 20u 20.6u -300u 30.5u -300u 30.6u 40u 40.5u 40u 40.6u -300u
+ 50.5u -300u 50.6u 50u 60.5u 50u 60.6u -300u 70.5u -300u 70.6u 58u 80.5u 58u 80.6u -300u
+ 90.5u -300u 90.6u 66u 100.5u 66u 100.6u -300u 110.5u -300u 110.6u 75u 120.5u 75u 120.6u -300u
+ 130.5u -300u 130.6u 90u 140.5u 90u 140.6u -300u 150.5u -300u 150.6u 120u 160.5u 120u 160.6u 300u
+ 170.5u 300u 170.6u -20u 180.5u -20u 180.6u 300u 190.5u 300u 190.6u -40u 200.5u -40u 200.6u 300u
+ 210.5u 300u 210.6u -50u 220.5u -50u 220.6u 300u 230.5u 300u 230.6u -58u 240.5u -58u 240.6u 300u
+ 250.5u 300u 250.6u -66u 260.5u -66u 260.6u 300u 270.5u 300u 270.6u -75u 280.5u -75u 280.6u 300u
+ 290.5u 300u 290.6u -90u 300.5u -90u 300.6u 300u 310.5u 300u 310.6u -120u)
* plate stand-in: 5 kOhm a side, 2.5 mV offset, Hall voltage flipping sign with the phase
vchop chop 0 pulse(-1 1 5u 5n 5n 4.995u 10u)
vcm cm 0 0.3
bsrc sp cm v = 2.5m + v(hall)*v(chop)
rsp sp inp 5k
rsn cm inn 5k

xbp vdd 0 iref iplate ith idac bias_plate
rplate iplate 0 5k
ridac idac 0 30k
xcg vdd 0 clk clkb ph0 ph0b ph90 ph90b clamp clampb strobe clkgen
xcgm vdd 0 vbn vbp bias_cgm
xcore vdd 0 inp inn vbp clamp state stateb ith outp outn da db core
xpre vdd 0 da db vbp pa pb preamp
xlt vdd 0 pa pb strobe rstb q qb latch
xst vdd 0 q qb out outb state stateb state
cout out 0 1p
coutb outb 0 1p

.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.control
save clk da db q vdd
tran 20n 322u 0 100n
set wr_singlescale
set wr_vecnames
wrdata resolve.dat v(clk) v(da) v(db) v(q) v(vdd)
.endc
.end
