* synthetic blocks for the datasheet tests
.subckt front ANT TX RX G VDD VSS
xesd ANT VDD VSS esd
xcoil ANT COM coil l=1n
xswitch COM TX RX G VDD VSS sw
.ends front

.subckt coil A B l=1n
l1 A B {l}
.ends coil

.subckt arm ON G VDD VSS
xdrv ON N VDD VSS drv
xlvl N G VDD VSS lvl
.ends arm
