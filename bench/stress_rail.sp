DOMAS stress_rail: device voltages of the whole circuit with the rail regulating and an arm change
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

* enable at 0.2 us in boosted receive, transmit from 5.0 us, receive again from 5.8 us
ven en_src 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren en_src en 200
vboost boost_src 0 {vdd}
rboost boost_src boost 200
vtxen txen_src 0 pwl(0 0 5.0u 0 5.0002u {vdd} 5.8u {vdd} 5.8002u 0)
rtxen txen_src txen 200

* rf ports in 50 ohm, no drive
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vdd 0 clk vref en txen boost ready domas
cready ready 0 20f

* start powered with the clamp trigger charged, so the run needs no operating point
.ic v(xdut.xclamp.trigger)={vdd}

.control
* keep every node from 4.6 us, where the rail regulates, to the end, for stress.py
set filetype=binary
* reltol 1e-4: at the default 1e-3 a long step flipped comp's SR latch at ff_hot and left its
* stack node 1 V above VDD, which the tighter run does not show
* The standard cells' inner nodes move 1 to 5 fC, below ngspice's default charge tolerance of
* 10 fC, so without a smaller one the step can pass over a flop's transition and the flop
* captures the wrong value.
option chgtol=1e-15
option reltol=1e-4
tran 10n 6.4u 4.6u uic
write stress.raw
.endc
.end
