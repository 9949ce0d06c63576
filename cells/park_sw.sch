v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {park switch: low rail of one arm driver, VNEG or VSS} 60 -260 0 0 0.3 0.3 {}
T {both NMOS in the p-well at VNEG, so no junction forward-biases while VLOW moves} 60 -225 0 0 0.2 0.2 {}
N 220 -130 220 -170 {lab=VSS}
N 220 -170 120 -170 {lab=VSS}
N 180 -100 100 -100 {lab=PS}
N 220 -70 220 -30 {lab=VLOW}
N 220 -30 220 10 {lab=VLOW}
N 220 -30 360 -30 {lab=VLOW}
N 180 40 100 40 {lab=PH}
N 220 70 220 110 {lab=VNEG}
N 220 40 260 40 {lab=VNEG}
N 260 40 260 110 {lab=VNEG}
N 260 110 220 110 {lab=VNEG}
N 220 110 120 110 {lab=VNEG}
N 220 -100 260 -100 {lab=VNEG}
C {iopin.sym} 120 -170 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -100 0 0 {name=p2 lab=PS}
C {ipin.sym} 100 40 0 0 {name=p3 lab=PH}
C {opin.sym} 360 -30 0 0 {name=p4 lab=VLOW}
C {iopin.sym} 120 110 0 1 {name=p5 lab=VNEG}
C {lab_pin.sym} 260 -100 2 0 {name=l1 sig_type=std_logic lab=VNEG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M2 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W 20 u: park, Vgs only VDD with Vsb 1.2 V, well under the 8 kohm gate feeds at ss, 0 C} 300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W 10 u: release, Vgs is VDD - VNEG, carries the shunt gate's fall when the arm turns on} 300 10 0 0 0.2 0.2 {}
T {wire estimate, until drawn} 60 170 0 0 0.2 0.2 {}
C {capa.sym} 400 210 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 400 180 2 1 {name=l2 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 400 240 2 1 {name=l3 sig_type=std_logic lab=VSS}
