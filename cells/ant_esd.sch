v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Antenna pad ESD: one diode to VDD, four isolated diodes to VSS, and the ANT end of the pi match.} 0 -120 0 0 0.3 0.3 {}
T {Each string diode sits in its own p-well in a deep n-well at VDD, so no anode is the substrate.} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=ANT}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/diode.sym} 300 300 0 0 {name=D1 model=diode_pd2nw_05v5_esd area=32 perim=104 spiceprefix=X}
T {D1, ESD model of the pd2nw_05v5 junction (area scaled by 1.54 inside). Two 1 x 25 um p+ stripes: perimeter for the positive zap, 31 fF at ANT} 320 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 300 330 0 0 {name=l2 lab=ANT}
C {sky130_fd_pr/diode.sym} 700 700 0 0 {name=D2 model=diode_pw2nd_05v5_esd area=26 perim=0 spiceprefix=X}
T {string diodes, ESD model of the pw2nd_05v5 junction (area scaled by 1.54 inside). Two 0.8 x 25 um n+ stripes each, 0.45 V a diode at -1.8 V. Sidewall left out: its 0.2 V built-in potential stops the ngspice transient} 720 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 670 0 0 {name=l3 lab=string_1}
C {lab_pin.sym} 700 730 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 550 0 0 {name=D3 model=diode_pw2nd_05v5_esd area=26 perim=0 spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l5 lab=string_2}
C {lab_pin.sym} 700 580 0 0 {name=l6 lab=string_1}
C {sky130_fd_pr/diode.sym} 700 400 0 0 {name=D4 model=diode_pw2nd_05v5_esd area=26 perim=0 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l7 lab=string_3}
C {lab_pin.sym} 700 430 0 0 {name=l8 lab=string_2}
C {sky130_fd_pr/diode.sym} 700 250 0 0 {name=D5 model=diode_pw2nd_05v5_esd area=26 perim=0 spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l9 lab=ANT}
C {lab_pin.sym} 700 280 0 0 {name=l10 lab=string_3}
C {sky130_fd_pr/diode.sym} 1000 700 0 0 {name=D6 model=model__parasitic__diode_pw2dn area=224 perim=72 spiceprefix=X}
T {p-well to deep n-well junction estimates, 8 x 28 um wells at 1.8 V reverse bias} 1020 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 670 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1000 730 0 0 {name=l12 lab=VSS}
C {capa.sym} 1000 550 0 0 {name=Cj1 m=1 value=70f}
C {lab_pin.sym} 1000 520 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1000 580 0 0 {name=l14 lab=string_1}
C {capa.sym} 1000 400 0 0 {name=Cj2 m=1 value=70f}
C {lab_pin.sym} 1000 370 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1000 430 0 0 {name=l16 lab=string_2}
C {capa.sym} 1000 250 0 0 {name=Cj3 m=1 value=70f}
C {lab_pin.sym} 1000 220 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1000 280 0 0 {name=l18 lab=string_3}
C {sky130_fd_pr/diode.sym} 1300 400 0 0 {name=D10 model=model__parasitic__diode_ps2dn area=1400 perim=150 spiceprefix=X}
T {deep n-well to substrate, 40 x 35 um under the string} 1320 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 370 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 430 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {C1 of the pi match, 0.18 pF: with the diodes and pad it sets the ANT end} 320 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 670 0 0 {name=l21 lab=ANT}
C {lab_pin.sym} 300 730 0 0 {name=l22 lab=VSS}
C {capa.sym} 300 500 0 0 {name=Cpad m=1 value=100f}
T {pad estimate: 60 x 60 um pad and its ESD routing, until the pad is drawn} 320 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 0 {name=l23 lab=ANT}
C {lab_pin.sym} 300 530 0 0 {name=l24 lab=VSS}
