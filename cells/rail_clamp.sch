v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC-triggered supply clamp: a fast VDD edge holds the trigger low and turns the big NMOS on.} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
T {250 kohm with the 2 pF below: tau 0.5 us, longer than an HBM event, far shorter than a 10 us ramp} 220 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=trigger}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF trigger capacitor} 220 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 0 {name=l4 lab=trigger}
C {lab_pin.sym} 200 430 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {first stage, small: adds little to the trigger capacitance} 540 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 230 0 0 {name=l7 lab=stage_1}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=trigger}
C {lab_pin.sym} 520 200 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l10 lab=stage_1}
C {lab_pin.sym} 520 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l12 lab=trigger}
C {lab_pin.sym} 520 400 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage, about 4 times the first} 840 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l15 lab=stage_2}
C {lab_pin.sym} 780 200 0 0 {name=l16 lab=stage_1}
C {lab_pin.sym} 820 200 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l18 lab=stage_2}
C {lab_pin.sym} 820 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l20 lab=stage_1}
C {lab_pin.sym} 820 400 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M5 L=0.15 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {driver, 60 um: charges the 4 pF clamp gate in about 1 ns} 1140 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 170 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1120 230 0 0 {name=l23 lab=clamp_gate}
C {lab_pin.sym} 1080 200 0 0 {name=l24 lab=stage_2}
C {lab_pin.sym} 1120 200 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M6 L=0.15 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the clamp gate at VSS in normal operation} 1140 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 370 0 0 {name=l26 lab=clamp_gate}
C {lab_pin.sym} 1120 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1080 400 0 0 {name=l28 lab=stage_2}
C {lab_pin.sym} 1120 400 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 L=0.15 W=2000 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, 2000 um in 100 fingers: about 1 ohm on, tens of nA off at tt} 1440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 270 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l32 lab=clamp_gate}
C {lab_pin.sym} 1420 300 0 0 {name=l33 lab=VSS}
