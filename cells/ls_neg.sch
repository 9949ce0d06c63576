v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -170 0 0 {name=p2 lab=GS}
C {opin.sym} -300 -140 0 0 {name=p3 lab=GH}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VNEG}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VLOW}
T {input inverter on VDD and VSS} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 2 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 2 1 {name=l8 sig_type=std_logic lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -200 2 1 {name=l10 sig_type=std_logic lab=VDD}
T {W 1 u: drives one 4 u gate} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 2 1 {name=l11 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 -70 2 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -100 2 1 {name=l14 sig_type=std_logic lab=VSS}
T {W 0.5 u: half of M1 for a centred trip} 60 -110 0 0 0.2 0.2 {}
T {cross-coupled core, NMOS in p-well at VNEG} 400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 2 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -170 2 1 {name=l16 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 380 -200 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 -200 2 1 {name=l18 sig_type=std_logic lab=VDD}
T {W 4 u: overpowers M5 at ss, 0 C, 1.62 V, VNEG -1.2 V (2 u is the edge)} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 2 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -170 2 1 {name=l20 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 780 -200 0 0 {name=l21 sig_type=std_logic lab=INB}
C {lab_pin.sym} 820 -200 2 1 {name=l22 sig_type=std_logic lab=VDD}
T {W 4 u: matches M3} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M5 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 2 1 {name=l23 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 420 -70 2 1 {name=l24 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 380 -100 0 0 {name=l25 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 420 -100 2 1 {name=l26 sig_type=std_logic lab=VNEG}
T {L 2 u: weak latch, so the PMOS wins} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 2 1 {name=l27 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 820 -70 2 1 {name=l28 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 780 -100 0 0 {name=l29 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 820 -100 2 1 {name=l30 sig_type=std_logic lab=VNEG}
T {L 2 u: matches M5} 860 -110 0 0 0.2 0.2 {}
T {output buffers, VDD to VLOW (VNEG, or VSS where an arm driver parks)} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=M7 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 2 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 2 1 {name=l32 sig_type=std_logic lab=GS}
C {lab_pin.sym} -20 100 0 0 {name=l33 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 20 100 2 1 {name=l34 sig_type=std_logic lab=VDD}
T {W 6 u: well under the 20 kohm gate feed at VNEG 0} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M8 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 2 1 {name=l35 sig_type=std_logic lab=GS}
C {lab_pin.sym} 20 230 2 1 {name=l36 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} -20 200 0 0 {name=l37 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 20 200 2 1 {name=l38 sig_type=std_logic lab=VNEG}
T {W 3 u: half of M7} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=M9 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 2 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 130 2 1 {name=l40 sig_type=std_logic lab=GH}
C {lab_pin.sym} 380 100 0 0 {name=l41 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 420 100 2 1 {name=l42 sig_type=std_logic lab=VDD}
T {W 6 u: as M7} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M10 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 2 1 {name=l43 sig_type=std_logic lab=GH}
C {lab_pin.sym} 420 230 2 1 {name=l44 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 380 200 0 0 {name=l45 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 420 200 2 1 {name=l46 sig_type=std_logic lab=VNEG}
T {W 3 u: as M8} 460 190 0 0 0.2 0.2 {}
T {p-well to deep n-well junction left out: the kit diode models give a false operating point on a node without a source} 800 40 0 0 0.2 0.2 {}
T {wire estimates, until drawn} 0 300 0 0 0.2 0.2 {}
C {capa.sym} 0 360 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 0 330 2 1 {name=l47 sig_type=std_logic lab=LEFT}
C {lab_pin.sym} 0 390 2 1 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 100 360 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 100 330 2 1 {name=l49 sig_type=std_logic lab=RIGHT}
C {lab_pin.sym} 100 390 2 1 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 200 360 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 200 330 2 1 {name=l51 sig_type=std_logic lab=GS}
C {lab_pin.sym} 200 390 2 1 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 300 360 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 300 330 2 1 {name=l53 sig_type=std_logic lab=GH}
C {lab_pin.sym} 300 390 2 1 {name=l54 sig_type=std_logic lab=VSS}
