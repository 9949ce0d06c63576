* DOMAS arm driver
.subckt arm_drv ON GS GH BS BH VDD VNEG VSS

* gate levels, VDD to VNEG
xshift ON GS GH VDD VNEG VSS ls_neg

* body levels, VSS or VNEG
xbody GS GH BS BH VDD VNEG VSS body_drv
.ends arm_drv
