v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_switch stacked series-shunt SPDT core} -1040 -560 0 0 0.4 0.4 {}
T {Each device sits in its own p-well inside one deep n-well. The well capacitances come from the layout.} -1040 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 1 0 {name=M1 L=0.15 W=680 nf=68 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 -20 1 0 {name=M2 L=0.15 W=480 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 0 -170 0 {lab=COM}
N -230 0 -270 0 {lab=tx_series_mid}
N -270 0 -310 0 {lab=tx_series_mid}
N -310 0 -390 0 {lab=tx_series_mid}
C {lab_wire.sym} -270 0 0 0 {name=l1 sig_type=std_logic lab=tx_series_mid}
N -450 0 -540 0 {lab=TX}
N -540 0 -640 0 {lab=TX}
N -640 0 -900 0 {lab=TX}
N -900 0 -960 0 {lab=TX}
N -960 0 -1040 0 {lab=TX}
C {iopin.sym} -1040 0 0 1 {name=p1 lab=TX}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -100 0 0 {name=RG1 L=7.64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -220 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -200 -40 -200 -55 {lab=tx_series_top_gate}
N -200 -55 -200 -70 {lab=tx_series_top_gate}
C {lab_wire.sym} -200 -55 0 0 {name=l3 sig_type=std_logic lab=tx_series_top_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} -420 -100 0 0 {name=RG2 L=9.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -440 -100 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -420 -40 -420 -55 {lab=tx_series_bot_gate}
N -420 -55 -420 -70 {lab=tx_series_bot_gate}
C {lab_wire.sym} -420 -55 0 0 {name=l5 sig_type=std_logic lab=tx_series_bot_gate}
N -200 -130 -200 -170 {lab=TX_GS}
N -200 -170 -360 -170 {lab=TX_GS}
N -360 -170 -420 -170 {lab=TX_GS}
N -420 -170 -420 -130 {lab=TX_GS}
N -360 -170 -360 -200 {lab=TX_GS}
C {ipin.sym} -360 -200 1 0 {name=p2 lab=TX_GS}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 100 0 0 {name=RB1 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -220 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -200 0 -200 35 {lab=tx_series_top_well}
N -200 35 -200 70 {lab=tx_series_top_well}
C {lab_wire.sym} -200 35 0 0 {name=l7 sig_type=std_logic lab=tx_series_top_well}
C {sky130_fd_pr/res_high_po_0p35.sym} -420 100 0 0 {name=RB2 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -440 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -420 0 -420 35 {lab=tx_series_bot_well}
N -420 35 -420 70 {lab=tx_series_bot_well}
C {lab_wire.sym} -420 35 0 0 {name=l9 sig_type=std_logic lab=tx_series_bot_well}
N -200 130 -200 170 {lab=TX_BS}
N -200 170 -310 170 {lab=TX_BS}
N -310 170 -420 170 {lab=TX_BS}
N -420 170 -420 130 {lab=TX_BS}
N -310 170 -310 200 {lab=TX_BS}
C {ipin.sym} -310 200 3 0 {name=p3 lab=TX_BS}
N -120 0 -120 -260 {lab=COM}
N -120 -260 -185 -260 {lab=COM}
C {sky130_fd_pr/res_high_po_0p35.sym} -215 -260 1 0 {name=RD1 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -215 -280 3 0 {name=l10 sig_type=std_logic lab=VSS}
N -245 -260 -310 -260 {lab=tx_series_mid}
N -310 0 -310 -260 {lab=tx_series_mid}
N -310 -260 -395 -260 {lab=tx_series_mid}
C {sky130_fd_pr/res_high_po_0p35.sym} -425 -260 1 0 {name=RD2 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -425 -280 3 0 {name=l11 sig_type=std_logic lab=VSS}
N -455 -260 -540 -260 {lab=TX}
N -540 -260 -540 0 {lab=TX}
C {sky130_fd_pr/nfet_01v8.sym} -660 90 0 0 {name=M3 L=0.15 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -660 250 0 0 {name=M4 L=0.15 W=170 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -640 0 -640 60 {lab=TX}
N -640 120 -640 145 {lab=tx_shunt_mid}
N -640 145 -640 170 {lab=tx_shunt_mid}
N -640 170 -640 220 {lab=tx_shunt_mid}
C {lab_wire.sym} -640 145 0 0 {name=l12 sig_type=std_logic lab=tx_shunt_mid}
N -640 280 -640 310 {lab=VSS}
C {lab_pin.sym} -640 310 1 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 90 1 0 {name=RB3 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 70 3 0 {name=l14 sig_type=std_logic lab=VSS}
N -640 90 -615 90 {lab=tx_shunt_top_well}
N -615 90 -590 90 {lab=tx_shunt_top_well}
C {lab_wire.sym} -615 90 0 0 {name=l15 sig_type=std_logic lab=tx_shunt_top_well}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 250 1 0 {name=RB4 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 230 3 0 {name=l16 sig_type=std_logic lab=VSS}
N -640 250 -615 250 {lab=tx_shunt_bot_well}
N -615 250 -590 250 {lab=tx_shunt_bot_well}
C {lab_wire.sym} -615 250 0 0 {name=l17 sig_type=std_logic lab=tx_shunt_bot_well}
N -530 90 -500 90 {lab=TX_BH}
N -500 90 -500 170 {lab=TX_BH}
N -500 170 -500 250 {lab=TX_BH}
N -500 250 -530 250 {lab=TX_BH}
N -500 170 -470 170 {lab=TX_BH}
C {ipin.sym} -470 170 0 1 {name=p4 lab=TX_BH}
C {sky130_fd_pr/res_high_po_0p35.sym} -760 90 1 0 {name=RG3 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -760 70 3 0 {name=l18 sig_type=std_logic lab=VSS}
N -680 90 -705 90 {lab=tx_shunt_top_gate}
N -705 90 -730 90 {lab=tx_shunt_top_gate}
C {lab_wire.sym} -705 90 0 0 {name=l19 sig_type=std_logic lab=tx_shunt_top_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} -760 250 1 0 {name=RG4 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -760 230 3 0 {name=l20 sig_type=std_logic lab=VSS}
N -680 250 -705 250 {lab=tx_shunt_bot_gate}
N -705 250 -730 250 {lab=tx_shunt_bot_gate}
C {lab_wire.sym} -705 250 0 0 {name=l21 sig_type=std_logic lab=tx_shunt_bot_gate}
N -790 90 -820 90 {lab=TX_GH}
N -820 90 -820 250 {lab=TX_GH}
N -820 250 -790 250 {lab=TX_GH}
N -820 250 -820 330 {lab=TX_GH}
C {ipin.sym} -820 330 3 0 {name=p5 lab=TX_GH}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 100 0 1 {name=RD3 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -880 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -900 0 -900 70 {lab=TX}
N -900 130 -900 170 {lab=tx_shunt_mid}
N -900 170 -900 210 {lab=tx_shunt_mid}
N -640 170 -900 170 {lab=tx_shunt_mid}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 240 0 1 {name=RD4 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -880 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
N -900 270 -900 310 {lab=VSS}
C {lab_pin.sym} -900 310 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -960 60 0 0 {name=RTX L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -980 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
N -960 0 -960 30 {lab=TX}
N -960 90 -960 120 {lab=VSS}
C {lab_pin.sym} -960 120 1 0 {name=l26 sig_type=std_logic lab=VSS}
T {M1, 680 um: swinging end 1.2 x, splits the off swing near 0.5} -600 -480 0 0 0.2 0.2 {}
T {at the Ron of one 280 um device} -600 -460 0 0 0.2 0.2 {}
T {M2, 480 um: 0.85 x, holds the other half of the swing} -600 -430 0 0 0.2 0.2 {}
T {RG1, 8 kohm: gate RC under 10 ns for 1.2 pF} -600 -400 0 0 0.2 0.2 {}
T {RG2, 10 kohm: gate RC under 10 ns for 0.85 pF} -600 -380 0 0 0.2 0.2 {}
T {RD1 and RD2, 60 kohm: DC level of the stack middle,} -600 -350 0 0 0.2 0.2 {}
T {negligible against Coff} -600 -330 0 0 0.2 0.2 {}
T {M3, 240 um: swinging end 1.2 x, splits the off swing near 0.5} -1040 380 0 0 0.2 0.2 {}
T {at the Ron of one 100 um shunt} -1040 400 0 0 0.2 0.2 {}
T {M4, 170 um: 0.85 x, holds the other half of the swing} -1040 420 0 0 0.2 0.2 {}
T {RD3 and RD4, 60 kohm: DC level of the stack middle} -1040 450 0 0 0.2 0.2 {}
T {RB1 to RB4, RG3 and RG4, 20 kohm: far above the gate and well reactance at 2.4 GHz} -1040 470 0 0 0.2 0.2 {}
T {RTX, 60 kohm DC return, over 50 kohm at the low resistor corner} -1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 3 1 {name=M5 L=0.15 W=680 nf=68 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -20 3 1 {name=M6 L=0.15 W=480 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 0 170 0 {lab=COM}
N 230 0 270 0 {lab=rx_series_mid}
N 270 0 310 0 {lab=rx_series_mid}
N 310 0 390 0 {lab=rx_series_mid}
C {lab_wire.sym} 270 0 0 0 {name=l27 sig_type=std_logic lab=rx_series_mid}
N 450 0 540 0 {lab=RX}
N 540 0 640 0 {lab=RX}
N 640 0 900 0 {lab=RX}
N 900 0 960 0 {lab=RX}
N 960 0 1040 0 {lab=RX}
C {iopin.sym} 1040 0 0 0 {name=p6 lab=RX}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 1 {name=RG5 L=7.64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 200 -40 200 -55 {lab=rx_series_top_gate}
N 200 -55 200 -70 {lab=rx_series_top_gate}
C {lab_wire.sym} 200 -55 0 0 {name=l29 sig_type=std_logic lab=rx_series_top_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -100 0 1 {name=RG6 L=9.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -100 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 420 -40 420 -55 {lab=rx_series_bot_gate}
N 420 -55 420 -70 {lab=rx_series_bot_gate}
C {lab_wire.sym} 420 -55 0 0 {name=l31 sig_type=std_logic lab=rx_series_bot_gate}
N 200 -130 200 -170 {lab=RX_GS}
N 200 -170 360 -170 {lab=RX_GS}
N 360 -170 420 -170 {lab=RX_GS}
N 420 -170 420 -130 {lab=RX_GS}
N 360 -170 360 -200 {lab=RX_GS}
C {ipin.sym} 360 -200 3 1 {name=p7 lab=RX_GS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 1 {name=RB5 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 200 0 200 35 {lab=rx_series_top_well}
N 200 35 200 70 {lab=rx_series_top_well}
C {lab_wire.sym} 200 35 0 0 {name=l33 sig_type=std_logic lab=rx_series_top_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 100 0 1 {name=RB6 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 420 0 420 35 {lab=rx_series_bot_well}
N 420 35 420 70 {lab=rx_series_bot_well}
C {lab_wire.sym} 420 35 0 0 {name=l35 sig_type=std_logic lab=rx_series_bot_well}
N 200 130 200 170 {lab=RX_BS}
N 200 170 310 170 {lab=RX_BS}
N 310 170 420 170 {lab=RX_BS}
N 420 170 420 130 {lab=RX_BS}
N 310 170 310 200 {lab=RX_BS}
C {ipin.sym} 310 200 1 1 {name=p8 lab=RX_BS}
N 120 0 120 -260 {lab=COM}
N 120 -260 185 -260 {lab=COM}
C {sky130_fd_pr/res_high_po_0p35.sym} 215 -260 3 1 {name=RD5 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 215 -280 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 245 -260 310 -260 {lab=rx_series_mid}
N 310 0 310 -260 {lab=rx_series_mid}
N 310 -260 395 -260 {lab=rx_series_mid}
C {sky130_fd_pr/res_high_po_0p35.sym} 425 -260 3 1 {name=RD6 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 425 -280 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 455 -260 540 -260 {lab=RX}
N 540 -260 540 0 {lab=RX}
C {sky130_fd_pr/nfet_01v8.sym} 660 90 0 1 {name=M7 L=0.15 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 250 0 1 {name=M8 L=0.15 W=170 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 0 640 60 {lab=RX}
N 640 120 640 145 {lab=rx_shunt_mid}
N 640 145 640 170 {lab=rx_shunt_mid}
N 640 170 640 220 {lab=rx_shunt_mid}
C {lab_wire.sym} 640 145 0 0 {name=l38 sig_type=std_logic lab=rx_shunt_mid}
N 640 280 640 310 {lab=VSS}
C {lab_pin.sym} 640 310 1 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 90 3 1 {name=RB7 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 70 3 0 {name=l40 sig_type=std_logic lab=VSS}
N 640 90 615 90 {lab=rx_shunt_top_well}
N 615 90 590 90 {lab=rx_shunt_top_well}
C {lab_wire.sym} 615 90 0 0 {name=l41 sig_type=std_logic lab=rx_shunt_top_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 250 3 1 {name=RB8 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 230 3 0 {name=l42 sig_type=std_logic lab=VSS}
N 640 250 615 250 {lab=rx_shunt_bot_well}
N 615 250 590 250 {lab=rx_shunt_bot_well}
C {lab_wire.sym} 615 250 0 0 {name=l43 sig_type=std_logic lab=rx_shunt_bot_well}
N 530 90 500 90 {lab=RX_BH}
N 500 90 500 170 {lab=RX_BH}
N 500 170 500 250 {lab=RX_BH}
N 500 250 530 250 {lab=RX_BH}
N 500 170 470 170 {lab=RX_BH}
C {ipin.sym} 470 170 0 0 {name=p9 lab=RX_BH}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 90 3 1 {name=RG7 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 70 3 0 {name=l44 sig_type=std_logic lab=VSS}
N 680 90 705 90 {lab=rx_shunt_top_gate}
N 705 90 730 90 {lab=rx_shunt_top_gate}
C {lab_wire.sym} 705 90 0 0 {name=l45 sig_type=std_logic lab=rx_shunt_top_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 250 3 1 {name=RG8 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 230 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 680 250 705 250 {lab=rx_shunt_bot_gate}
N 705 250 730 250 {lab=rx_shunt_bot_gate}
C {lab_wire.sym} 705 250 0 0 {name=l47 sig_type=std_logic lab=rx_shunt_bot_gate}
N 790 90 820 90 {lab=RX_GH}
N 820 90 820 250 {lab=RX_GH}
N 820 250 790 250 {lab=RX_GH}
N 820 250 820 330 {lab=RX_GH}
C {ipin.sym} 820 330 1 1 {name=p10 lab=RX_GH}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 0 {name=RD7 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 900 0 900 70 {lab=RX}
N 900 130 900 170 {lab=rx_shunt_mid}
N 900 170 900 210 {lab=rx_shunt_mid}
N 640 170 900 170 {lab=rx_shunt_mid}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 240 0 0 {name=RD8 L=57.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 240 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 900 270 900 310 {lab=VSS}
C {lab_pin.sym} 900 310 1 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 60 0 1 {name=RRX L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 60 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 960 0 960 30 {lab=RX}
N 960 90 960 120 {lab=VSS}
C {lab_pin.sym} 960 120 1 0 {name=l52 sig_type=std_logic lab=VSS}
T {M5, 680 um: swinging end 1.2 x, splits the off swing near 0.5} 80 -480 0 0 0.2 0.2 {}
T {at the Ron of one 280 um device} 80 -460 0 0 0.2 0.2 {}
T {M6, 480 um: 0.85 x, holds the other half of the swing} 80 -430 0 0 0.2 0.2 {}
T {RG5, 8 kohm: gate RC under 10 ns for 1.2 pF} 80 -400 0 0 0.2 0.2 {}
T {RG6, 10 kohm: gate RC under 10 ns for 0.85 pF} 80 -380 0 0 0.2 0.2 {}
T {RD5 and RD6, 60 kohm: DC level of the stack middle,} 80 -350 0 0 0.2 0.2 {}
T {negligible against Coff} 80 -330 0 0 0.2 0.2 {}
T {M7, 240 um: swinging end 1.2 x, splits the off swing near 0.5} 480 380 0 0 0.2 0.2 {}
T {at the Ron of one 100 um shunt} 480 400 0 0 0.2 0.2 {}
T {M8, 170 um: 0.85 x, holds the other half of the swing} 480 420 0 0 0.2 0.2 {}
T {RD7 and RD8, 60 kohm: DC level of the stack middle} 480 450 0 0 0.2 0.2 {}
T {RB5 to RB8, RG7 and RG8, 20 kohm: far above the gate and well reactance at 2.4 GHz} 480 470 0 0 0.2 0.2 {}
T {RRX, 60 kohm DC return, over 50 kohm at the low resistor corner} 480 490 0 0 0.2 0.2 {}
N -120 0 -50 0 {lab=COM}
N -50 0 0 0 {lab=COM}
N 0 0 50 0 {lab=COM}
N 50 0 120 0 {lab=COM}
N 0 0 0 -360 {lab=COM}
C {iopin.sym} 0 -360 3 0 {name=p11 lab=COM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 60 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N -50 0 -50 30 {lab=COM}
N -50 90 -50 120 {lab=VSS}
C {lab_pin.sym} -50 120 1 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 50 60 0 1 {name=RCOM L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 70 60 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 50 0 50 30 {lab=COM}
N 50 90 50 120 {lab=VSS}
C {lab_pin.sym} 50 120 1 0 {name=l55 sig_type=std_logic lab=VSS}
T {C2 of the pi match, 8.5 x 8.5 um} -160 200 0 0 0.2 0.2 {}
T {RCOM, 60 kohm DC return} -160 220 0 0 0.2 0.2 {}
C {iopin.sym} -1040 -400 0 1 {name=p12 lab=VDD}
N -1040 -400 -960 -400 {lab=VDD}
N -960 -400 -960 -350 {lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} -960 -320 0 0 {name=RDNW L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -980 -320 0 0 {name=l56 sig_type=std_logic lab=VSS}
N -960 -290 -960 -250 {lab=DNW}
C {lab_pin.sym} -960 -250 1 0 {name=l57 sig_type=std_logic lab=DNW}
T {RDNW, 75 kohm deep n-well tie:} -1040 -220 0 0 0.2 0.2 {}
T {DC at VDD, lets the well follow the RF} -1040 -200 0 0 0.2 0.2 {}
C {iopin.sym} -1040 560 0 1 {name=p13 lab=VSS}
N -1040 560 -980 560 {lab=VSS}
C {lab_pin.sym} -980 560 0 1 {name=l58 sig_type=std_logic lab=VSS}
