DOMAS model: ant_esd alone, admittance at ANT with ANT at 0 V
.include "@HEADER@"
.include "@NETLIST@"

vsup vdd 0 {vdd}
vant ant 0 dc 0 ac 1
xesd ant vdd 0 ant_esd

.control
set num_threads=1
ac lin 3 @FSTART@ @FSTOP@

* print the admittance into ANT, the current that the source drives into the node
let value = -i(vant)
let re = real(value[1])
let im = imag(value[1])
echo "esd y_ant $&re $&im"
echo "model_esd done"
.endc
.end
