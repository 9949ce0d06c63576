* DOMAS arm driver
.subckt arm_drv ON PARK GS GH BS BH VDD VNEG VSS

* gate levels, VDD to the low rail
xshift ON GS GH VDD VNEG VSS LOW ls_neg

* park command, VDD to VNEG
xparkshift PARK PARK_S PARK_H VDD VNEG VSS VNEG ls_neg

* Hold the low rail at VSS while parked, with its path to VNEG open. The series
* gate and body then sit at VSS through their own pull-downs, which stay on.
xpark PARK_S PARK_H LOW VNEG VSS park_sw

* body levels, VSS or the low rail
xbody GS GH BS BH VDD VNEG VSS LOW body_drv
.ends arm_drv
