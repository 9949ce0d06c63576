v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series-shunt SPDT core. Each nfet_01v8 sits in its own small p-well inside one deep n-well.} 0 -120 0 0 0.3 0.3 {}
T {Gate and body are fed through 20 kohm so both follow the RF swing of an off device.} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=COM}
C {iopin.sym} 0 30 0 0 {name=p2 lab=TX}
C {iopin.sym} 0 60 0 0 {name=p3 lab=RX}
C {ipin.sym} 0 90 0 0 {name=p4 lab=TX_GS}
C {ipin.sym} 0 120 0 0 {name=p5 lab=TX_GH}
C {ipin.sym} 0 150 0 0 {name=p6 lab=TX_BS}
C {ipin.sym} 0 180 0 0 {name=p7 lab=TX_BH}
C {ipin.sym} 0 210 0 0 {name=p8 lab=RX_GS}
C {ipin.sym} 0 240 0 0 {name=p9 lab=RX_GH}
C {ipin.sym} 0 270 0 0 {name=p10 lab=RX_BS}
C {ipin.sym} 0 300 0 0 {name=p11 lab=RX_BH}
C {iopin.sym} 0 330 0 0 {name=p12 lab=VDD}
C {iopin.sym} 0 360 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M1 L=0.15 W=280 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TX series, 280 um: Ron 3.2 ohm at tt, 4.2 ohm at ss_hot, same as the RX series} 440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l1 lab=COM}
C {lab_pin.sym} 420 430 0 0 {name=l2 lab=TX}
C {lab_pin.sym} 380 400 0 0 {name=l3 lab=tx_series_gate}
C {lab_pin.sym} 420 400 0 0 {name=l4 lab=tx_series_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 250 0 0 {name=R1 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm: gate RC under 10 ns, high against the gate capacitance at 2.4 GHz} 300 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 220 0 0 {name=l5 lab=TX_GS}
C {lab_pin.sym} 280 280 0 0 {name=l6 lab=tx_series_gate}
C {lab_pin.sym} 260 250 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 250 0 0 {name=R2 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm body feed, far above the p-well reactance} 540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=TX_BS}
C {lab_pin.sym} 520 280 0 0 {name=l9 lab=tx_series_well}
C {lab_pin.sym} 500 250 0 0 {name=l10 lab=VSS}
C {capa.sym} 520 550 0 0 {name=Cj1 m=1 value=80f}
T {p-well to deep n-well junction estimate, 14 x 19 um well at 1.8 V reverse bias. The kit diode with its near-zero series resistance stops the ngspice operating point} 540 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 520 0 0 {name=l11 lab=DNW}
C {lab_pin.sym} 520 580 0 0 {name=l12 lab=tx_series_well}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M2 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TX shunt, 100 um: grounds the TX side in receive for isolation, small Coff in transmit} 940 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 0 {name=l13 lab=TX}
C {lab_pin.sym} 920 430 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l15 lab=tx_shunt_gate}
C {lab_pin.sym} 920 400 0 0 {name=l16 lab=tx_shunt_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 250 0 0 {name=R3 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm gate feed} 800 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 220 0 0 {name=l17 lab=TX_GH}
C {lab_pin.sym} 780 280 0 0 {name=l18 lab=tx_shunt_gate}
C {lab_pin.sym} 760 250 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 250 0 0 {name=R4 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm body feed} 1040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 220 0 0 {name=l20 lab=TX_BH}
C {lab_pin.sym} 1020 280 0 0 {name=l21 lab=tx_shunt_well}
C {lab_pin.sym} 1000 250 0 0 {name=l22 lab=VSS}
C {capa.sym} 1020 550 0 0 {name=Cj2 m=1 value=44f}
T {p-well to deep n-well junction estimate, 14 x 9.5 um well at 1.8 V reverse bias} 1040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 520 0 0 {name=l23 lab=DNW}
C {lab_pin.sym} 1020 580 0 0 {name=l24 lab=tx_shunt_well}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M3 L=0.15 W=280 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RX series, 280 um: Ron under 4.5 ohm at ss_hot (240 um gave 4.8), gate RC about 7 ns} 1440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 0 {name=l25 lab=COM}
C {lab_pin.sym} 1420 430 0 0 {name=l26 lab=RX}
C {lab_pin.sym} 1380 400 0 0 {name=l27 lab=rx_series_gate}
C {lab_pin.sym} 1420 400 0 0 {name=l28 lab=rx_series_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 250 0 0 {name=R5 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm gate feed} 1300 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 220 0 0 {name=l29 lab=RX_GS}
C {lab_pin.sym} 1280 280 0 0 {name=l30 lab=rx_series_gate}
C {lab_pin.sym} 1260 250 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 250 0 0 {name=R6 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm body feed} 1540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 220 0 0 {name=l32 lab=RX_BS}
C {lab_pin.sym} 1520 280 0 0 {name=l33 lab=rx_series_well}
C {lab_pin.sym} 1500 250 0 0 {name=l34 lab=VSS}
C {capa.sym} 1520 550 0 0 {name=Cj3 m=1 value=80f}
T {p-well to deep n-well junction estimate, same well as the TX series device} 1540 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 520 0 0 {name=l35 lab=DNW}
C {lab_pin.sym} 1520 580 0 0 {name=l36 lab=rx_series_well}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M4 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RX shunt, 100 um: grounds the LNA input in transmit} 1940 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 370 0 0 {name=l37 lab=RX}
C {lab_pin.sym} 1920 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=l39 lab=rx_shunt_gate}
C {lab_pin.sym} 1920 400 0 0 {name=l40 lab=rx_shunt_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 250 0 0 {name=R7 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm gate feed} 1800 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 220 0 0 {name=l41 lab=RX_GH}
C {lab_pin.sym} 1780 280 0 0 {name=l42 lab=rx_shunt_gate}
C {lab_pin.sym} 1760 250 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 250 0 0 {name=R8 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm body feed} 2040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 220 0 0 {name=l44 lab=RX_BH}
C {lab_pin.sym} 2020 280 0 0 {name=l45 lab=rx_shunt_well}
C {lab_pin.sym} 2000 250 0 0 {name=l46 lab=VSS}
C {capa.sym} 2020 550 0 0 {name=Cj4 m=1 value=44f}
T {p-well to deep n-well junction estimate, same well as the TX shunt device} 2040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 520 0 0 {name=l47 lab=DNW}
C {lab_pin.sym} 2020 580 0 0 {name=l48 lab=rx_shunt_well}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=R9 L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
T {75 kohm deep n-well tie: DC at VDD, lets the well follow the RF} 420 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 400 930 0 0 {name=l50 lab=DNW}
C {lab_pin.sym} 380 900 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 900 0 0 {name=D5 model=model__parasitic__diode_ps2dn area=1650 perim=164 spiceprefix=X}
T {deep n-well to substrate, 47 x 35 um around the four wells} 720 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 870 0 0 {name=l52 lab=DNW}
C {lab_pin.sym} 700 930 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {C2 of the pi match, 0.15 pF, with the device capacitance at COM} 1020 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 870 0 0 {name=l54 lab=COM}
C {lab_pin.sym} 1000 930 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 900 0 0 {name=R10 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {60 kohm DC return, over 50 kohm at the low resistor corner} 1320 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 870 0 0 {name=l56 lab=COM}
C {lab_pin.sym} 1300 930 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1280 900 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 900 0 0 {name=R11 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {60 kohm DC return} 1620 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 870 0 0 {name=l59 lab=TX}
C {lab_pin.sym} 1600 930 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 900 0 0 {name=R12 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {60 kohm DC return} 1920 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 870 0 0 {name=l62 lab=RX}
C {lab_pin.sym} 1900 930 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1880 900 0 0 {name=l64 lab=VSS}
