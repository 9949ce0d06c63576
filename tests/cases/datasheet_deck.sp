synthetic rf bench for the datasheet tests
.include tests/cases/datasheet_block.spice

vsup vdd 0 {vdd}
xfront ant tx rx g vdd 0 front
xarm on g vdd 0 arm
xarm2 on2 g2 vdd 0
+ arm
xres a b 0 sky130_fd_pr__res_high_po_0p35 l=1

.control
* xnot a b c notacell
echo "loss_db = 1"
.endc
.end
