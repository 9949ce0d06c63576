v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -150 80 -150 80 150 -80 150 -80 -150 {}
T {@symname} 0 -170 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 155 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 -132.5 -77.5 -127.5 {name=COM dir=inout}
T {COM} -75 -136 0 0 0.2 0.2 {}
B 5 77.5 -132.5 82.5 -127.5 {name=TX dir=inout}
T {TX} 75 -136 0 1 0.2 0.2 {}
B 5 77.5 -112.5 82.5 -107.5 {name=RX dir=inout}
T {RX} 75 -116 0 1 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=TX_GS dir=in}
T {TX_GS} -75 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=TX_GH dir=in}
T {TX_GH} -75 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=TX_BS dir=in}
T {TX_BS} -75 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=TX_BH dir=in}
T {TX_BH} -75 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RX_GS dir=in}
T {RX_GS} -75 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RX_GH dir=in}
T {RX_GH} -75 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=RX_BS dir=in}
T {RX_BS} -75 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RX_BH dir=in}
T {RX_BH} -75 44 0 0 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
T {VDD} 0 -146 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {VSS} 0 132 0 0 0.2 0.2 {hcenter=true}
