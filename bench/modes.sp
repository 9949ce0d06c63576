DOMAS modes: every range and arm change, fast TXEN, a lost and a high VREF, a disable and a clock stop, without RF
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice
.include spice/pump.spice
.include spice/domas.spice

* level of the last VREF step; 0.7 and 1.25 V are listed cases outside the range
.param vref_last=1.8

* supply and reference, lost through its 1 kohm from 12.9 to 14.8 us, and at its last level from 26.9 us
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 pwl(0 {vref} 12.9u {vref} 12.9002u 0 14.8u 0 14.8002u {vref} 26.9u {vref} 26.9002u {vref_last})
rref vref_src vref 1k

* pump clock, stopped from 29.7 us to the end
vunit clk_unit 0 pulse(0 1 50n 200p 200p 49.8n 100n)
vgate clk_gate 0 pwl(0 1 29.7u 1 29.7002u 0)
bclk clk_src 0 v = {vdd} * v(clk_unit) * v(clk_gate)
rclk clk_src clk 200

* enable at 0.2 us in boosted transmit, off from 27.7 to 28.7 us
ven en_src 0 pwl(0 0 0.2u 0 0.2002u {vdd} 27.7u {vdd} 27.7002u 0 28.7u 0 28.7002u {vdd})
ren en_src en 200

* receive from 7.5 us, twelve changes every 200 ns from 9.1 us, transmit from 18.9 us
vtxen txen_src 0 pwl(0 {vdd} 7.5u {vdd} 7.5002u 0
+ 9.1u 0 9.1002u {vdd} 9.3u {vdd} 9.3002u 0 9.5u 0 9.5002u {vdd} 9.7u {vdd} 9.7002u 0
+ 9.9u 0 9.9002u {vdd} 10.1u {vdd} 10.1002u 0 10.3u 0 10.3002u {vdd} 10.5u {vdd} 10.5002u 0
+ 10.7u 0 10.7002u {vdd} 10.9u {vdd} 10.9002u 0 11.1u 0 11.1002u {vdd} 11.3u {vdd} 11.3002u 0
+ 18.9u 0 18.9002u {vdd})
rtxen txen_src txen 200

* normal range from 16.4 to 19.8 us
vboost boost_src 0 pwl(0 {vdd} 16.4u {vdd} 16.4002u 0 19.8u 0 19.8002u {vdd})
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
* Device bypass reuses a device's last evaluation while its voltages stay within the
* tolerances. The logic is most of the devices and idle between clock edges, so the run
* takes about 0.77 times the time, with the same counts at the skewed corners.
option chgtol=1e-15 bypass=1
tran 10n 32.2u uic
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
