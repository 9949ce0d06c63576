DOMAS stress_hot: device voltages of the RF front end through the control's arm changes under a constant 2.42 GHz drive
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice

* drive level in dBm, by default the hot-switching rating of the driven port; mode 1 drives
* TX from transmit, mode 0 drives ANT from receive
.param hot_tx_dbm=14 hot_ant_dbm=17
.param hot_dbm={mode*hot_tx_dbm+(1-mode)*hot_ant_dbm}
.param amplitude={sqrt(0.4*pwr(10,hot_dbm/10))}

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 {vneg}

* Clock edges of the control at 10 MHz: the home arm off with both parked at 200 ns,
* the other arm on at 300 ns, the home arm released at 400 ns, the same back from
* 600 ns, and a disable (EN falling, or the clock detector's reset after a clock
* stop) at 900 ns, which turns the arm off and parks both at once. VNEG stays at its level
* after the disable, which is the worst case for the drivers' wells: the rail switch only
* brings it up towards VSS.
vhomeon home_on 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 700n 0 700.2n {vdd} 900n {vdd} 900.2n 0)
vhomepark home_park 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 600n 0 600.2n {vdd}
+ 700n {vdd} 700.2n 0 900n 0 900.2n {vdd})
votheron other_on 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
votherpark other_park 0 pwl(0 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 600n 0 600.2n {vdd}
+ 800n {vdd} 800.2n 0 900n 0 900.2n {vdd})

* Windows for stress.py: 1 is the steady home state with the drive on, 2 a change
* from its first edge to 100 ns after the release, 3 the other state, 4 disabled.
vjudge judge 0 pwl(0 0 120n 0 120.1n 1 195n 1 195.1n 0 200n 0 200.1n 2 500n 2 500.1n 3
+ 600n 3 600.1n 2 900n 2 900.1n 4)

* map home and other onto the arms through the controls' 200 ohm
.param home_tx={mode} home_rx={1-mode}
btxon tx_on_src 0 v = {home_tx}*v(home_on) + {home_rx}*v(other_on)
btxpark tx_park_src 0 v = {home_tx}*v(home_park) + {home_rx}*v(other_park)
brxon rx_on_src 0 v = {home_rx}*v(home_on) + {home_tx}*v(other_on)
brxpark rx_park_src 0 v = {home_rx}*v(home_park) + {home_tx}*v(other_park)
rtxon tx_on_src tx_on 200
rtxpark tx_park_src tx_park 200
rrxon rx_on_src rx_on 200
rrxpark rx_park_src rx_park 200

xtxdrv tx_on tx_park tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on rx_park rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* constant drive from 5 ns, TX or ANT through 50 ohm
vlevel level 0 pwl(0 0 5n {amplitude})
btx tx_src 0 v = {home_tx}*v(level)*sin(2*3.141592653589793*2.42e9*time)
bant ant_src 0 v = {home_rx}*v(level)*sin(2*3.141592653589793*2.42e9*time)
rtx tx_src tx 50
rant ant_src ant 50
rrx rx 0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.control
* keep every node, because stress.py reads each device's terminals
set filetype=binary
tran 10p 1u 0 10p
write stress.raw
.endc
.end
