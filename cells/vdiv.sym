v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=TAP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VNEG dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} -30 -56 0 0 0.2 0.2 {}
T {VREF} -55 -26 0 0 0.15 0.15 {}
T {TAP} 30 -26 0 0 0.15 0.15 {}
T {VNEG} -55 14 0 0 0.15 0.15 {}
T {VSS} 30 14 0 0 0.15 0.15 {}
