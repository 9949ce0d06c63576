DOMAS sparam: ANT, TX and RX ports over 2.36 to 2.48 GHz in receive and transmit
.include spice/coil.spice
.include spice/rf_front.spice
.include spice/arm_drv.spice

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 {vneg}

* arm controls through 200 ohm, receive first
vtxon tx_on_src 0 0
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 {vdd}
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* 50 ohm ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front
.csparam supply={vdd}

.control
set supply_volts = $&supply

* receive state
sp lin 25 2.36g 2.48g
let rx_loss_db = vecmax(-db(s_3_1))
let s11_rx_db = vecmax(db(s_1_1))
let iso_ant_tx_db = vecmin(-db(s_2_1))
let s33_rx_db = vecmax(db(s_3_3))
echo "rx_loss_db = $&rx_loss_db"
echo "s11_rx_db = $&s11_rx_db"
echo "iso_ant_tx_db = $&iso_ant_tx_db"
echo "s33_rx_db = $&s33_rx_db"

* transmit state
alter vtxon dc = $supply_volts
alter vrxon dc = 0
sp lin 25 2.36g 2.48g
let s11_tx_db = vecmax(db(s_1_1))
let tx_loss_db = vecmax(-db(s_2_1))
let iso_ant_rx_db = vecmin(-db(s_3_1))
echo "s11_tx_db = $&s11_tx_db"
echo "tx_loss_db = $&tx_loss_db"
echo "iso_ant_rx_db = $&iso_ant_rx_db"
.endc
.end
