rail_clamp supply ramp and steady leakage

* supply ramps from 0 to {vdd} in 10 us through 1 ohm
vsup sup 0 pwl(0 0 1u 0 11u {vdd})
rsup sup vdd 1

xdut vdd 0 rail_clamp

.tran 10n 40u uic

.control
set num_threads=1
run
meas tran i_ramp_peak max i(vsup) from=1u to=12u
meas tran i_ramp_min min i(vsup) from=1u to=12u
meas tran gate_ramp_peak max v(xdut.clamp_gate) from=1u to=12u
meas tran i_leak avg i(vsup) from=30u to=40u
let ramp_peak_ua = -1e6 * i_ramp_min
let leak_na = -1e9 * i_leak
echo "ramp: peak supply current $&ramp_peak_ua uA, clamp gate peak $&gate_ramp_peak V, leakage $&leak_na nA"
print ramp_peak_ua gate_ramp_peak leak_na
.endc
.end
