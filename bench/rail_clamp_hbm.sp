rail_clamp HBM pulse into the unpowered supply

* HBM network: 100 pF through 1.5 kohm, 7.5 uH for a 10 ns rise. The 100 pF is
* charged to 2.18 kV, so the peak reaches the 1.33 A of a 2 kV discharge despite the
* decay during the rise.
chbm hbm 0 100p ic=2180
lhbm hbm hbm_l 7.5u ic=0
rhbm hbm_l vdd 1.5k

* pad and rail capacitance of VDD with no supply present
cpad vdd 0 10p ic=0

xdut vdd 0 rail_clamp

.option method=gear
.tran 0.2n 1u uic

.control
set num_threads=1
run
meas tran vdd_peak max v(vdd)
meas tran i_peak max i(lhbm)
meas tran gate_peak max v(xdut.clamp_gate)
echo "hbm: VDD peak $&vdd_peak V, pulse peak $&i_peak A"
print vdd_peak i_peak gate_peak
.endc
.end
