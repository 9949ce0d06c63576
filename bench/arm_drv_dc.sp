DOMAS arm_drv: static current at VNEG -1.2 V in both states and parked
.include spice/arm_drv.spice
.param vneg=-1.2
.param rfeed_l=19.1

* supplies, one pair per state
vddon vddon 0 {vdd}
vnegon vnegon 0 {vneg}
vddoff vddoff 0 {vdd}
vnegoff vnegoff 0 {vneg}
vddpark vddpark 0 {vdd}
vnegpark vnegpark 0 {vneg}

* control levels through the driving gate's output resistance
von on_src 0 {vdd}
ron on_src on 200
voff off_src 0 0
roff off_src off 200
vpark park_src 0 {vdd}
rpark park_src park 200

xon on 0 gs1 gh1 bs1 bh1 vddon vnegon 0 arm_drv
xoff off 0 gs0 gh0 bs0 bh0 vddoff vnegoff 0 arm_drv
xparked off park gs2 gh2 bs2 bh2 vddpark vnegpark 0 arm_drv

* switch load, arm on: 20 kohm feeds into 240 um series and 100 um shunt devices
xrgs1 gs1 sgate1 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xrbs1 bs1 sbody1 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xms1 0 sgate1 0 sbody1 sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=48 ad=34.8 as=34.8 pd=254 ps=254 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 mult=1
xrgh1 gh1 hgate1 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xrbh1 bh1 hbody1 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xmh1 0 hgate1 0 hbody1 sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=14.5 pd=106 ps=106 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1

* switch load, arm off
xrgs0 gs0 sgate0 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xrbs0 bs0 sbody0 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xms0 0 sgate0 0 sbody0 sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=48 ad=34.8 as=34.8 pd=254 ps=254 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 mult=1
xrgh0 gh0 hgate0 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xrbh0 bh0 hbody0 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xmh0 0 hgate0 0 hbody0 sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=14.5 pd=106 ps=106 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1

* switch load, arm off and parked
xrgs2 gs2 sgate2 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xrbs2 bs2 sbody2 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xms2 0 sgate2 0 sbody2 sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=48 ad=34.8 as=34.8 pd=254 ps=254 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 mult=1
xrgh2 gh2 hgate2 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xrbh2 bh2 hbody2 0 sky130_fd_pr__res_high_po_0p35 l={rfeed_l} mult=1
xmh2 0 hgate2 0 hbody2 sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=14.5 pd=106 ps=106 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1

.control
* Take the static currents from the operating point. A transient still carries nA of
* settling current through the 20 kohm feeds after microseconds. ON sets the level
* shifter's state, and the printed levels confirm it.
op

* levels, arm on and off
let gs_on_v = v(gs1)
let gh_on_v = v(gh1)
let bs_on_v = v(bs1)
let bh_on_v = v(bh1)
let gs_off_v = v(gs0)
let gh_off_v = v(gh0)
let bs_off_v = v(bs0)
let bh_off_v = v(bh0)
echo "gs_on_v = $&gs_on_v"
echo "gh_on_v = $&gh_on_v"
echo "bs_on_v = $&bs_on_v"
echo "bh_on_v = $&bh_on_v"
echo "gs_off_v = $&gs_off_v"
echo "gh_off_v = $&gh_off_v"
echo "bs_off_v = $&bs_off_v"
echo "bh_off_v = $&bh_off_v"

* levels, arm off and parked
let gs_park_v = v(gs2)
let gh_park_v = v(gh2)
let bs_park_v = v(bs2)
let bh_park_v = v(bh2)
echo "gs_park_v = $&gs_park_v"
echo "gh_park_v = $&gh_park_v"
echo "bs_park_v = $&bs_park_v"
echo "bh_park_v = $&bh_park_v"

* whole arm_drv, from VDD and into VNEG
let idd_on_na = -i(vddon)*1e9
let idd_off_na = -i(vddoff)*1e9
let ivneg_on_na = i(vnegon)*1e9
let ivneg_off_na = i(vnegoff)*1e9
echo "idd_on_na = $&idd_on_na"
echo "idd_off_na = $&idd_off_na"
echo "ivneg_on_na = $&ivneg_on_na"
echo "ivneg_off_na = $&ivneg_off_na"
let idd_park_na = -i(vddpark)*1e9
let ivneg_park_na = i(vnegpark)*1e9
echo "idd_park_na = $&idd_park_na"
echo "ivneg_park_na = $&ivneg_park_na"

* each body net into VNEG: channel of its VNEG device and the n+ junctions of both devices
let ivneg_bs_on_na = (@m.xon.xbody.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xon.xbody.xm2.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xon.xbody.xm1.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xon.xbody.xm1.msky130_fd_pr__nfet_g5v0d10v5[ibs])*1e9
let ivneg_bh_on_na = (@m.xon.xbody.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xon.xbody.xm4.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xon.xbody.xm3.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xon.xbody.xm3.msky130_fd_pr__nfet_g5v0d10v5[ibs])*1e9
let ivneg_bs_off_na = (@m.xoff.xbody.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xoff.xbody.xm2.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xoff.xbody.xm1.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xoff.xbody.xm1.msky130_fd_pr__nfet_g5v0d10v5[ibs])*1e9
let ivneg_bh_off_na = (@m.xoff.xbody.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xoff.xbody.xm4.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xoff.xbody.xm3.msky130_fd_pr__nfet_g5v0d10v5[ibd] - @m.xoff.xbody.xm3.msky130_fd_pr__nfet_g5v0d10v5[ibs])*1e9
echo "ivneg_bs_on_na = $&ivneg_bs_on_na"
echo "ivneg_bs_off_na = $&ivneg_bs_off_na"
echo "ivneg_bh_on_na = $&ivneg_bh_on_na"
echo "ivneg_bh_off_na = $&ivneg_bh_off_na"

* worst state of each body net
let ivneg_bs_na = max(ivneg_bs_on_na, ivneg_bs_off_na)
let ivneg_bh_na = max(ivneg_bh_on_na, ivneg_bh_off_na)
echo "ivneg_bs_na = $&ivneg_bs_na"
echo "ivneg_bh_na = $&ivneg_bh_na"
.endc
.end
