DOMAS boost: rail from enable in boosted receive, TXEN toggle, receive tone
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice
.include spice/pump.spice
.include spice/domas.spice

* supply and reference
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 1k

* pump clock, 10 MHz with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_src clk 200

* enable at 0.2 us in boosted receive
ven en_src 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren en_src en 200
vboost boost_src 0 {vdd}
rboost boost_src boost 200

* receive, transmit from 10.2 us, receive again from 11.0 us
vtxen txen_src 0 pwl(0 0 10.2u 0 10.2002u {vdd} 11.0u {vdd} 11.0002u 0)
rtxen txen_src txen 200

* rf ports in 50 ohm, a -10 dBm tone into ANT for the last 60 ns, from 11.85 us
vant ant_src 0 sin(0 0.2 2.42g 11.85u)
rant ant_src ant 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vdd 0 clk vref en txen boost ready domas
cready ready 0 20f

* start powered with the clamp trigger charged, so the run needs no operating point
.ic v(xdut.xclamp.trigger)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.vneg) i(vsup) v(ant_src) v(rx) v(ready) v(xdut.xctrl.dec_sample)
* The standard cells' inner nodes move 1 to 5 fC, below ngspice's default charge tolerance of
* 10 fC, so without a smaller one the step can pass over a flop's transition and the flop
* captures the wrong value.
* Device bypass reuses a device's last evaluation while its voltages stay within the
* tolerances. The logic is most of the devices and idle between clock edges, so the run
* takes about 0.77 times the time, with the same counts at the skewed corners.
option chgtol=1e-15 bypass=1
tran 10n 11.91u uic
let en = v(en)
let vneg = v(xdut.vneg)
let isup = i(vsup)
let antsrc = v(ant_src)
let rxout = v(rx)
let readyout = v(ready)
let decision = v(xdut.xctrl.dec_sample)
wrdata boost.txt en vneg isup antsrc rxout readyout decision
.endc
.end
