DOMAS model: rf_switch with both arm drivers, ports on COM, TX and RX at the model frequency
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/arm_drv.spice"

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 0

* arm controls through 200 ohm, receive first
vtxon tx_on_src 0 0
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 {vdd}
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* 50 ohm ports on the switch alone
vcom com 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

xsw com tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_switch
.csparam supply={vdd}

.control
set num_threads=1
set supply_volts = $&supply

* print every S-parameter at each rail level, receive then transmit
foreach rail @VNEGS@
  alter vrail dc = $rail
  sp lin 3 @FSTART@ @FSTOP@
  foreach element s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
    let value = $element
    let re = real(value[1])
    let im = imag(value[1])
    echo "sparam receive $rail $element $&re $&im"
  end
end

alter vtxon dc = $supply_volts
alter vrxon dc = 0
foreach rail @VNEGS@
  alter vrail dc = $rail
  sp lin 3 @FSTART@ @FSTOP@
  foreach element s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
    let value = $element
    let re = real(value[1])
    let im = imag(value[1])
    echo "sparam transmit $rail $element $&re $&im"
  end
end
echo "model_switch done"
.endc
.end
