DOMAS touchstone: ANT, TX and RX S-parameters from 1 to 5 GHz and over the band, one state a run
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 {vneg}

* arm controls through 200 ohm; mode 1 transmits, mode 0 receives
vtxon tx_on_src 0 {vdd*mode}
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 {vdd*(1-mode)}
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* 50 ohm ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.control
set wr_singlescale
set wr_vecnames

* wide sweep, 50 MHz steps
sp lin 81 1g 5g
wrdata touchstone_wide.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* band, 10 MHz steps
sp lin 13 2.36g 2.48g
wrdata touchstone_band.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
