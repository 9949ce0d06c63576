DOMAS stress: device voltages of the RF front end and arm drivers under a stepped 2.42 GHz drive
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice

* highest input the datasheet allows; mode 1 transmits (TX driven), mode 0 receives (ANT driven)
.param rated_dbm=16

* Judge from 120 ns on. The arms change state at 2 ns, and the stack middle nodes,
* left below ground by the falling gates, return through their 60 kohm within it.
.param settled=120n

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 {vneg}

* arm controls through 200 ohm, from the other state into the judged one
vtxon tx_on_src 0 pwl(0 {vdd*(1-mode)} 2n {vdd*(1-mode)} 2.2n {vdd*mode})
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 pwl(0 {vdd*mode} 2n {vdd*mode} 2.2n {vdd*(1-mode)})
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* available power steps in dBm after 10 ns of settled zero input, 6 ns a step
.param p1=4 p2=7 p3=10 p4=12 p5=13 p6=14 p7=15 p8=16 p9=17 p10=18
.param a1={sqrt(0.4*pwr(10,p1/10))} a2={sqrt(0.4*pwr(10,p2/10))} a3={sqrt(0.4*pwr(10,p3/10))}
.param a4={sqrt(0.4*pwr(10,p4/10))} a5={sqrt(0.4*pwr(10,p5/10))} a6={sqrt(0.4*pwr(10,p6/10))}
.param a7={sqrt(0.4*pwr(10,p7/10))} a8={sqrt(0.4*pwr(10,p8/10))} a9={sqrt(0.4*pwr(10,p9/10))}
.param a10={sqrt(0.4*pwr(10,p10/10))}
.param t0={settled+10n}
vlevel level 0 pwl(0 0 {t0} 0 {t0+20p} {a1} {t0+6n} {a1} {t0+6.02n} {a2} {t0+12n} {a2}
+ {t0+12.02n} {a3} {t0+18n} {a3} {t0+18.02n} {a4} {t0+24n} {a4} {t0+24.02n} {a5}
+ {t0+30n} {a5} {t0+30.02n} {a6} {t0+36n} {a6} {t0+36.02n} {a7} {t0+42n} {a7}
+ {t0+42.02n} {a8} {t0+48n} {a8} {t0+48.02n} {a9} {t0+54n} {a9} {t0+54.02n} {a10} {t0+60n} {a10})

* drive TX in transmit and ANT in receive, through 50 ohm. The gains are
* parameters because a braced expression is pasted into a B source as text.
.param drive_tx={mode} drive_ant={1-mode}
btx tx_src 0 v = {drive_tx}*v(level)*sin(2*3.141592653589793*2.42e9*time)
bant ant_src 0 v = {drive_ant}*v(level)*sin(2*3.141592653589793*2.42e9*time)
rtx tx_src tx 50
rant ant_src ant 50
rrx rx 0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.csparam stop={t0+60n}

.control
* keep every node, because stress.py reads each device's terminals
set filetype=ascii
tran 10p $&stop 0 10p
write stress.raw
.endc
.end
