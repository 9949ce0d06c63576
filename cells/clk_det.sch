v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_CLK lab=CLK}
C {opin.sym} -400 -370 0 0 {name=p_CLK_OK lab=CLK_OK}
C {iopin.sym} -400 -340 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p_VSS lab=VSS}
T {Each CLK cycle tops up HOLD from CS (charged to VDD while CLK is low); R1..R12 drain it, so HOLD sits near 0.8 VDD while CLK runs and falls below the Schmitt threshold about 1 us after it stops} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l_MP1_t lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l_MP1_g lab=CLK}
C {lab_pin.sym} 20 -370 0 1 {name=l_MP1_s lab=ckn}
C {lab_pin.sym} 20 -400 0 1 {name=l_MP1_b lab=VDD}
T {MP1: clock buffer} 40 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l_MN1_t lab=ckn}
C {lab_pin.sym} -20 -250 0 0 {name=l_MN1_g lab=CLK}
C {lab_pin.sym} 20 -220 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l_MN1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l_MP2_t lab=VDD}
C {lab_pin.sym} 230 -400 0 0 {name=l_MP2_g lab=ckn}
C {lab_pin.sym} 270 -370 0 1 {name=l_MP2_s lab=ckp}
C {lab_pin.sym} 270 -400 0 1 {name=l_MP2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l_MN2_t lab=ckp}
C {lab_pin.sym} 230 -250 0 0 {name=l_MN2_g lab=ckn}
C {lab_pin.sym} 270 -220 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 270 -250 0 1 {name=l_MN2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l_MP3_t lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l_MP3_g lab=ckp}
C {lab_pin.sym} 520 -370 0 1 {name=l_MP3_s lab=CS}
C {lab_pin.sym} 520 -400 0 1 {name=l_MP3_b lab=VDD}
T {MP3: charges CS while CLK is low} 540 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -400 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=l_MP4_t lab=CS}
C {lab_pin.sym} 730 -400 0 0 {name=l_MP4_g lab=ckn}
C {lab_pin.sym} 770 -370 0 1 {name=l_MP4_s lab=HOLD}
C {lab_pin.sym} 770 -400 0 1 {name=l_MP4_b lab=VDD}
T {MP4: shares CS into HOLD while CLK is high} 790 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -220 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -250 0 0 {name=l_C1_t lab=CS}
C {lab_pin.sym} 500 -190 0 0 {name=l_C1_b lab=VSS}
T {C1: CS 0.25 pF: HOLD gains 20% of its gap per cycle, so release takes about 4 cycles} 520 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -220 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -250 0 0 {name=l_C2_t lab=HOLD}
C {lab_pin.sym} 750 -190 0 0 {name=l_C2_b lab=VSS}
T {C2: HOLD 1 pF with about 1.2 Mohm: 1.2 us time constant} 770 -210 0 0 0.15 0.15 {}
T {R1..R12: res_high_po 0.35 x 100 um, about 1.2 Mohm in all} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -40 0 0 {name=R1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -70 0 0 {name=l_R1_p lab=HOLD}
C {lab_pin.sym} 0 -10 0 0 {name=l_R1_m lab=r1}
C {lab_pin.sym} -20 -40 0 0 {name=l_R1_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 -40 0 0 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 -70 0 0 {name=l_R2_p lab=r1}
C {lab_pin.sym} 80 -10 0 0 {name=l_R2_m lab=r2}
C {lab_pin.sym} 60 -40 0 0 {name=l_R2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -40 0 0 {name=R3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 -70 0 0 {name=l_R3_p lab=r2}
C {lab_pin.sym} 160 -10 0 0 {name=l_R3_m lab=r3}
C {lab_pin.sym} 140 -40 0 0 {name=l_R3_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -40 0 0 {name=R4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -70 0 0 {name=l_R4_p lab=r3}
C {lab_pin.sym} 240 -10 0 0 {name=l_R4_m lab=r4}
C {lab_pin.sym} 220 -40 0 0 {name=l_R4_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -40 0 0 {name=R5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -70 0 0 {name=l_R5_p lab=r4}
C {lab_pin.sym} 320 -10 0 0 {name=l_R5_m lab=r5}
C {lab_pin.sym} 300 -40 0 0 {name=l_R5_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -40 0 0 {name=R6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -70 0 0 {name=l_R6_p lab=r5}
C {lab_pin.sym} 400 -10 0 0 {name=l_R6_m lab=r6}
C {lab_pin.sym} 380 -40 0 0 {name=l_R6_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -40 0 0 {name=R7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -70 0 0 {name=l_R7_p lab=r6}
C {lab_pin.sym} 480 -10 0 0 {name=l_R7_m lab=r7}
C {lab_pin.sym} 460 -40 0 0 {name=l_R7_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -40 0 0 {name=R8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -70 0 0 {name=l_R8_p lab=r7}
C {lab_pin.sym} 560 -10 0 0 {name=l_R8_m lab=r8}
C {lab_pin.sym} 540 -40 0 0 {name=l_R8_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -40 0 0 {name=R9
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -70 0 0 {name=l_R9_p lab=r8}
C {lab_pin.sym} 640 -10 0 0 {name=l_R9_m lab=r9}
C {lab_pin.sym} 620 -40 0 0 {name=l_R9_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -40 0 0 {name=R10
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -70 0 0 {name=l_R10_p lab=r9}
C {lab_pin.sym} 720 -10 0 0 {name=l_R10_m lab=r10}
C {lab_pin.sym} 700 -40 0 0 {name=l_R10_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -40 0 0 {name=R11
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -70 0 0 {name=l_R11_p lab=r10}
C {lab_pin.sym} 800 -10 0 0 {name=l_R11_m lab=r11}
C {lab_pin.sym} 780 -40 0 0 {name=l_R11_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -40 0 0 {name=R12
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -70 0 0 {name=l_R12_p lab=r11}
C {lab_pin.sym} 880 -10 0 0 {name=l_R12_m lab=VSS}
C {lab_pin.sym} 860 -40 0 0 {name=l_R12_b lab=VSS}
T {Schmitt trigger on HOLD, so the slow ramp gives one clean edge} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l_MP5_t lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l_MP5_g lab=HOLD}
C {lab_pin.sym} 20 180 0 1 {name=l_MP5_s lab=sp}
C {lab_pin.sym} 20 150 0 1 {name=l_MP5_b lab=VDD}
T {MP5: long devices keep the crowbar current on the slow ramp under 1 uA} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l_MP6_t lab=sp}
C {lab_pin.sym} 230 150 0 0 {name=l_MP6_g lab=HOLD}
C {lab_pin.sym} 270 180 0 1 {name=l_MP6_s lab=sout}
C {lab_pin.sym} 270 150 0 1 {name=l_MP6_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l_MN6_t lab=sout}
C {lab_pin.sym} 230 300 0 0 {name=l_MN6_g lab=HOLD}
C {lab_pin.sym} 270 330 0 1 {name=l_MN6_s lab=sn}
C {lab_pin.sym} 270 300 0 1 {name=l_MN6_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_MN5_t lab=sn}
C {lab_pin.sym} -20 300 0 0 {name=l_MN5_g lab=HOLD}
C {lab_pin.sym} 20 330 0 1 {name=l_MN5_s lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_MN5_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MP7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l_MP7_t lab=sp}
C {lab_pin.sym} 480 150 0 0 {name=l_MP7_g lab=sout}
C {lab_pin.sym} 520 180 0 1 {name=l_MP7_s lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l_MP7_b lab=VDD}
T {MP7: weak feedback: falls at about 0.7 V} 540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l_MN7_t lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l_MN7_g lab=sout}
C {lab_pin.sym} 520 330 0 1 {name=l_MN7_s lab=sn}
C {lab_pin.sym} 520 300 0 1 {name=l_MN7_b lab=VSS}
T {MN7: weak feedback: rises at about 1 V} 540 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 150 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l_MP8_t lab=VDD}
C {lab_pin.sym} 730 150 0 0 {name=l_MP8_g lab=sout}
C {lab_pin.sym} 770 180 0 1 {name=l_MP8_s lab=o1}
C {lab_pin.sym} 770 150 0 1 {name=l_MP8_b lab=VDD}
T {MP8: buffer} 790 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l_MN8_t lab=o1}
C {lab_pin.sym} 730 300 0 0 {name=l_MN8_g lab=sout}
C {lab_pin.sym} 770 330 0 1 {name=l_MN8_s lab=VSS}
C {lab_pin.sym} 770 300 0 1 {name=l_MN8_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l_MP9_t lab=VDD}
C {lab_pin.sym} 980 150 0 0 {name=l_MP9_g lab=o1}
C {lab_pin.sym} 1020 180 0 1 {name=l_MP9_s lab=o2}
C {lab_pin.sym} 1020 150 0 1 {name=l_MP9_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l_MN9_t lab=o2}
C {lab_pin.sym} 980 300 0 0 {name=l_MN9_g lab=o1}
C {lab_pin.sym} 1020 330 0 1 {name=l_MN9_s lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l_MN9_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 150 0 0 {name=MP10 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 120 0 1 {name=l_MP10_t lab=VDD}
C {lab_pin.sym} 1230 150 0 0 {name=l_MP10_g lab=o2}
C {lab_pin.sym} 1270 180 0 1 {name=l_MP10_s lab=CLK_OK}
C {lab_pin.sym} 1270 150 0 1 {name=l_MP10_b lab=VDD}
T {MP10: drives the logic reset net} 1290 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 270 0 1 {name=l_MN10_t lab=CLK_OK}
C {lab_pin.sym} 1230 300 0 0 {name=l_MN10_g lab=o2}
C {lab_pin.sym} 1270 330 0 1 {name=l_MN10_s lab=VSS}
C {lab_pin.sym} 1270 300 0 1 {name=l_MN10_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 120 0 0 {name=l_C3_t lab=VDD}
C {lab_pin.sym} 1400 180 0 0 {name=l_C3_b lab=sout}
T {C3: holds sout at VDD, so CLK_OK stays low while VDD ramps} 1420 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l_C4_t lab=o1}
C {lab_pin.sym} 1400 330 0 0 {name=l_C4_b lab=VSS}
C {capa.sym} 1500 150 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 1500 120 0 0 {name=l_Cw1_t lab=HOLD}
C {lab_pin.sym} 1500 180 0 0 {name=l_Cw1_b lab=VSS}
C {capa.sym} 1600 150 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 1600 120 0 0 {name=l_Cw2_t lab=CLK_OK}
C {lab_pin.sym} 1600 180 0 0 {name=l_Cw2_b lab=VSS}
T {Cw1, Cw2: wire estimates until the detector is drawn} 1500 220 0 0 0.15 0.15 {}
