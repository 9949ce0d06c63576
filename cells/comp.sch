v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -400 -370 0 0 {name=p_SET lab=SET}
C {ipin.sym} -400 -340 0 0 {name=p_TAP lab=TAP}
C {opin.sym} -400 -310 0 0 {name=p_DEC lab=DEC}
C {iopin.sym} -400 -280 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p_VSS lab=VSS}
T {StrongARM latch, PMOS input pair; op wins (DEC = 0) when TAP is below VSS} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l_MC1_t lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l_MC1_g lab=CLK}
C {lab_pin.sym} 20 -370 0 1 {name=l_MC1_s lab=clkb}
C {lab_pin.sym} 20 -400 0 1 {name=l_MC1_b lab=VDD}
T {MC1: drives the tail and four resets} 40 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l_MC2_t lab=clkb}
C {lab_pin.sym} -20 -250 0 0 {name=l_MC2_g lab=CLK}
C {lab_pin.sym} 20 -220 0 1 {name=l_MC2_s lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l_MC2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MT L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l_MT_t lab=VDD}
C {lab_pin.sym} 230 -400 0 0 {name=l_MT_g lab=clkb}
C {lab_pin.sym} 270 -370 0 1 {name=l_MT_s lab=tail}
C {lab_pin.sym} 270 -400 0 1 {name=l_MT_b lab=VDD}
T {MT: tail current set by the clock, L 0.5 for a softer start} 290 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M1 L=1.5 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l_M1_t lab=tail}
C {lab_pin.sym} 480 -400 0 0 {name=l_M1_g lab=TAP}
C {lab_pin.sym} 520 -370 0 1 {name=l_M1_s lab=x1}
C {lab_pin.sym} 520 -400 0 1 {name=l_M1_b lab=VDD}
T {M1: 8 x 1.5 um pair: offset sigma under 5 mV at TAP} 540 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -400 0 0 {name=M2 L=1.5 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=l_M2_t lab=tail}
C {lab_pin.sym} 730 -400 0 0 {name=l_M2_g lab=REF}
C {lab_pin.sym} 770 -370 0 1 {name=l_M2_s lab=x2}
C {lab_pin.sym} 770 -400 0 1 {name=l_M2_b lab=VDD}
T {M2: matches M1} 790 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l_M3_t lab=x1}
C {lab_pin.sym} 480 -250 0 0 {name=l_M3_g lab=on}
C {lab_pin.sym} 520 -220 0 1 {name=l_M3_s lab=op}
C {lab_pin.sym} 520 -250 0 1 {name=l_M3_b lab=VDD}
T {M3: regenerative pair, sized with M5 and M6 for matching} 540 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -250 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -280 0 1 {name=l_M4_t lab=x2}
C {lab_pin.sym} 730 -250 0 0 {name=l_M4_g lab=op}
C {lab_pin.sym} 770 -220 0 1 {name=l_M4_s lab=on}
C {lab_pin.sym} 770 -250 0 1 {name=l_M4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l_M5_t lab=op}
C {lab_pin.sym} 480 -100 0 0 {name=l_M5_g lab=on}
C {lab_pin.sym} 520 -70 0 1 {name=l_M5_s lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l_M5_b lab=VSS}
T {M5: pull-down of the loser} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l_M6_t lab=on}
C {lab_pin.sym} 730 -100 0 0 {name=l_M6_g lab=op}
C {lab_pin.sym} 770 -70 0 1 {name=l_M6_s lab=VSS}
C {lab_pin.sym} 770 -100 0 1 {name=l_M6_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l_MR1_t lab=x1}
C {lab_pin.sym} 980 -400 0 0 {name=l_MR1_g lab=clkb}
C {lab_pin.sym} 1020 -370 0 1 {name=l_MR1_s lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l_MR1_b lab=VSS}
T {MR1: clears x1, x2, op and on while CLK is low} 1040 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l_MR2_t lab=x2}
C {lab_pin.sym} 1230 -400 0 0 {name=l_MR2_g lab=clkb}
C {lab_pin.sym} 1270 -370 0 1 {name=l_MR2_s lab=VSS}
C {lab_pin.sym} 1270 -400 0 1 {name=l_MR2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l_MR3_t lab=op}
C {lab_pin.sym} 980 -250 0 0 {name=l_MR3_g lab=clkb}
C {lab_pin.sym} 1020 -220 0 1 {name=l_MR3_s lab=VSS}
C {lab_pin.sym} 1020 -250 0 1 {name=l_MR3_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -250 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -280 0 1 {name=l_MR4_t lab=on}
C {lab_pin.sym} 1230 -250 0 0 {name=l_MR4_g lab=clkb}
C {lab_pin.sym} 1270 -220 0 1 {name=l_MR4_s lab=VSS}
C {lab_pin.sym} 1270 -250 0 1 {name=l_MR4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l_MI1_t lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l_MI1_g lab=op}
C {lab_pin.sym} 1520 -370 0 1 {name=l_MI1_s lab=opb}
C {lab_pin.sym} 1520 -400 0 1 {name=l_MI1_b lab=VDD}
T {MI1: threshold near VDD/2 keeps the loser's bump out of the latch} 1540 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l_MI2_t lab=opb}
C {lab_pin.sym} 1480 -250 0 0 {name=l_MI2_g lab=op}
C {lab_pin.sym} 1520 -220 0 1 {name=l_MI2_s lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l_MI2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -400 0 0 {name=MI3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -430 0 1 {name=l_MI3_t lab=VDD}
C {lab_pin.sym} 1730 -400 0 0 {name=l_MI3_g lab=on}
C {lab_pin.sym} 1770 -370 0 1 {name=l_MI3_s lab=onb}
C {lab_pin.sym} 1770 -400 0 1 {name=l_MI3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -250 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -280 0 1 {name=l_MI4_t lab=onb}
C {lab_pin.sym} 1730 -250 0 0 {name=l_MI4_g lab=on}
C {lab_pin.sym} 1770 -220 0 1 {name=l_MI4_s lab=VSS}
C {lab_pin.sym} 1770 -250 0 1 {name=l_MI4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MS1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l_MS1_t lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l_MS1_g lab=SET}
C {lab_pin.sym} 2020 -370 0 1 {name=l_MS1_s lab=setb}
C {lab_pin.sym} 2020 -400 0 1 {name=l_MS1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l_MS2_t lab=setb}
C {lab_pin.sym} 1980 -250 0 0 {name=l_MS2_g lab=SET}
C {lab_pin.sym} 2020 -220 0 1 {name=l_MS2_s lab=VSS}
C {lab_pin.sym} 2020 -250 0 1 {name=l_MS2_b lab=VSS}
T {SR latch: q = NAND(onb, qb, setb) so SET wins, qb = NAND(q, opb)} 1500 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MQ1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_MQ1_t lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l_MQ1_g lab=onb}
C {lab_pin.sym} 20 130 0 1 {name=l_MQ1_s lab=q}
C {lab_pin.sym} 20 100 0 1 {name=l_MQ1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MQ2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l_MQ2_t lab=VDD}
C {lab_pin.sym} 230 100 0 0 {name=l_MQ2_g lab=qb}
C {lab_pin.sym} 270 130 0 1 {name=l_MQ2_s lab=q}
C {lab_pin.sym} 270 100 0 1 {name=l_MQ2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MQ3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l_MQ3_t lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l_MQ3_g lab=setb}
C {lab_pin.sym} 520 130 0 1 {name=l_MQ3_s lab=q}
C {lab_pin.sym} 520 100 0 1 {name=l_MQ3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l_MQ4_t lab=q}
C {lab_pin.sym} -20 250 0 0 {name=l_MQ4_g lab=onb}
C {lab_pin.sym} 20 280 0 1 {name=l_MQ4_s lab=nq1}
C {lab_pin.sym} 20 250 0 1 {name=l_MQ4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MQ5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l_MQ5_t lab=nq1}
C {lab_pin.sym} 230 250 0 0 {name=l_MQ5_g lab=qb}
C {lab_pin.sym} 270 280 0 1 {name=l_MQ5_s lab=nq2}
C {lab_pin.sym} 270 250 0 1 {name=l_MQ5_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MQ6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l_MQ6_t lab=nq2}
C {lab_pin.sym} 480 250 0 0 {name=l_MQ6_g lab=setb}
C {lab_pin.sym} 520 280 0 1 {name=l_MQ6_s lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l_MQ6_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MQ7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l_MQ7_t lab=VDD}
C {lab_pin.sym} 730 100 0 0 {name=l_MQ7_g lab=q}
C {lab_pin.sym} 770 130 0 1 {name=l_MQ7_s lab=qb}
C {lab_pin.sym} 770 100 0 1 {name=l_MQ7_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MQ8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l_MQ8_t lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l_MQ8_g lab=opb}
C {lab_pin.sym} 1020 130 0 1 {name=l_MQ8_s lab=qb}
C {lab_pin.sym} 1020 100 0 1 {name=l_MQ8_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=MQ9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l_MQ9_t lab=qb}
C {lab_pin.sym} 730 250 0 0 {name=l_MQ9_g lab=q}
C {lab_pin.sym} 770 280 0 1 {name=l_MQ9_s lab=nq3}
C {lab_pin.sym} 770 250 0 1 {name=l_MQ9_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MQ10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l_MQ10_t lab=nq3}
C {lab_pin.sym} 980 250 0 0 {name=l_MQ10_g lab=opb}
C {lab_pin.sym} 1020 280 0 1 {name=l_MQ10_s lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l_MQ10_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MO1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l_MO1_t lab=VDD}
C {lab_pin.sym} 1230 100 0 0 {name=l_MO1_g lab=q}
C {lab_pin.sym} 1270 130 0 1 {name=l_MO1_s lab=decb}
C {lab_pin.sym} 1270 100 0 1 {name=l_MO1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=MO2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l_MO2_t lab=decb}
C {lab_pin.sym} 1230 250 0 0 {name=l_MO2_g lab=q}
C {lab_pin.sym} 1270 280 0 1 {name=l_MO2_s lab=VSS}
C {lab_pin.sym} 1270 250 0 1 {name=l_MO2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MO3 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l_MO3_t lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l_MO3_g lab=decb}
C {lab_pin.sym} 1520 130 0 1 {name=l_MO3_s lab=DEC}
C {lab_pin.sym} 1520 100 0 1 {name=l_MO3_b lab=VDD}
T {MO3: drives the control logic input and its wire} 1540 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MO4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l_MO4_t lab=DEC}
C {lab_pin.sym} 1480 250 0 0 {name=l_MO4_g lab=decb}
C {lab_pin.sym} 1520 280 0 1 {name=l_MO4_s lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l_MO4_b lab=VSS}
T {REF copies the 125 kohm and 0.3 pF that the divider puts on TAP, so the input pair's kickback is common mode} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RR1
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l_RR1_p lab=VSS}
C {lab_pin.sym} 0 530 0 0 {name=l_RR1_m lab=ref1}
C {lab_pin.sym} -20 500 0 0 {name=l_RR1_b lab=VSS}
T {RR1: four divider segments in series, 125 kohm} 20 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 500 0 0 {name=RR2
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 470 0 0 {name=l_RR2_p lab=ref1}
C {lab_pin.sym} 100 530 0 0 {name=l_RR2_m lab=ref2}
C {lab_pin.sym} 80 500 0 0 {name=l_RR2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 500 0 0 {name=RR3
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l_RR3_p lab=ref2}
C {lab_pin.sym} 200 530 0 0 {name=l_RR3_m lab=ref3}
C {lab_pin.sym} 180 500 0 0 {name=l_RR3_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 500 0 0 {name=RR4
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l_RR4_p lab=ref3}
C {lab_pin.sym} 300 530 0 0 {name=l_RR4_m lab=REF}
C {lab_pin.sym} 280 500 0 0 {name=l_RR4_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=CR model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 470 0 0 {name=l_CR_t lab=REF}
C {lab_pin.sym} 450 530 0 0 {name=l_CR_b lab=VSS}
T {CR: same MIM as the divider's TAP capacitor} 470 510 0 0 0.15 0.15 {}
C {capa.sym} 600 500 0 0 {name=Cw7 value=8f m=1}
C {lab_pin.sym} 600 470 0 0 {name=l_Cw7_t lab=REF}
C {lab_pin.sym} 600 530 0 0 {name=l_Cw7_b lab=VSS}
C {capa.sym} 1750 100 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1750 70 0 0 {name=l_Cw1_t lab=op}
C {lab_pin.sym} 1750 130 0 0 {name=l_Cw1_b lab=VSS}
C {capa.sym} 1850 100 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1850 70 0 0 {name=l_Cw2_t lab=on}
C {lab_pin.sym} 1850 130 0 0 {name=l_Cw2_b lab=VSS}
C {capa.sym} 1950 100 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 1950 70 0 0 {name=l_Cw3_t lab=x1}
C {lab_pin.sym} 1950 130 0 0 {name=l_Cw3_b lab=VSS}
C {capa.sym} 2050 100 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 2050 70 0 0 {name=l_Cw4_t lab=x2}
C {lab_pin.sym} 2050 130 0 0 {name=l_Cw4_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 100 0 0 {name=CX1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 70 0 0 {name=l_CX1_t lab=x1}
C {lab_pin.sym} 2150 130 0 0 {name=l_CX1_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 100 0 0 {name=CX2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 70 0 0 {name=l_CX2_t lab=x2}
C {lab_pin.sym} 2250 130 0 0 {name=l_CX2_b lab=VSS}
T {CX1, CX2: about 55 fF each. M1 and M2 take their added channel charge from x1 and x2 as the tail rises,
and with only the wire on them x1 and x2 fell to -0.72 V below VSS each cycle, forward-biasing the
drains of MR1 and MR2; 55 fF holds the dip to -0.14 V at ff_hot} 2130 150 0 0 0.15 0.15 {}
C {capa.sym} 1750 250 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 1750 220 0 0 {name=l_Cw5_t lab=DEC}
C {lab_pin.sym} 1750 280 0 0 {name=l_Cw5_b lab=VSS}
C {capa.sym} 1850 250 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 1850 220 0 0 {name=l_Cw6_t lab=TAP}
C {lab_pin.sym} 1850 280 0 0 {name=l_Cw6_b lab=VSS}
T {Cw1..Cw6: wire estimates until the comparator is drawn} 1750 320 0 0 0.15 0.15 {}
