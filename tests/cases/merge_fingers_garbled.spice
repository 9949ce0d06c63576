* merge test cell with a transistor line cut short
.subckt pair A B G W
X0 A G B W sky130_fd_pr__nfet_01v8 ad=3 pd=20 as=1 w=20 l=0.15
.ends pair
