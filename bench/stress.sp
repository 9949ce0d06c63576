DOMAS stress: device voltages of the RF front end and arm drivers under a stepped 2.42 GHz drive
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice

* highest input the datasheet allows; mode 1 transmits (TX driven), mode 0 receives (ANT driven)
.param rated_dbm=13

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 {vneg}

* arm controls through 200 ohm
vtxon tx_on_src 0 {vdd*mode}
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 {vdd*(1-mode)}
rrxon rx_on_src rx_on 200

xtxdrv tx_on tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* available power steps in dBm after a zero-input window of 8 ns, 6 ns a step
.param p1=4 p2=7 p3=10 p4=11 p5=12 p6=13 p7=14 p8=15 p9=16
.param a1={sqrt(0.4*pwr(10,p1/10))} a2={sqrt(0.4*pwr(10,p2/10))} a3={sqrt(0.4*pwr(10,p3/10))}
.param a4={sqrt(0.4*pwr(10,p4/10))} a5={sqrt(0.4*pwr(10,p5/10))} a6={sqrt(0.4*pwr(10,p6/10))}
.param a7={sqrt(0.4*pwr(10,p7/10))} a8={sqrt(0.4*pwr(10,p8/10))} a9={sqrt(0.4*pwr(10,p9/10))}
vlevel level 0 pwl(0 0 8n 0 8.02n {a1} 14n {a1} 14.02n {a2} 20n {a2} 20.02n {a3}
+ 26n {a3} 26.02n {a4} 32n {a4} 32.02n {a5} 38n {a5} 38.02n {a6} 44n {a6} 44.02n {a7}
+ 50n {a7} 50.02n {a8} 56n {a8} 56.02n {a9} 62n {a9})

* drive TX in transmit and ANT in receive, through 50 ohm. The gains are
* parameters because a braced expression is pasted into a B source as text.
.param drive_tx={mode} drive_ant={1-mode}
btx tx_src 0 v = {drive_tx}*v(level)*sin(2*3.141592653589793*2.42e9*time)
bant ant_src 0 v = {drive_ant}*v(level)*sin(2*3.141592653589793*2.42e9*time)
rtx tx_src tx 50
rant ant_src ant 50
rrx rx 0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.control
* keep every node, because stress.py reads each device's terminals
set filetype=ascii
tran 10p 62n 0 10p
write stress.raw
.endc
.end
