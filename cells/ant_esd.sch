v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Antenna pad ESD: one diode to VDD, four isolated diodes to VSS, and the ANT end of the pi match.} -200 -300 0 0 0.3 0.3 {}
T {Each string diode sits in its own p-well in the deep n-well at VDD, so no anode is the substrate.} -200 -270 0 0 0.3 0.3 {}
T {The p-well, n-well and deep n-well capacitances come from the layout. The pad is a load of rf_front.} -200 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 2 0 {name=p1 lab=ANT}
C {iopin.sym} -200 -150 2 0 {name=p2 lab=VDD}
C {iopin.sym} -200 510 2 0 {name=p3 lab=VSS}
N -200 0 100 0 {lab=ANT}
N 100 0 250 0 {lab=ANT}
N 250 0 450 0 {lab=ANT}
N -200 -150 100 -150 {lab=VDD}
N -200 510 250 510 {lab=VSS}
N 250 510 450 510 {lab=VSS}
C {sky130_fd_pr/diode.sym} 100 -60 0 0 {name=D1 model=diode_pd2nw_05v5 area=50 perim=104 spiceprefix=X}
T {D1: two 1 x 25 um p+ stripes, 104 um of edge for the positive zap} 120 -100 0 0 0.2 0.2 {}
N 100 -30 100 0 {lab=ANT}
N 100 -150 100 -90 {lab=VDD}
C {sky130_fd_pr/diode.sym} 250 60 0 0 {name=D5 model=diode_pw2nd_05v5 area=50 perim=104 spiceprefix=X}
N 250 0 250 30 {lab=ANT}
C {sky130_fd_pr/diode.sym} 250 180 0 0 {name=D4 model=diode_pw2nd_05v5 area=50 perim=104 spiceprefix=X}
N 250 90 250 150 {lab=string_3}
C {lab_wire.sym} 250 120 0 0 {name=l1 sig_type=std_logic lab=string_3}
C {sky130_fd_pr/diode.sym} 250 300 0 0 {name=D3 model=diode_pw2nd_05v5 area=50 perim=104 spiceprefix=X}
N 250 210 250 270 {lab=string_2}
C {lab_wire.sym} 250 240 0 0 {name=l2 sig_type=std_logic lab=string_2}
C {sky130_fd_pr/diode.sym} 250 420 0 0 {name=D2 model=diode_pw2nd_05v5 area=50 perim=104 spiceprefix=X}
N 250 330 250 390 {lab=string_1}
C {lab_wire.sym} 250 360 0 0 {name=l3 sig_type=std_logic lab=string_1}
N 250 450 250 510 {lab=VSS}
T {D2 to D5: two 1 x 25 um n+ stripes each, 104 um of edge for the negative zap.
Four in series, so -1.6 V on ANT puts only 0.4 V on each} 270 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 60 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {C1: 9 x 9 um, 0.18 pF, the ANT end of the pi match with the diodes and pad} 470 80 0 0 0.2 0.2 {}
N 450 0 450 30 {lab=ANT}
N 450 90 450 510 {lab=VSS}
