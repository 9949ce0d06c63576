v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC-triggered supply clamp: a fast VDD edge holds the trigger low and turns the big NMOS on.} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 300 0 0 {name=p2 lab=VSS}
N 0 -100 100 -100 {lab=VDD}
N 0 300 100 300 {lab=VSS}
N 100 -100 420 -100 {lab=VDD}
N 100 300 420 300 {lab=VSS}
N 420 -100 780 -100 {lab=VDD}
N 420 300 780 300 {lab=VSS}
N 780 -100 1140 -100 {lab=VDD}
N 780 300 1140 300 {lab=VSS}
N 1140 -100 1500 -100 {lab=VDD}
N 1140 300 1500 300 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 40 0 0 {name=R1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
T {250 kohm with C1: tau 0.5 us,
longer than an HBM event,
far shorter than a 10 us ramp} 130 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 40 0 0 {name=l1 lab=VSS}
N 100 -100 100 10 {lab=VDD}
N 100 70 100 100 {lab=trigger}
N 100 100 100 140 {lab=trigger}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 170 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF trigger capacitor} 130 180 0 0 0.2 0.2 {}
N 100 200 100 300 {lab=VSS}
N 100 100 240 100 {lab=trigger}
N 240 100 380 100 {lab=trigger}
C {lab_wire.sym} 240 100 0 0 {name=l20 lab=trigger}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {first stage, small: adds
little to the trigger capacitance} 460 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um: stage_1 only needs
to be pulled low} 460 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 200 0 1 {name=l4 lab=VSS}
N 420 -30 420 -100 {lab=VDD}
N 420 30 420 100 {lab=stage_1}
N 420 100 420 170 {lab=stage_1}
N 420 230 420 300 {lab=VSS}
N 380 0 380 100 {lab=trigger}
N 380 100 380 200 {lab=trigger}
N 420 100 580 100 {lab=stage_1}
N 580 100 740 100 {lab=stage_1}
C {lab_wire.sym} 580 100 0 0 {name=l21 lab=stage_1}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage, about
4 times the first} 820 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um, the ratio
of the first stage} 820 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 200 0 1 {name=l6 lab=VSS}
N 780 -30 780 -100 {lab=VDD}
N 780 30 780 100 {lab=stage_2}
N 780 100 780 170 {lab=stage_2}
N 780 230 780 300 {lab=VSS}
N 740 0 740 100 {lab=stage_1}
N 740 100 740 200 {lab=stage_1}
N 780 100 940 100 {lab=stage_2}
N 940 100 1100 100 {lab=stage_2}
C {lab_wire.sym} 940 100 0 0 {name=l22 lab=stage_2}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M5 L=0.15 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {driver, 60 um: charges the
4 pF clamp gate in about 1 ns} 1180 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 0 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=M6 L=0.15 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the clamp gate
at VSS in normal operation} 1180 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 200 0 1 {name=l8 lab=VSS}
N 1140 -30 1140 -100 {lab=VDD}
N 1140 30 1140 100 {lab=clamp_gate}
N 1140 100 1140 170 {lab=clamp_gate}
N 1140 230 1140 300 {lab=VSS}
N 1100 0 1100 100 {lab=stage_2}
N 1100 100 1100 200 {lab=stage_2}
N 1140 100 1300 100 {lab=clamp_gate}
N 1300 100 1460 100 {lab=clamp_gate}
C {lab_wire.sym} 1300 100 0 0 {name=l23 lab=clamp_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=M7 L=0.15 W=2000 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, 2000 um in 100 fingers:
about 1 ohm on, tens of nA off at tt} 1540 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 100 0 1 {name=l9 lab=VSS}
N 1500 70 1500 -100 {lab=VDD}
N 1500 130 1500 300 {lab=VSS}
