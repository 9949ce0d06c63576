DOMAS rf_switch: series on-resistance of each arm at 1 mA
.param itest=1m
.param rsource=1k

vsup vdd 0 {vdd}

* TX arm on: series gate at VDD, shunt off, RX arm off
xtx com_a tx_a rx_a vdd 0 0 0 0 0 0 0 vdd 0 rf_switch
vforce_a force_a 0 {itest * rsource}
rforce_a force_a com_a {rsource}
vsense_a tx_a 0 0

* RX arm on: series gate at VDD, shunt off, TX arm off
xrx com_b tx_b rx_b 0 0 0 0 vdd 0 0 0 vdd 0 rf_switch
vforce_b force_b 0 {itest * rsource}
rforce_b force_b com_b {rsource}
vsense_b rx_b 0 0

.control
set num_threads=1
op

* Take the current at the grounded output, so the 60 kohm return at COM, which
* carries about 50 nA, stays out of the figure.
let ron_tx = (v(com_a) - v(tx_a)) / i(vsense_a)
let ron_rx = (v(com_b) - v(rx_b)) / i(vsense_b)
let ron = ron_tx
if ron_rx > ron_tx
  let ron = ron_rx
end
let return_na = v(com_a) / 60k * 1e9
echo "ron_tx_ohm = $&ron_tx"
echo "ron_rx_ohm = $&ron_rx"
echo "ron_ohm = $&ron"
echo "com_return_na = $&return_na"
.endc
.end
