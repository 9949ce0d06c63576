v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_switch series-shunt SPDT core} -240 -420 0 0 0.4 0.4 {}
T {Each nfet_01v8 sits in its own small p-well inside one deep n-well, with gate and body fed through 20 kohm.} -240 -370 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=TX}
C {iopin.sym} 1200 0 0 0 {name=p2 lab=RX}
C {iopin.sym} 600 -300 3 0 {name=p3 lab=COM}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -160 320 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -200 320 -160 320 {lab=VSS}
N 0 0 40 0 {lab=TX}
N 40 0 120 0 {lab=TX}
N 120 0 370 0 {lab=TX}
N 40 0 40 30 {lab=TX}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 60 0 0 {name=R11 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 90 1 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {60 kohm DC return, over 50 kohm} -230 130 0 0 0.2 0.2 {}
T {at the low resistor corner} -230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=M2 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TX shunt, 100 um: grounds the TX side in receive, small Coff in transmit} 60 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 60 1 0 {name=l4 sig_type=std_logic lab=VSS}
N 80 30 80 75 {lab=tx_shunt_gate}
N 80 75 80 120 {lab=tx_shunt_gate}
C {lab_wire.sym} 80 75 0 0 {name=l5 sig_type=std_logic lab=tx_shunt_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 150 2 0 {name=R3 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {ipin.sym} 80 260 1 0 {name=p6 lab=TX_GH}
N 80 180 80 260 {lab=TX_GH}
N 120 30 180 30 {lab=tx_shunt_well}
N 180 30 180 75 {lab=tx_shunt_well}
N 180 75 180 120 {lab=tx_shunt_well}
C {lab_wire.sym} 180 75 0 0 {name=l7 sig_type=std_logic lab=tx_shunt_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 150 2 0 {name=R4 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} 180 260 1 0 {name=p7 lab=TX_BH}
N 180 180 180 260 {lab=TX_BH}
T {20 kohm feeds, far above the well and gate reactance at 2.4 GHz} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 1 0 {name=M1 L=0.15 W=280 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TX series, 280 um, the same as the RX series:} 160 -250 0 0 0.2 0.2 {}
T {Ron under 4.5 ohm at ss_hot} 160 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=R1 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 400 -70 400 -55 {lab=tx_series_gate}
N 400 -55 400 -40 {lab=tx_series_gate}
C {lab_wire.sym} 400 -55 0 1 {name=l10 sig_type=std_logic lab=tx_series_gate}
C {ipin.sym} 400 -260 3 0 {name=p8 lab=TX_GS}
N 400 -260 400 -130 {lab=TX_GS}
T {20 kohm: gate RC under 10 ns} 420 -120 0 0 0.2 0.2 {}
N 400 0 400 35 {lab=tx_series_well}
N 400 35 400 70 {lab=tx_series_well}
C {lab_wire.sym} 400 35 0 1 {name=l11 sig_type=std_logic lab=tx_series_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 100 2 0 {name=R2 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {ipin.sym} 400 260 1 0 {name=p9 lab=TX_BS}
N 400 130 400 260 {lab=TX_BS}
T {20 kohm body feed} 420 120 0 0 0.2 0.2 {}
N 430 0 560 0 {lab=COM}
N 560 0 600 0 {lab=COM}
N 600 0 640 0 {lab=COM}
N 640 0 770 0 {lab=COM}
N 600 -300 600 0 {lab=COM}
N 560 0 560 30 {lab=COM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 60 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 90 1 0 {name=l13 sig_type=std_logic lab=VSS}
T {C2 of the pi match, 0.15 pF} 480 160 0 0 0.2 0.2 {}
T {with the device capacitance at COM} 480 180 0 0 0.2 0.2 {}
N 640 0 640 30 {lab=COM}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 60 0 1 {name=R10 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 90 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {60 kohm DC return} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -20 3 1 {name=M3 L=0.15 W=280 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RX series, 280 um: Ron under 4.5 ohm at ss_hot} 840 -250 0 0 0.2 0.2 {}
T {(240 um gave 4.8), gate RC about 7 ns} 840 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 1 {name=R5 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 800 -70 800 -55 {lab=rx_series_gate}
N 800 -55 800 -40 {lab=rx_series_gate}
C {lab_wire.sym} 800 -55 0 0 {name=l17 sig_type=std_logic lab=rx_series_gate}
C {ipin.sym} 800 -260 3 0 {name=p10 lab=RX_GS}
N 800 -260 800 -130 {lab=RX_GS}
T {20 kohm gate feed} 830 -140 0 0 0.2 0.2 {}
N 800 0 800 35 {lab=rx_series_well}
N 800 35 800 70 {lab=rx_series_well}
C {lab_wire.sym} 800 35 0 0 {name=l18 sig_type=std_logic lab=rx_series_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 100 2 1 {name=R6 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {ipin.sym} 800 260 1 0 {name=p11 lab=RX_BS}
N 800 130 800 260 {lab=RX_BS}
T {20 kohm body feed} 820 120 0 0 0.2 0.2 {}
N 830 0 1080 0 {lab=RX}
N 1080 0 1160 0 {lab=RX}
N 1160 0 1200 0 {lab=RX}
N 1160 0 1160 30 {lab=RX}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 60 0 1 {name=R12 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 90 1 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {60 kohm DC return} 1180 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 30 0 1 {name=M4 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RX shunt, 100 um: grounds the LNA input in transmit} 960 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 60 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 1120 30 1120 75 {lab=rx_shunt_gate}
N 1120 75 1120 120 {lab=rx_shunt_gate}
C {lab_wire.sym} 1120 75 0 1 {name=l23 sig_type=std_logic lab=rx_shunt_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 150 2 1 {name=R7 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 150 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {ipin.sym} 1120 260 1 0 {name=p12 lab=RX_GH}
N 1120 180 1120 260 {lab=RX_GH}
N 1080 30 1020 30 {lab=rx_shunt_well}
N 1020 30 1020 75 {lab=rx_shunt_well}
N 1020 75 1020 120 {lab=rx_shunt_well}
C {lab_wire.sym} 1020 75 0 1 {name=l25 sig_type=std_logic lab=rx_shunt_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 150 2 1 {name=R8 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {ipin.sym} 1020 260 1 0 {name=p13 lab=RX_BH}
N 1020 180 1020 260 {lab=RX_BH}
T {20 kohm feeds} 960 300 0 0 0.2 0.2 {}
N -200 -200 -100 -200 {lab=VDD}
N -100 -200 -100 -130 {lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -100 0 0 {name=R9 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
N -100 -70 -100 -20 {lab=DNW}
C {lab_pin.sym} -100 -20 1 0 {name=l28 sig_type=std_logic lab=DNW}
T {75 kohm deep n-well tie: DC at VDD,} -230 -300 0 0 0.2 0.2 {}
T {lets the well follow the RF} -230 -280 0 0 0.2 0.2 {}
T {The p-well and deep n-well junctions are} -230 200 0 0 0.2 0.2 {}
T {extracted from the layout as capacitance.} -230 220 0 0 0.2 0.2 {}
