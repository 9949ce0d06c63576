* RF front end
.subckt rf_front ANT TX RX TX_GS TX_GH TX_BS TX_BH RX_GS RX_GH RX_BS RX_BH VDD VSS

* pad ESD and the ANT end of the pi match
xesd ANT VDD VSS ant_esd

* pad estimate, 60 x 60 um pad and its routing, until the pad is drawn
cpad ANT VSS 100f

* 1.6 nH sets a 50 ohm pi with about 0.35 pF at each end
xcoil ANT COM coil l=1.6n

* switch core and the COM end of the pi match
xswitch COM TX RX TX_GS TX_GH TX_BS TX_BH RX_GS RX_GH RX_BS RX_BH VDD VSS rf_switch
.ends rf_front
