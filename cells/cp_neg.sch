v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p_PHASE lab=PHASE}
C {ipin.sym} -600 -570 0 0 {name=p_RAIL lab=RAIL}
C {iopin.sym} -600 -540 0 0 {name=p_VNEG lab=VNEG}
C {iopin.sym} -600 -510 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 -480 0 0 {name=p_VSS lab=VSS}
T {Every NMOS sits in a p-well inside a deep n-well at VDD. Bottom-plate logic wells are at VNEG, the transfer wells WA and WB follow the lower of their plate and VNEG.} 0 -700 0 0 0.25 0.25 {}
T {PHASE and RAIL swing VDD to VNEG (ls_neg outputs); the bottom-plate logic on VDD and VSS takes them directly.} 0 -670 0 0 0.2 0.2 {}
T {Bottom-plate drive: BA = PHASE, BB = its complement, edges aligned by a pass gate} 0 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l_MP1_t lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l_MP1_g lab=PHASE}
C {lab_pin.sym} 20 -470 0 1 {name=l_MP1_s lab=a}
C {lab_pin.sym} 20 -500 0 1 {name=l_MP1_b lab=VDD}
T {MP1: input inverter, light load} 40 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -350 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l_MN1_t lab=a}
C {lab_pin.sym} -20 -350 0 0 {name=l_MN1_g lab=PHASE}
C {lab_pin.sym} 20 -320 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=l_MN1_b lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -500 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 -530 0 1 {name=l_MP2_t lab=VDD}
C {lab_pin.sym} 230 -500 0 0 {name=l_MP2_g lab=a}
C {lab_pin.sym} 270 -470 0 1 {name=l_MP2_s lab=b}
C {lab_pin.sym} 270 -500 0 1 {name=l_MP2_b lab=VDD}
T {MP2: second inverter for BB} 290 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 -350 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 -380 0 1 {name=l_MN2_t lab=b}
C {lab_pin.sym} 230 -350 0 0 {name=l_MN2_g lab=a}
C {lab_pin.sym} 270 -320 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 270 -350 0 1 {name=l_MN2_b lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -500 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l_MP3_t lab=a}
C {lab_pin.sym} 480 -500 0 0 {name=l_MP3_g lab=VSS}
C {lab_pin.sym} 520 -470 0 1 {name=l_MP3_s lab=a2}
C {lab_pin.sym} 520 -500 0 1 {name=l_MP3_b lab=VDD}
T {MP3: pass gate matches the MP2/MN2 delay} 540 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -350 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l_MN3_t lab=a2}
C {lab_pin.sym} 480 -350 0 0 {name=l_MN3_g lab=VDD}
C {lab_pin.sym} 520 -320 0 1 {name=l_MN3_s lab=a}
C {lab_pin.sym} 520 -350 0 1 {name=l_MN3_b lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -500 0 0 {name=MP4 L=0.5 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 -530 0 1 {name=l_MP4_t lab=VDD}
C {lab_pin.sym} 730 -500 0 0 {name=l_MP4_g lab=a2}
C {lab_pin.sym} 770 -470 0 1 {name=l_MP4_s lab=BA}
C {lab_pin.sym} 770 -500 0 1 {name=l_MP4_b lab=VDD}
T {MP4: strong pull-up: the rising plate leads, and holds while the reset pulls its top, scaled with Cf} 790 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 -350 0 0 {name=MN4 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 -380 0 1 {name=l_MN4_t lab=BA}
C {lab_pin.sym} 730 -350 0 0 {name=l_MN4_g lab=a2}
C {lab_pin.sym} 770 -320 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 770 -350 0 1 {name=l_MN4_b lab=VNEG}
T {MN4: weak pull-down limits transfer current, so MT1 drops under 0.25 V, scaled with Cf} 790 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=MP5 L=0.5 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l_MP5_t lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l_MP5_g lab=b}
C {lab_pin.sym} 1020 -470 0 1 {name=l_MP5_s lab=BB}
C {lab_pin.sym} 1020 -500 0 1 {name=l_MP5_b lab=VDD}
T {MP5: as MP4} 1040 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -350 0 0 {name=MN5 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l_MN5_t lab=BB}
C {lab_pin.sym} 980 -350 0 0 {name=l_MN5_g lab=b}
C {lab_pin.sym} 1020 -320 0 1 {name=l_MN5_s lab=VSS}
C {lab_pin.sym} 1020 -350 0 1 {name=l_MN5_b lab=VNEG}
T {MN5: as MN4} 1040 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -450 0 0 {name=C1 model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 -480 0 0 {name=l_C1_t lab=TA}
C {lab_pin.sym} 1250 -420 0 0 {name=l_C1_b lab=BA}
T {C1, C5: Cf 3 pF, 1.5 pF each on metal3 and metal4 in one 27 um square: 28 mV per transfer at ff_hot against 100 pF, and the rail at -0.8 V in 2.9 us at ss_cold} 1270 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -450 0 0 {name=C2 model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -480 0 0 {name=l_C2_t lab=TB}
C {lab_pin.sym} 1400 -420 0 0 {name=l_C2_b lab=BB}
T {C2, C6: as C1, C5} 1420 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1550 -450 0 0 {name=C5 model=cap_mim_m3_2 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 -480 0 0 {name=l_C5_t lab=BA}
C {lab_pin.sym} 1550 -420 0 0 {name=l_C5_b lab=TA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1700 -450 0 0 {name=C6 model=cap_mim_m3_2 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -480 0 0 {name=l_C6_t lab=BB}
C {lab_pin.sym} 1700 -420 0 0 {name=l_C6_b lab=TB}
T {Transfer devices and their wells} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MT1 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_MT1_t lab=TA}
C {lab_pin.sym} -20 -100 0 0 {name=l_MT1_g lab=TB}
C {lab_pin.sym} 20 -70 0 1 {name=l_MT1_s lab=VNEG}
C {lab_pin.sym} 20 -100 0 1 {name=l_MT1_b lab=WA}
T {MT1: 60 um: 3 pF transfers in 20 ns with under 0.25 V drop} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 -100 0 0 {name=MT2 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 -130 0 1 {name=l_MT2_t lab=TB}
C {lab_pin.sym} 230 -100 0 0 {name=l_MT2_g lab=TA}
C {lab_pin.sym} 270 -70 0 1 {name=l_MT2_s lab=VNEG}
C {lab_pin.sym} 270 -100 0 1 {name=l_MT2_b lab=WB}
T {MT2: as MT1} 290 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=MW1 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l_MW1_t lab=WA}
C {lab_pin.sym} 480 -100 0 0 {name=l_MW1_g lab=VNEG}
C {lab_pin.sym} 520 -70 0 1 {name=l_MW1_s lab=TA}
C {lab_pin.sym} 520 -100 0 1 {name=l_MW1_b lab=WA}
T {MW1: ties WA to TA when TA is below VNEG, scaled with the MT1 well} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 -100 0 0 {name=MW2 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l_MW2_t lab=WA}
C {lab_pin.sym} 730 -100 0 0 {name=l_MW2_g lab=TA}
C {lab_pin.sym} 770 -70 0 1 {name=l_MW2_s lab=VNEG}
C {lab_pin.sym} 770 -100 0 1 {name=l_MW2_b lab=WA}
T {MW2: ties WA to VNEG when TA is above it, as MW1} 790 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MW3 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l_MW3_t lab=WB}
C {lab_pin.sym} 980 -100 0 0 {name=l_MW3_g lab=VNEG}
C {lab_pin.sym} 1020 -70 0 1 {name=l_MW3_s lab=TB}
C {lab_pin.sym} 1020 -100 0 1 {name=l_MW3_b lab=WB}
T {MW3: as MW1} 1040 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 -100 0 0 {name=MW4 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l_MW4_t lab=WB}
C {lab_pin.sym} 1230 -100 0 0 {name=l_MW4_g lab=TB}
C {lab_pin.sym} 1270 -70 0 1 {name=l_MW4_s lab=VNEG}
C {lab_pin.sym} 1270 -100 0 1 {name=l_MW4_b lab=WB}
T {MW4: as MW2} 1290 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -100 0 0 {name=MR1 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l_MR1_t lab=TA}
C {lab_pin.sym} 1480 -100 0 0 {name=l_MR1_g lab=RA}
C {lab_pin.sym} 1520 -70 0 1 {name=l_MR1_s lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l_MR1_b lab=WA}
T {MR1: resets the 3 pF of TA to 0 V in 20 ns} 1540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 -100 0 0 {name=MR2 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1770 -130 0 1 {name=l_MR2_t lab=TB}
C {lab_pin.sym} 1730 -100 0 0 {name=l_MR2_g lab=RB}
C {lab_pin.sym} 1770 -70 0 1 {name=l_MR2_s lab=VSS}
C {lab_pin.sym} 1770 -100 0 1 {name=l_MR2_b lab=WB}
T {MR2: as MR1} 1790 -90 0 0 0.15 0.15 {}
T {Reset gates: RA = PHASE and its 20 ns delayed copy, RB = neither, so each reset starts after its plate has risen and ends before it falls} 0 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MP6 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l_MP6_t lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l_MP6_g lab=PHASE}
C {lab_pin.sym} 20 180 0 1 {name=l_MP6_s lab=q1}
C {lab_pin.sym} 20 150 0 1 {name=l_MP6_b lab=VDD}
T {MP6: long device and C3 set the reset delay} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN6 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_MN6_t lab=q1}
C {lab_pin.sym} -20 300 0 0 {name=l_MN6_g lab=PHASE}
C {lab_pin.sym} 20 330 0 1 {name=l_MN6_s lab=VNEG}
C {lab_pin.sym} 20 300 0 1 {name=l_MN6_b lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 150 0 0 {name=MP7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l_MP7_t lab=VDD}
C {lab_pin.sym} 230 150 0 0 {name=l_MP7_g lab=q1}
C {lab_pin.sym} 270 180 0 1 {name=l_MP7_s lab=q2}
C {lab_pin.sym} 270 150 0 1 {name=l_MP7_b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 300 0 0 {name=MN7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l_MN7_t lab=q2}
C {lab_pin.sym} 230 300 0 0 {name=l_MN7_g lab=q1}
C {lab_pin.sym} 270 330 0 1 {name=l_MN7_s lab=VNEG}
C {lab_pin.sym} 270 300 0 1 {name=l_MN7_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 225 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 195 0 0 {name=l_C3_t lab=q1}
C {lab_pin.sym} 400 255 0 0 {name=l_C3_b lab=VNEG}
T {C3: 36 fF delay load} 420 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 225 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 195 0 0 {name=l_C4_t lab=q2}
C {lab_pin.sym} 500 255 0 0 {name=l_C4_b lab=VNEG}
T {C4: 36 fF delay load} 520 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 150 0 0 {name=MP8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 670 120 0 1 {name=l_MP8_t lab=VDD}
C {lab_pin.sym} 630 150 0 0 {name=l_MP8_g lab=PHASE}
C {lab_pin.sym} 670 180 0 1 {name=l_MP8_s lab=ran}
C {lab_pin.sym} 670 150 0 1 {name=l_MP8_b lab=VDD}
T {MP8: NAND} 690 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 150 0 0 {name=MP9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l_MP9_t lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=l_MP9_g lab=q2}
C {lab_pin.sym} 920 180 0 1 {name=l_MP9_s lab=ran}
C {lab_pin.sym} 920 150 0 1 {name=l_MP9_b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 650 300 0 0 {name=MN8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 670 270 0 1 {name=l_MN8_t lab=ran}
C {lab_pin.sym} 630 300 0 0 {name=l_MN8_g lab=q2}
C {lab_pin.sym} 670 330 0 1 {name=l_MN8_s lab=ram}
C {lab_pin.sym} 670 300 0 1 {name=l_MN8_b lab=VNEG}
T {MN8: slow input on top keeps ram from undershooting VNEG} 690 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MN9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l_MN9_t lab=ram}
C {lab_pin.sym} 880 300 0 0 {name=l_MN9_g lab=PHASE}
C {lab_pin.sym} 920 330 0 1 {name=l_MN9_s lab=VNEG}
C {lab_pin.sym} 920 300 0 1 {name=l_MN9_b lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 150 0 0 {name=MP10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 120 0 1 {name=l_MP10_t lab=VDD}
C {lab_pin.sym} 1130 150 0 0 {name=l_MP10_g lab=ran}
C {lab_pin.sym} 1170 180 0 1 {name=l_MP10_s lab=RA}
C {lab_pin.sym} 1170 150 0 1 {name=l_MP10_b lab=VDD}
T {MP10: drives MR1} 1190 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 300 0 0 {name=MN10 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 270 0 1 {name=l_MN10_t lab=RA}
C {lab_pin.sym} 1130 300 0 0 {name=l_MN10_g lab=ran}
C {lab_pin.sym} 1170 330 0 1 {name=l_MN10_s lab=VNEG}
C {lab_pin.sym} 1170 300 0 1 {name=l_MN10_b lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 150 0 0 {name=MP11 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l_MP11_t lab=VDD}
C {lab_pin.sym} 1380 150 0 0 {name=l_MP11_g lab=PHASE}
C {lab_pin.sym} 1420 180 0 1 {name=l_MP11_s lab=rbm}
C {lab_pin.sym} 1420 150 0 1 {name=l_MP11_b lab=VDD}
T {MP11: NOR drives MR2} 1440 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 150 0 0 {name=MP12 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1670 120 0 1 {name=l_MP12_t lab=rbm}
C {lab_pin.sym} 1630 150 0 0 {name=l_MP12_g lab=q2}
C {lab_pin.sym} 1670 180 0 1 {name=l_MP12_s lab=RB}
C {lab_pin.sym} 1670 150 0 1 {name=l_MP12_b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MN11 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l_MN11_t lab=RB}
C {lab_pin.sym} 1380 300 0 0 {name=l_MN11_g lab=PHASE}
C {lab_pin.sym} 1420 330 0 1 {name=l_MN11_s lab=VNEG}
C {lab_pin.sym} 1420 300 0 1 {name=l_MN11_b lab=VNEG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1650 300 0 0 {name=MN12 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1670 270 0 1 {name=l_MN12_t lab=RB}
C {lab_pin.sym} 1630 300 0 0 {name=l_MN12_g lab=q2}
C {lab_pin.sym} 1670 330 0 1 {name=l_MN12_s lab=VNEG}
C {lab_pin.sym} 1670 300 0 1 {name=l_MN12_b lab=VNEG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 150 0 0 {name=MS1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l_MS1_t lab=VNEG}
C {lab_pin.sym} 1880 150 0 0 {name=l_MS1_g lab=RAIL}
C {lab_pin.sym} 1920 180 0 1 {name=l_MS1_s lab=VSS}
C {lab_pin.sym} 1920 150 0 1 {name=l_MS1_b lab=VNEG}
T {MS1: rail switch, grounds 100 pF in well under 100 ns} 1940 160 0 0 0.15 0.15 {}
T {Reservoir: ten 5 pF MIMs on metal3 (C10..C19) and ten on metal4 over them (C20..C29), VNEG on the shared metal4 between VSS plates, 100 pF} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C10 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l_C10_t lab=VNEG}
C {lab_pin.sym} 0 550 0 0 {name=l_C10_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 520 0 0 {name=C11 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 490 0 0 {name=l_C11_t lab=VNEG}
C {lab_pin.sym} 120 550 0 0 {name=l_C11_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 520 0 0 {name=C12 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 490 0 0 {name=l_C12_t lab=VNEG}
C {lab_pin.sym} 240 550 0 0 {name=l_C12_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 520 0 0 {name=C13 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 490 0 0 {name=l_C13_t lab=VNEG}
C {lab_pin.sym} 360 550 0 0 {name=l_C13_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 520 0 0 {name=C14 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l_C14_t lab=VNEG}
C {lab_pin.sym} 480 550 0 0 {name=l_C14_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C15 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l_C15_t lab=VNEG}
C {lab_pin.sym} 600 550 0 0 {name=l_C15_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 520 0 0 {name=C16 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l_C16_t lab=VNEG}
C {lab_pin.sym} 720 550 0 0 {name=l_C16_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 520 0 0 {name=C17 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l_C17_t lab=VNEG}
C {lab_pin.sym} 840 550 0 0 {name=l_C17_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=C18 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l_C18_t lab=VNEG}
C {lab_pin.sym} 960 550 0 0 {name=l_C18_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 520 0 0 {name=C19 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 490 0 0 {name=l_C19_t lab=VNEG}
C {lab_pin.sym} 1080 550 0 0 {name=l_C19_b lab=VSS}
T {C10..C29: 100 pF in 25,000 um2. An arm change of the stacked switch dumps 6.1 pC in two steps one cycle apart, and with 0.8 pC of divider current before the pump answers it raises the rail 75 mV at ff_hot} 0 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 660 0 0 {name=C20 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l_C20_t lab=VSS}
C {lab_pin.sym} 0 690 0 0 {name=l_C20_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 120 660 0 0 {name=C21 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l_C21_t lab=VSS}
C {lab_pin.sym} 120 690 0 0 {name=l_C21_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 240 660 0 0 {name=C22 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l_C22_t lab=VSS}
C {lab_pin.sym} 240 690 0 0 {name=l_C22_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 360 660 0 0 {name=C23 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 0 {name=l_C23_t lab=VSS}
C {lab_pin.sym} 360 690 0 0 {name=l_C23_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 660 0 0 {name=C24 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l_C24_t lab=VSS}
C {lab_pin.sym} 480 690 0 0 {name=l_C24_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 660 0 0 {name=C25 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=l_C25_t lab=VSS}
C {lab_pin.sym} 600 690 0 0 {name=l_C25_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 660 0 0 {name=C26 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l_C26_t lab=VSS}
C {lab_pin.sym} 720 690 0 0 {name=l_C26_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 840 660 0 0 {name=C27 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 630 0 0 {name=l_C27_t lab=VSS}
C {lab_pin.sym} 840 690 0 0 {name=l_C27_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 960 660 0 0 {name=C28 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 630 0 0 {name=l_C28_t lab=VSS}
C {lab_pin.sym} 960 690 0 0 {name=l_C28_b lab=VNEG}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1080 660 0 0 {name=C29 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 630 0 0 {name=l_C29_t lab=VSS}
C {lab_pin.sym} 1080 690 0 0 {name=l_C29_b lab=VNEG}
C {capa.sym} 1300 520 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1300 490 0 0 {name=l_Cw1_t lab=TA}
C {lab_pin.sym} 1300 550 0 0 {name=l_Cw1_b lab=VSS}
C {capa.sym} 1400 520 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1400 490 0 0 {name=l_Cw2_t lab=TB}
C {lab_pin.sym} 1400 550 0 0 {name=l_Cw2_b lab=VSS}
C {capa.sym} 1500 520 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 1500 490 0 0 {name=l_Cw3_t lab=BA}
C {lab_pin.sym} 1500 550 0 0 {name=l_Cw3_b lab=VSS}
C {capa.sym} 1600 520 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l_Cw4_t lab=BB}
C {lab_pin.sym} 1600 550 0 0 {name=l_Cw4_b lab=VSS}
C {capa.sym} 1700 520 0 0 {name=Cw5 value=50f m=1}
C {lab_pin.sym} 1700 490 0 0 {name=l_Cw5_t lab=VNEG}
C {lab_pin.sym} 1700 550 0 0 {name=l_Cw5_b lab=VSS}
T {Cw1..Cw5: wire estimates until the pump is drawn} 1300 580 0 0 0.15 0.15 {}
