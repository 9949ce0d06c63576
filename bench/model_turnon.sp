DOMAS model: turn-on of the off TX shunt device, drain swept below its source
.include "@HEADER@"
.include "@NETLIST@"

vsup vdd 0 {vdd}

* shunt gate at its off level, its well at a fixed offset from the drain
vgate gate 0 0
vdrain tx 0 0
vbody body tx 0

* Hold the TX series gate and well at the TX level, so that the series device,
* and the RX arm behind it, carry no current as TX goes below ground.
vseries series tx 0
xsw com tx rx series gate series body 0 0 0 0 vdd 0 rf_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* sweep the drain at each gate level and body offset; the current flows out of TX into vdrain
foreach gatelevel @VNEGS@
  alter vgate dc = $gatelevel
  foreach offset @OFFSETS@
    alter vbody dc = $offset
    dc vdrain 0 @SWEEP_STOP@ @SWEEP_STEP@
    let drain = v(tx)
    let current = i(vdrain)
    let gate_level = v(gate)
    let port_offset = v(body) - v(tx)
    let well_offset = v(xsw.tx_shunt_well) - v(tx)
    wrdata turnon.txt drain current gate_level port_offset well_offset
  end
end
echo "model_turnon done"
.endc
.end
