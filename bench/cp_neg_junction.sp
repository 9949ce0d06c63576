Pump junction bias, rise time and ripple from a grounded rail
.include spice/pump.spice

* supply and reference
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 1k

* rail switch on until 0.4 us
vrail rail_src 0 pwl(0 {vdd} 0.4u {vdd} 0.4002u 0)
rrail rail_src rail_gnd 200

* pump phase at 5 MHz from 0.5 us, stopped high at 10.5 us
vph ph_src 0 pulse(0 {vdd} 0.5u 200p 200p 99.8n 200n 50)
rph ph_src pump_ph 200

xpump pump_ph rail_gnd vneg vdd 0 pump
xdiv vref tap vneg 0 vdiv
ctap tap 0 10f

.control
save v(vneg) i(vsup) v(pump_ph) v(xpump.xcore.ta) v(xpump.xcore.tb) v(xpump.xcore.wa) v(xpump.xcore.wb)
+ v(xpump.xcore.ba) v(xpump.xcore.bb) v(xpump.xcore.ra) v(xpump.xcore.rb) v(vdd)
+ v(xpump.xcore.a) v(xpump.xcore.b) v(xpump.xcore.a2) v(xpump.xcore.rbm)

+ v(xpump.xcore.q1) v(xpump.xcore.q2)
+ v(xpump.xcore.ran) v(xpump.xcore.ram) v(xpump.phase_s) v(xpump.phase_h) v(xpump.rail_s) v(xpump.rail_h)
+ v(xpump.xphase.left) v(xpump.xphase.right) v(xpump.xrail.left) v(xpump.xrail.right)
tran 0.5n 11.5u 0 1n

* largest forward bias over every n+ to p-well junction, from the first phase edge
let win = time ge 0.5u
let off = (1 - win) * 10
let vn = v(vneg)
let wa = v(xpump.xcore.wa)
let wb = v(xpump.xcore.wb)
let fwd = -10
let f = vecmax((wa - v(xpump.xcore.ta)) * win - off)
if f > fwd
  let fwd = f
  echo "worst wa-ta $&f"
end
let f = vecmax((wa - vn) * win - off)
if f > fwd
  let fwd = f
  echo "worst wa-vneg $&f"
end
let f = vecmax((wb - v(xpump.xcore.tb)) * win - off)
if f > fwd
  let fwd = f
  echo "worst wb-tb $&f"
end
let f = vecmax((wb - vn) * win - off)
if f > fwd
  let fwd = f
  echo "worst wb-vneg $&f"
end
let f = vecmax(wa * win - off)
if f > fwd
  let fwd = f
  echo "worst wa-vss $&f"
end
let f = vecmax(wb * win - off)
if f > fwd
  let fwd = f
  echo "worst wb-vss $&f"
end
let f = vecmax(vn * win - off)
if f > fwd
  let fwd = f
  echo "worst vneg-vss $&f"
end
foreach node ba bb a b a2 q1 q2 ran ram ra rb rbm
  let f = vecmax((vn - v(xpump.xcore.$node)) * win - off)
  if f > fwd
    let fwd = f
    echo "worst vneg-$node $&f"
  end
end
foreach node phase_s phase_h rail_s rail_h xphase.left xphase.right xrail.left xrail.right
  let f = vecmax((vn - v(xpump.$node)) * win - off)
  if f > fwd
    let fwd = f
    echo "worst vneg-$node $&f"
  end
end
foreach well wa wb vn
  let f = vecmax(($well - v(vdd)) * win - off)
  if f > fwd
    let fwd = f
    echo "worst $well-dnw $&f"
  end
end
let juncfwd_mv = fwd * 1000
echo "juncfwd_mv = $&juncfwd_mv"

* time from the first phase edge to -0.8 V
meas tran t08 when v(vneg)=-0.8 fall=1
let t08_us = (t08 - 0.5u) * 1e6
echo "t08_us = $&t08_us"

* step across the first transfer after the rail passes -1.0 V
meas tran t10 when v(vneg)=-1.0 fall=1
let nedge = floor((t10 - 0.5u) / 100n) + 1
let tedge = 0.5u + nedge * 100n
meas tran vbefore find v(vneg) at=tedge
let tafter = tedge + 95n
meas tran vafter min v(vneg) from=tedge to=tafter
let ripple_mv = (vbefore - vafter) * 1000
echo "ripple_mv = $&ripple_mv"

* supply current while toggling and while stopped
meas tran itog avg i(vsup) from=8.5u to=10.5u
meas tran iidle avg i(vsup) from=10.8u to=11.5u
let idd_toggle_ua = -itog * 1e6
let idd_idle_ua = -iidle * 1e6
echo "idd_toggle_ua = $&idd_toggle_ua"
echo "idd_idle_ua = $&idd_idle_ua"

* rail at the end of toggling
meas tran vend find v(vneg) at=10.5u
echo "vneg_end_v = $&vend"
.endc
.end
