DOMAS compress: TX to ANT in transmit at 2.42 GHz, amplitude steps
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 {vneg}

* transmit: TX arm on, RX arm off, controls through 200 ohm
vtxon tx_on_src 0 {vdd}
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 0
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* available power steps in dBm, the first being the small-signal reference
.param p0=-4 p1=2 p2=5 p3=8 p4=9 p5=10 p6=11 p7=12 p8=13 p9=14
.param p10=15 p11=16 p12=17 p13=18 p14=19 p15=20 p16=21 p17=22 p18=23 p19=24
.param a0={sqrt(0.4*pwr(10,p0/10))} a1={sqrt(0.4*pwr(10,p1/10))} a2={sqrt(0.4*pwr(10,p2/10))} a3={sqrt(0.4*pwr(10,p3/10))}
.param a4={sqrt(0.4*pwr(10,p4/10))} a5={sqrt(0.4*pwr(10,p5/10))} a6={sqrt(0.4*pwr(10,p6/10))} a7={sqrt(0.4*pwr(10,p7/10))}
.param a8={sqrt(0.4*pwr(10,p8/10))} a9={sqrt(0.4*pwr(10,p9/10))} a10={sqrt(0.4*pwr(10,p10/10))} a11={sqrt(0.4*pwr(10,p11/10))}
.param a12={sqrt(0.4*pwr(10,p12/10))} a13={sqrt(0.4*pwr(10,p13/10))} a14={sqrt(0.4*pwr(10,p14/10))} a15={sqrt(0.4*pwr(10,p15/10))}
.param a16={sqrt(0.4*pwr(10,p16/10))} a17={sqrt(0.4*pwr(10,p17/10))} a18={sqrt(0.4*pwr(10,p18/10))} a19={sqrt(0.4*pwr(10,p19/10))}

* open-circuit source peak: 8 ns for the first step, then 6 ns a step so that the
* feeds and the stacks' middle nodes settle before the last four periods of each step.
* At tt, 12 ns steps (step=12n) put the normal-range point 0.09 dB lower.
.param first=8n step=6n
vlevel level 0 pwl(0 {a0} {first} {a0} {first+20p} {a1} {first+1*step} {a1}
+ {first+1*step+20p} {a2} {first+2*step} {a2} {first+2*step+20p} {a3} {first+3*step} {a3}
+ {first+3*step+20p} {a4} {first+4*step} {a4} {first+4*step+20p} {a5} {first+5*step} {a5}
+ {first+5*step+20p} {a6} {first+6*step} {a6} {first+6*step+20p} {a7} {first+7*step} {a7}
+ {first+7*step+20p} {a8} {first+8*step} {a8} {first+8*step+20p} {a9} {first+9*step} {a9}
+ {first+9*step+20p} {a10} {first+10*step} {a10} {first+10*step+20p} {a11} {first+11*step} {a11}
+ {first+11*step+20p} {a12} {first+12*step} {a12} {first+12*step+20p} {a13} {first+13*step} {a13}
+ {first+13*step+20p} {a14} {first+14*step} {a14} {first+14*step+20p} {a15} {first+15*step} {a15}
+ {first+15*step+20p} {a16} {first+16*step} {a16} {first+16*step+20p} {a17} {first+17*step} {a17}
+ {first+17*step+20p} {a18} {first+18*step} {a18} {first+18*step+20p} {a19} {first+19*step} {a19})
btx tx_src 0 v = v(level)*sin(2*3.141592653589793*2.42e9*time)

* 50 ohm ports
rtx tx_src tx 50
rant ant 0 50
rrx rx 0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.csparam stop={first+19*step}

.control
set wr_singlescale
set wr_vecnames
save v(level) v(tx_src) v(tx) v(ant) v(rx) v(xdut.com)
save v(xdut.xswitch.tx_shunt_mid) v(xdut.xswitch.tx_shunt_top_gate) v(xdut.xswitch.tx_shunt_top_well) v(xdut.xswitch.tx_shunt_bot_gate) v(xdut.xswitch.tx_shunt_bot_well)
save v(xdut.xswitch.rx_series_mid) v(xdut.xswitch.rx_series_top_gate) v(xdut.xswitch.rx_series_top_well) v(xdut.xswitch.rx_series_bot_gate) v(xdut.xswitch.rx_series_bot_well)
tran 10p $&stop 0 10p
let level = v(level)
let source = v(tx_src)
let tx = v(tx)
let ant = v(ant)
let rx = v(rx)
let com = v(xdut.com)

* middle node, gates and wells of the two off stacks, RX series and TX shunt
let tx_shunt_mid = v(xdut.xswitch.tx_shunt_mid)
let tx_shunt_top_gate = v(xdut.xswitch.tx_shunt_top_gate)
let tx_shunt_top_well = v(xdut.xswitch.tx_shunt_top_well)
let tx_shunt_bot_gate = v(xdut.xswitch.tx_shunt_bot_gate)
let tx_shunt_bot_well = v(xdut.xswitch.tx_shunt_bot_well)
let rx_series_mid = v(xdut.xswitch.rx_series_mid)
let rx_series_top_gate = v(xdut.xswitch.rx_series_top_gate)
let rx_series_top_well = v(xdut.xswitch.rx_series_top_well)
let rx_series_bot_gate = v(xdut.xswitch.rx_series_bot_gate)
let rx_series_bot_well = v(xdut.xswitch.rx_series_bot_well)

* write the table that compression.py reads from the run folder
wrdata compress.txt level source tx ant rx com tx_shunt_mid tx_shunt_top_gate tx_shunt_top_well tx_shunt_bot_gate tx_shunt_bot_well rx_series_mid rx_series_top_gate rx_series_top_well rx_series_bot_gate rx_series_bot_well
.endc
.end
