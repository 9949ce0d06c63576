* ant_esd leakage at ANT for a 1.6 V peak swing

xdut ant vdd 0 ant_esd
vsup vdd 0 {vdd}
vant ant 0 0

.control
set num_threads=1
echo "ant_esd_leak: ANT at -1.6 V and +1.6 V"
dc vant -1.6 1.6 3.2
let iant = -i(vant) * 1e6
let ineg = iant[0]
let ipos = iant[1]
let leak = abs(ipos)
if abs(ineg) > abs(ipos)
  let leak = abs(ineg)
end
echo "leak_neg_ua = $&ineg"
echo "leak_pos_ua = $&ipos"
echo "leak_ua = $&leak"
.endc
.end
