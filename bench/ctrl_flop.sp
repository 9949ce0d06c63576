DOMAS one dfrtp_1 toggling through an inverter, 60 clock edges
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_src clk 200
vrst rst 0 pwl(0 0 120n 0 120.2n {vdd})
xflop clk d rst 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
xinv q 0 0 vdd vdd d sky130_fd_sc_hd__clkinv_1
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q)
tran 10n 6.25u uic
let clk = v(clk)
let q = v(q)
wrdata flop.txt clk q
.endc
.end
