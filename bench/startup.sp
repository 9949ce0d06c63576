DOMAS startup: supply ramp with enable and boost held high
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice
.include spice/pump.spice
.include spice/domas.spice

* supply from 0 in 20 us
vsup vdd_src 0 pwl(0 0 20u {vdd})
rsup vdd_src vdd 0.5

* bench sources that follow the supply
vunit clk_unit 0 pulse(0 1 50n 200p 200p 49.8n 100n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 200
bref vref_src 0 v = {vref} * min(1, v(vdd) / 1.62)
rref vref_src vref 1k
ben en_src 0 v = v(vdd)
ren en_src en 200
bboost boost_src 0 v = v(vdd)
rboost boost_src boost 200
rtxen txen 0 200

* rf ports idle in 50 ohm
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vdd 0 clk vref en txen boost ready domas
cready ready 0 20f

* power-up states that must not survive: both arms' level shifters on
.ic v(xdut.xtxdrv.xshift.right)=0.3 v(xdut.xrxdrv.xshift.right)=0.3

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.vneg) v(xdut.tx_gs) v(xdut.rx_gs) v(ready)
* The standard cells' inner nodes move 1 to 5 fC, below ngspice's default charge tolerance of
* 10 fC, so without a smaller one the step can pass over a flop's transition and the flop
* captures the wrong value.
* Device bypass reuses a device's last evaluation while its voltages stay within the
* tolerances. The logic is most of the devices and idle between clock edges, so the run
* takes about 0.77 times the time, with the same counts at the skewed corners.
option chgtol=1e-15 bypass=1
tran 10n 31u uic
let supply = v(vdd)
let vneg = v(xdut.vneg)
let txgs = v(xdut.tx_gs)
let rxgs = v(xdut.rx_gs)
let readyout = v(ready)
wrdata startup.txt supply vneg txgs rxgs readyout
.endc
.end
