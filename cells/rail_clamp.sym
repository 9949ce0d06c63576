v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VSS} 0 22 0 0 0.2 0.2 {hcenter=true}
