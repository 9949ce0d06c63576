v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Upper string VREF to TAP (R1..R8) and lower string TAP to VNEG (R9..R16)} 0 -200 0 0 0.3 0.3 {}
T {Segments alternate upper, lower, upper, ... so both strings see the same gradient} 0 -170 0 0 0.2 0.2 {}
T {Each segment 0.35 x 30.5 um, about 31 kohm, so each string is about 250 kohm and 4 uA flows at VREF - VNEG = 2 V} 0 -145 0 0 0.2 0.2 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=TAP}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VNEG}
C {iopin.sym} -200 20 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1p lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l1m lab=upper1}
C {lab_pin.sym} -20 0 0 0 {name=l1b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 0 0 0 {name=R9
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 -30 0 0 {name=l9p lab=TAP}
C {lab_pin.sym} 80 30 0 0 {name=l9m lab=lower1}
C {lab_pin.sym} 60 0 0 0 {name=l9b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 0 0 0 {name=R2
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l2p lab=upper1}
C {lab_pin.sym} 160 30 0 0 {name=l2m lab=upper2}
C {lab_pin.sym} 140 0 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 0 {name=R10
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l10p lab=lower1}
C {lab_pin.sym} 240 30 0 0 {name=l10m lab=lower2}
C {lab_pin.sym} 220 0 0 0 {name=l10b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 0 0 0 {name=R3
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3p lab=upper2}
C {lab_pin.sym} 320 30 0 0 {name=l3m lab=upper3}
C {lab_pin.sym} 300 0 0 0 {name=l3b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R11
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11p lab=lower2}
C {lab_pin.sym} 400 30 0 0 {name=l11m lab=lower3}
C {lab_pin.sym} 380 0 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=R4
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l4p lab=upper3}
C {lab_pin.sym} 480 30 0 0 {name=l4m lab=upper4}
C {lab_pin.sym} 460 0 0 0 {name=l4b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 0 0 0 {name=R12
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -30 0 0 {name=l12p lab=lower3}
C {lab_pin.sym} 560 30 0 0 {name=l12m lab=lower4}
C {lab_pin.sym} 540 0 0 0 {name=l12b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 0 0 0 {name=R5
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5p lab=upper4}
C {lab_pin.sym} 640 30 0 0 {name=l5m lab=upper5}
C {lab_pin.sym} 620 0 0 0 {name=l5b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=R13
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l13p lab=lower4}
C {lab_pin.sym} 720 30 0 0 {name=l13m lab=lower5}
C {lab_pin.sym} 700 0 0 0 {name=l13b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R6
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l6p lab=upper5}
C {lab_pin.sym} 800 30 0 0 {name=l6m lab=upper6}
C {lab_pin.sym} 780 0 0 0 {name=l6b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 0 0 0 {name=R14
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l14p lab=lower5}
C {lab_pin.sym} 880 30 0 0 {name=l14m lab=lower6}
C {lab_pin.sym} 860 0 0 0 {name=l14b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 0 0 0 {name=R7
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7p lab=upper6}
C {lab_pin.sym} 960 30 0 0 {name=l7m lab=upper7}
C {lab_pin.sym} 940 0 0 0 {name=l7b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=R15
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15p lab=lower6}
C {lab_pin.sym} 1040 30 0 0 {name=l15m lab=lower7}
C {lab_pin.sym} 1020 0 0 0 {name=l15b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 0 0 0 {name=R8
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l8p lab=upper7}
C {lab_pin.sym} 1120 30 0 0 {name=l8m lab=TAP}
C {lab_pin.sym} 1100 0 0 0 {name=l8b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R16
L=30.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l16p lab=lower7}
C {lab_pin.sym} 1200 30 0 0 {name=l16m lab=VNEG}
C {lab_pin.sym} 1180 0 0 0 {name=l16b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=lc1 lab=TAP}
C {lab_pin.sym} 1360 30 0 0 {name=lc2 lab=VSS}
T {C1 0.3 pF: TAP settles in 40 ns (125 kohm source) and a 10 fC kickback moves it only 30 mV} 1300 60 0 0 0.2 0.2 {}
C {capa.sym} 1480 0 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1480 -30 0 0 {name=lw1 lab=TAP}
C {lab_pin.sym} 1480 30 0 0 {name=lw2 lab=VSS}
T {Cw1 5 fF: wire estimate, TAP to the comparator} 1440 100 0 0 0.2 0.2 {}
