v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=GS}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=GH}
C {opin.sym} -300 -140 0 0 {name=p3 lab=BS}
C {opin.sym} -300 -110 0 0 {name=p4 lab=BH}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VNEG}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 10 0 0 {name=p8 lab=VLOW}
T {series body, all NMOS in p-well at VNEG} 0 -260 0 0 0.2 0.2 {}
T {pull-downs to VLOW, which the arm driver releases from VNEG while parked} 0 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 2 1 {name=l8 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 -170 2 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=GS}
C {lab_pin.sym} 20 -200 2 1 {name=l11 sig_type=std_logic lab=VNEG}
T {W 5 u: 1.4 kohm at ss, 0 C, 1.62 V with Vsb 1.2 V} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -90 2 1 {name=l12 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 -30 2 1 {name=l13 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} -20 -60 0 0 {name=l14 sig_type=std_logic lab=GH}
C {lab_pin.sym} 20 -60 2 1 {name=l15 sig_type=std_logic lab=VNEG}
T {W 2 u: Vgs is VDD - VNEG, 1.3 kohm at ss, 0 C} 60 -70 0 0 0.2 0.2 {}
T {shunt body} 500 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=M3 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 2 1 {name=l16 sig_type=std_logic lab=BH}
C {lab_pin.sym} 520 -170 2 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=l18 sig_type=std_logic lab=GH}
C {lab_pin.sym} 520 -200 2 1 {name=l19 sig_type=std_logic lab=VNEG}
T {W 5 u: as M1} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -60 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -90 2 1 {name=l20 sig_type=std_logic lab=BH}
C {lab_pin.sym} 520 -30 2 1 {name=l21 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 480 -60 0 0 {name=l22 sig_type=std_logic lab=GS}
C {lab_pin.sym} 520 -60 2 1 {name=l23 sig_type=std_logic lab=VNEG}
T {W 2 u: as M2} 560 -70 0 0 0.2 0.2 {}
T {p-well to deep n-well junction left out: the kit diode models give a false operating point on a node without a source} 0 60 0 0 0.2 0.2 {}
T {wire estimates, until drawn} 500 60 0 0 0.2 0.2 {}
C {capa.sym} 500 120 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 500 90 2 1 {name=l24 sig_type=std_logic lab=BS}
C {lab_pin.sym} 500 150 2 1 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} 600 120 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 600 90 2 1 {name=l26 sig_type=std_logic lab=BH}
C {lab_pin.sym} 600 150 2 1 {name=l27 sig_type=std_logic lab=VSS}
