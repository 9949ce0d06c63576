DOMAS model: gate and well follow and middle nodes of the off stacks in transmit, small signal
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/arm_drv.spice"

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 0

* transmit: TX arm on, RX arm off, controls through 200 ohm
vtxon tx_on_src 0 {vdd}
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 0
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* TX driven through 50 ohm, COM and RX in 50 ohm
vdrive drive 0 dc 0 ac 1
rtx drive tx 50
rcom com 0 50
rrx rx 0 50

xsw com tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_switch

.control
set num_threads=1

* print the complex node voltages at the model frequency for each rail level
foreach rail @VNEGS@
  alter vrail dc = $rail
  ac lin 3 @FSTART@ @FSTOP@
  foreach node tx com rx xsw.tx_shunt_mid xsw.rx_series_mid
+ xsw.tx_shunt_top_gate xsw.tx_shunt_top_well xsw.tx_shunt_bot_gate xsw.tx_shunt_bot_well
+ xsw.rx_series_top_gate xsw.rx_series_top_well xsw.rx_series_bot_gate xsw.rx_series_bot_well
    let value = v($node)
    let re = real(value[1])
    let im = imag(value[1])
    echo "follow transmit $rail $node $&re $&im"
  end
end
echo "model_follow done"
.endc
.end
