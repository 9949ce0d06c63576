DOMAS system: every mode and transition with tones and a transmit burst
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

* mode inputs
ven en_src 0 pwl(0 0 0.5u 0 0.5002u {vdd})
ren en_src en 200
vtxen txen_src 0 pwl(0 0 4.1u 0 4.1002u {vdd} 13.7u {vdd} 13.7002u 0)
rtxen txen_src txen 200
vboost boost_src 0 pwl(0 0 7.1u 0 7.1002u {vdd} 15.7u {vdd} 15.7002u 0 18.5u 0 18.5002u {vdd})
rboost boost_src boost 200

* tone envelopes, open-circuit amplitude: 0.2 V is -10 dBm and 2 V is 10 dBm into 50 ohm
vantenv antenv 0 pwl(0 0 4.0u 0 4.001u 0.2 4.06u 0.2 4.061u 0
+ 15.5u 0 15.501u 0.2 15.56u 0.2 15.561u 0 24.6u 0 24.601u 0.2 24.66u 0.2 24.661u 0)
vtxenv txenv 0 pwl(0 0 7.0u 0 7.001u 0.2 7.06u 0.2 7.061u 0
+ 13.1u 0 13.101u 0.2 13.16u 0.2 13.161u 0 13.2u 0 13.201u 2 13.26u 2 13.261u 0)
bant ant_src 0 v = v(antenv) * sin(2 * pi * 2.42e9 * time)
rant ant_src ant 50
btx tx_src 0 v = v(txenv) * sin(2 * pi * 2.42e9 * time)
rtx tx_src tx 50
rrx rx 0 50

xdut ant tx rx vdd 0 clk vref en txen boost ready domas
cready ready 0 20f

* start powered with the clamp trigger charged, so the run needs no operating point
.ic v(xdut.xclamp.trigger)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(en) v(txen) v(boost) v(xdut.vneg) v(xdut.tx_gs) v(xdut.rx_gs) v(ready) v(antenv) v(txenv) v(ant_src) v(tx_src) v(ant) v(rx) v(vdd)
* The standard cells' inner nodes move 1 to 5 fC, below ngspice's default charge tolerance of
* 10 fC, so without a smaller one the step can pass over a flop's transition and the flop
* captures the wrong value.
* Device bypass reuses a device's last evaluation while its voltages stay within the
* tolerances. The logic is most of the devices and idle between clock edges, so the run
* takes about 0.77 times the time, with the same counts at the skewed corners.
option chgtol=1e-15 bypass=1
tran 10n 24.7u uic
let supply = v(vdd)
let en = v(en)
let txen = v(txen)
let boost = v(boost)
let vneg = v(xdut.vneg)
let txgs = v(xdut.tx_gs)
let rxgs = v(xdut.rx_gs)
let readyout = v(ready)
let antenv = v(antenv)
let txenv = v(txenv)
let antsrc = v(ant_src)
let txsrc = v(tx_src)
let antout = v(ant)
let rxout = v(rx)
wrdata system.txt supply en txen boost vneg txgs rxgs readyout antenv txenv antsrc txsrc antout rxout
.endc
.end
