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

xtxdrv tx_on tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* available power steps in dBm, the first being the small-signal reference
.param p0=-4 p1=2 p2=5 p3=8 p4=9 p5=10 p6=11 p7=12 p8=13 p9=14 p10=15 p11=16 p12=17 p13=18
.param a0={sqrt(0.4*pwr(10,p0/10))} a1={sqrt(0.4*pwr(10,p1/10))} a2={sqrt(0.4*pwr(10,p2/10))} a3={sqrt(0.4*pwr(10,p3/10))}
.param a4={sqrt(0.4*pwr(10,p4/10))} a5={sqrt(0.4*pwr(10,p5/10))} a6={sqrt(0.4*pwr(10,p6/10))} a7={sqrt(0.4*pwr(10,p7/10))}
.param a8={sqrt(0.4*pwr(10,p8/10))} a9={sqrt(0.4*pwr(10,p9/10))} a10={sqrt(0.4*pwr(10,p10/10))} a11={sqrt(0.4*pwr(10,p11/10))}
.param a12={sqrt(0.4*pwr(10,p12/10))} a13={sqrt(0.4*pwr(10,p13/10))}

* open-circuit source peak: 8 ns for the first step, then 4 ns a step so the
* gate and body feeds settle before the last four periods of each step. Steps
* of 12 ns (step=12n) put the normal-range point at tt 0.14 dB lower.
.param first=8n step=4n
vlevel level 0 pwl(0 {a0} {first} {a0} {first+20p} {a1} {first+1*step} {a1} {first+1*step+20p} {a2}
+ {first+2*step} {a2} {first+2*step+20p} {a3} {first+3*step} {a3} {first+3*step+20p} {a4}
+ {first+4*step} {a4} {first+4*step+20p} {a5} {first+5*step} {a5} {first+5*step+20p} {a6}
+ {first+6*step} {a6} {first+6*step+20p} {a7} {first+7*step} {a7} {first+7*step+20p} {a8}
+ {first+8*step} {a8} {first+8*step+20p} {a9} {first+9*step} {a9} {first+9*step+20p} {a10}
+ {first+10*step} {a10} {first+10*step+20p} {a11} {first+11*step} {a11} {first+11*step+20p} {a12}
+ {first+12*step} {a12} {first+12*step+20p} {a13} {first+13*step} {a13})
btx tx_src 0 v = v(level)*sin(2*3.141592653589793*2.42e9*time)

* 50 ohm ports
rtx tx_src tx 50
rant ant 0 50
rrx rx 0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.csparam stop={first+13*step}

.control
set wr_singlescale
set wr_vecnames
save v(level) v(tx_src) v(tx) v(ant) v(rx) v(xdut.com) v(xdut.xswitch.tx_shunt_gate) v(xdut.xswitch.tx_shunt_well) v(xdut.xswitch.rx_series_gate) v(xdut.xswitch.rx_series_well)
tran 10p $&stop 0 10p
let level = v(level)
let source = v(tx_src)
let tx = v(tx)
let ant = v(ant)
let rx = v(rx)
let com = v(xdut.com)
let txshunt_gate = v(xdut.xswitch.tx_shunt_gate)
let txshunt_well = v(xdut.xswitch.tx_shunt_well)
let rxseries_gate = v(xdut.xswitch.rx_series_gate)
let rxseries_well = v(xdut.xswitch.rx_series_well)

* write the table that compression.py reads from the run folder
wrdata compress.txt level source tx ant rx com txshunt_gate txshunt_well rxseries_gate rxseries_well
.endc
.end
