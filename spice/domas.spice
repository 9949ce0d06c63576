* DOMAS top level
.subckt domas ANT TX RX VDD VSS CLK VREF EN TXEN BOOST READY

* rf path and supply clamp
xfront ANT TX RX TX_GS TX_GH TX_BS TX_BH RX_GS RX_GH RX_BS RX_BH VDD VSS rf_front
xclamp VDD VSS rail_clamp

* arm drivers, one control bit and one park bit each
xtxdrv TX_ON TX_PARK TX_GS TX_GH TX_BS TX_BH VDD VNEG VSS arm_drv
xrxdrv RX_ON RX_PARK RX_GS RX_GH RX_BS RX_BH VDD VNEG VSS arm_drv

* negative rail and its loop
xpump PUMP_PH RAIL_GND VNEG VDD VSS pump
xdiv VREF TAP VNEG VSS vdiv
xcomp COMP_CLK COMP_SET TAP DEC VDD VSS comp
xdet CLK CLK_OK VDD VSS clk_det

* control logic, synthesised netlist
xctrl CLK EN CLK_OK TXEN BOOST DEC TX_ON RX_ON TX_PARK RX_PARK PUMP_PH RAIL_GND COMP_CLK COMP_SET READY VDD VSS ctrl
.ends domas
