* ant_esd transient at 2.42 GHz through 50 ohm

.param vpk=1.6

xdut ant vdd 0 ant_esd
vsup vdd 0 {vdd}
rsrc src ant 50
vant src 0 sin(0 {vpk} 2.42g 0 0 0)

.control
set num_threads=1
save ant src i(vant) i(vsup)

echo "ant_esd_tran: 1.6 V peak, diodes off"
tran 2p 20n
meas tran iant_low avg i(vant) from=10n to=20n
meas tran ant_low_max max v(ant) from=10n to=20n
meas tran ant_low_min min v(ant) from=10n to=20n
let iant_low_ua = -iant_low * 1e6
echo "iant_low_ua = $&iant_low_ua"
echo "ant_low_max_v = $&ant_low_max"
echo "ant_low_min_v = $&ant_low_min"

echo "ant_esd_tran: 2.5 V peak, D1 and the string conduct"
alterparam vpk=2.5
reset
tran 2p 20n
meas tran iant_high avg i(vant) from=10n to=20n
meas tran ant_high_max max v(ant) from=10n to=20n
meas tran ant_high_min min v(ant) from=10n to=20n
let iant_high_ma = -iant_high * 1e3
echo "iant_high_ma = $&iant_high_ma"
echo "ant_high_max_v = $&ant_high_max"
echo "ant_high_min_v = $&ant_high_min"
.endc
.end
