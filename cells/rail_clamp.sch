v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC-triggered supply clamp: a fast VDD edge holds the trigger low and turns the big NMOS on.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 300 0 0 {name=p2 lab=VSS}
N 0 -100 100 -100 {lab=VDD}
N 0 300 100 300 {lab=VSS}
N 100 -100 320 -100 {lab=VDD}
N 100 300 320 300 {lab=VSS}
N 320 -100 520 -100 {lab=VDD}
N 320 300 520 300 {lab=VSS}
N 520 -100 720 -100 {lab=VDD}
N 520 300 720 300 {lab=VSS}
N 720 -100 920 -100 {lab=VDD}
N 720 300 920 300 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 40 0 0 {name=R1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
T {250 kohm with C1: tau 0.5 us, longer than an HBM event,} 120 20 0 0 0.2 0.2 {}
T {far shorter than a 10 us ramp} 120 36 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 40 0 0 {name=l1 lab=VSS}
N 100 -100 100 10 {lab=VDD}
N 100 70 100 100 {lab=trigger}
N 100 100 100 140 {lab=trigger}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 170 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF trigger capacitor} 120 190 0 0 0.2 0.2 {}
N 100 200 100 300 {lab=VSS}
N 100 100 190 100 {lab=trigger}
N 190 100 280 100 {lab=trigger}
C {lab_wire.sym} 190 100 0 0 {name=l20 lab=trigger}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {first stage, small: adds little to the trigger capacitance} 340 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um: the first stage only needs to pull stage_1 low} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=VSS}
N 320 -30 320 -100 {lab=VDD}
N 320 30 320 100 {lab=stage_1}
N 320 100 320 170 {lab=stage_1}
N 320 230 320 300 {lab=VSS}
N 280 0 280 100 {lab=trigger}
N 280 100 280 200 {lab=trigger}
N 320 100 400 100 {lab=stage_1}
N 400 100 480 100 {lab=stage_1}
C {lab_wire.sym} 400 100 0 0 {name=l21 lab=stage_1}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage, about 4 times the first} 540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 0 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um, the ratio of the first stage} 540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 200 0 1 {name=l6 lab=VSS}
N 520 -30 520 -100 {lab=VDD}
N 520 30 520 100 {lab=stage_2}
N 520 100 520 170 {lab=stage_2}
N 520 230 520 300 {lab=VSS}
N 480 0 480 100 {lab=stage_1}
N 480 100 480 200 {lab=stage_1}
N 520 100 600 100 {lab=stage_2}
N 600 100 680 100 {lab=stage_2}
C {lab_wire.sym} 600 100 0 0 {name=l22 lab=stage_2}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {driver, 60 um: charges the 4 pF clamp gate in about 1 ns} 740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 0 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M6 L=0.15 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the clamp gate at VSS in normal operation} 740 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 200 0 1 {name=l8 lab=VSS}
N 720 -30 720 -100 {lab=VDD}
N 720 30 720 100 {lab=clamp_gate}
N 720 100 720 170 {lab=clamp_gate}
N 720 230 720 300 {lab=VSS}
N 680 0 680 100 {lab=stage_2}
N 680 100 680 200 {lab=stage_2}
N 720 100 800 100 {lab=clamp_gate}
N 800 100 880 100 {lab=clamp_gate}
C {lab_wire.sym} 800 100 0 0 {name=l23 lab=clamp_gate}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M7 L=0.15 W=2000 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, 2000 um in 100 fingers: about 1 ohm on, tens of nA off at tt} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 100 0 1 {name=l9 lab=VSS}
N 920 70 920 -100 {lab=VDD}
N 920 130 920 300 {lab=VSS}
