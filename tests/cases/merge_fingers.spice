* merge test cell, extracted by Magic
.subckt pair A B G W VDD
X0 A G B W sky130_fd_pr__nfet_01v8 ad=3 pd=20 as=1 ps=10 w=20 l=0.15
X1 B G A W sky130_fd_pr__nfet_01v8 ad=3 pd=20 as=1 ps=10 w=20 l=0.15
X2 A G B W sky130_fd_pr__nfet_01v8 ad=5 pd=30 as=1 ps=10 w=20 l=0.15
X3 A VDD B W sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=20 l=0.15
X4 A G B W sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=10 l=0.15
X5 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=1 ps=6 w=10 l=0.15
X6 G W sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A B 2.5f
.ends pair
