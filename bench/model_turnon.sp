DOMAS model: turn-on of the off TX shunt stack at its quiet-end device, TX swept below VSS
.include "@HEADER@"
.include "@NETLIST@"

vsup vdd 0 {vdd}

* shunt gates at their off level, the wells at a fixed offset from TX
vgate gate 0 0
vdrain tx 0 0
vbody body tx 0

* Hold the TX series gates and wells at the TX level, so that the series stack,
* and the RX arm behind it, carry no current as TX goes below ground.
vseries series tx 0
xsw com tx rx series gate series body 0 0 0 0 vdd 0 rf_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Sweep TX at each gate level and well offset; the current flows out of TX into vdrain.
* The wider top device has the larger gate drive and conducts with a small drop, so the
* middle node follows TX and the quiet-end device sets the current. Its own drain is the
* middle node, so the drain and well columns are read there.
foreach gatelevel @VNEGS@
  alter vgate dc = $gatelevel
  foreach offset @OFFSETS@
    alter vbody dc = $offset
    dc vdrain 0 @SWEEP_STOP@ @SWEEP_STEP@
    let drain = v(xsw.tx_shunt_mid)
    let current = i(vdrain)
    let gate_level = v(gate)
    let port_offset = v(body) - v(tx)
    let well_offset = v(xsw.tx_shunt_bot_well) - v(xsw.tx_shunt_mid)
    let top_drop = v(xsw.tx_shunt_mid) - v(tx)
    wrdata turnon.txt drain current gate_level port_offset well_offset top_drop
  end
end
echo "model_turnon done"
.endc
.end
