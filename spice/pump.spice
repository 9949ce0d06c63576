* Negative rail pump
.subckt pump PUMP_PH RAIL_GND VNEG VDD VSS

* shift pump phase and rail switch command to VDD-to-VNEG swing
xphase PUMP_PH PHASE_S PHASE_H VDD VNEG VSS VNEG ls_neg
xrail RAIL_GND RAIL_S RAIL_H VDD VNEG VSS VNEG ls_neg

* pump core with reservoir and rail switch
xcore PHASE_S RAIL_S VNEG VDD VSS cp_neg
.ends pump
