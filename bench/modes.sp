DOMAS modes: every range and arm change, fast TXEN, a lost and a high VREF, a disable and a clock stop, without RF
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice
.include spice/pump.spice
.include spice/domas.spice

* level of the last VREF step; 0.7 and 1.25 V are listed cases outside the range
.param vref_last=1.8

* supply and reference, lost through its 1 kohm from 17.0 to 18.9 us, and at its last level from 30.9 us
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 pwl(0 {vref} 17.0u {vref} 17.0002u 0 18.9u 0 18.9002u {vref} 30.9u {vref} 30.9002u {vref_last})
rref vref_src vref 1k

* pump clock, stopped from 34.7 us to the end
vunit clk_unit 0 pulse(0 1 50n 200p 200p 49.8n 100n)
vgate clk_gate 0 pwl(0 1 34.7u 1 34.7002u 0)
bclk clk_src 0 v = {vdd} * v(clk_unit) * v(clk_gate)
rclk clk_src clk 200

* enable at 0.2 us in normal receive, off from 31.7 to 32.7 us
ven en_src 0 pwl(0 0 0.2u 0 0.2002u {vdd} 31.7u {vdd} 31.7002u 0 32.7u 0 32.7002u {vdd})
ren en_src en 200

* transmit from 2.9 us, receive from 11.2 us, twelve changes every 200 ns from 13.0 us
vtxen txen_src 0 pwl(0 0 2.9u 0 2.9002u {vdd} 11.2u {vdd} 11.2002u 0
+ 13.0u 0 13.0002u {vdd} 13.2u {vdd} 13.2002u 0 13.4u 0 13.4002u {vdd} 13.6u {vdd} 13.6002u 0
+ 13.8u 0 13.8002u {vdd} 14.0u {vdd} 14.0002u 0 14.2u 0 14.2002u {vdd} 14.4u {vdd} 14.4002u 0
+ 14.6u 0 14.6002u {vdd} 14.8u {vdd} 14.8002u 0 15.0u 0 15.0002u {vdd} 15.2u {vdd} 15.2002u 0)
rtxen txen_src txen 200

* boosted range from 3.9 to 20.7 us and from 23.6 us
vboost boost_src 0 pwl(0 0 3.9u 0 3.9002u {vdd} 20.7u {vdd} 20.7002u 0 23.6u 0 23.6002u {vdd})
rboost boost_src boost 200

* rf ports idle in 50 ohm
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vdd 0 clk vref en txen boost ready domas
cready ready 0 20f

* start powered with the clamp trigger charged, so the run needs no operating point
.ic v(xdut.xclamp.trigger)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(txen) v(boost) v(vref) v(xdut.vneg) v(xdut.tx_gs) v(xdut.rx_gs) v(xdut.tx_bs) v(xdut.rx_bs) v(ready)
* The standard cells' inner nodes move 1 to 5 fC, below ngspice's default charge tolerance of
* 10 fC, so without a smaller one the step can pass over a flop's transition and the flop
* captures the wrong value.
option chgtol=1e-15
tran 10n 37.3u uic
let supply = v(vdd)
let en = v(en)
let txen = v(txen)
let boost = v(boost)
let vrefpin = v(vref)
let vneg = v(xdut.vneg)
let txgs = v(xdut.tx_gs)
let rxgs = v(xdut.rx_gs)
let txbs = v(xdut.tx_bs)
let rxbs = v(xdut.rx_bs)
let readyout = v(ready)
wrdata modes.txt supply en txen boost vrefpin vneg txgs rxgs txbs rxbs readyout
.endc
.end
