DOMAS model: transistor receive loss of rf_front with both arm drivers
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/coil.spice"
.include "@ROOT@/spice/rf_front.spice"
.include "@ROOT@/spice/arm_drv.spice"

* supply and negative rail
vsup vdd 0 {vdd}
vrail vneg 0 0

* receive: RX arm on, TX arm off, controls through 200 ohm
vtxon tx_on_src 0 0
rtxon tx_on_src tx_on 200
vrxon rx_on_src 0 {vdd}
rrxon rx_on_src rx_on 200

xtxdrv tx_on 0 tx_gs tx_gh tx_bs tx_bh vdd vneg 0 arm_drv
xrxdrv rx_on 0 rx_gs rx_gh rx_bs rx_bh vdd vneg 0 arm_drv

* 50 ohm ports
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

xdut ant tx rx tx_gs tx_gh tx_bs tx_bh rx_gs rx_gh rx_bs rx_bh vdd 0 rf_front

.control
set num_threads=1

* print S31 at every band point for each rail level
foreach rail @VNEGS@
  alter vrail dc = $rail
  sp lin @POINTS@ @FSTART@ @FSTOP@
  let count = length(frequency)
  let index = 0
  while index < count
    let f = real(frequency[index])
    let re = real(s_3_1[index])
    let im = imag(s_3_1[index])
    echo "front receive $rail $&f $&re $&im"
    let index = index + 1
  end
end
echo "model_front done"
.endc
.end
