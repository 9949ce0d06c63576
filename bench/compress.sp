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
* of 8 ns moved the normal-range point at tt down by about 0.15 dB.
vlevel level 0 pwl(0 {a0} 8n {a0} 8.02n {a1} 12n {a1} 12.02n {a2} 16n {a2} 16.02n {a3}
+ 20n {a3} 20.02n {a4} 24n {a4} 24.02n {a5} 28n {a5} 28.02n {a6} 32n {a6} 32.02n {a7}
+ 36n {a7} 36.02n {a8} 40n {a8} 40.02n {a9} 44n {a9} 44.02n {a10} 48n {a10} 48.02n {a11}
+ 52n {a11} 52.02n {a12} 56n {a12} 56.02n {a13} 60n {a13})
btx tx_src 0 v = v(level)*sin(2*3.141592653589793*2.42e9*time)

* 50 ohm ports
rtx tx_src tx 50
rant ant 0 50
rrx rx 0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.control
set wr_singlescale
set wr_vecnames
save v(level) v(tx_src) v(tx) v(ant) v(rx) v(xdut.com) v(xdut.xswitch.tx_shunt_gate) v(xdut.xswitch.tx_shunt_well) v(xdut.xswitch.rx_series_gate) v(xdut.xswitch.rx_series_well)
tran 10p 60n 0 10p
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
