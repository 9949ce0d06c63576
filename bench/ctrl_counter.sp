DOMAS synthesised ctrl alone, its counter through the normal range, a boosted stretch and back
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_src clk 200
ven en 0 pwl(0 0 200n 0 200.2n {vdd})
vok clk_ok 0 {vdd}
vtx txen 0 0
vbo boost 0 pwl(0 0 3.0u 0 3.0002u {vdd} 4.0u {vdd} 4.0002u 0)
vdec dec 0 {vdd}
xctrl clk en clk_ok txen boost dec tx_on rx_on tx_park rx_park pump_ph rail_gnd comp_clk comp_set ready vdd 0 ctrl
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rail_gnd) v(xctrl.pump_enable) v(xctrl.count_0) v(xctrl.count_1) v(xctrl.count_2) v(xctrl.count_3) v(xctrl.count_4)
tran 10n 7.05u uic
let clk = v(clk)
let rail_gnd = v(rail_gnd)
let pump_en = v(xctrl.pump_enable)
let count_0 = v(xctrl.count_0)
let count_1 = v(xctrl.count_1)
let count_2 = v(xctrl.count_2)
let count_3 = v(xctrl.count_3)
let count_4 = v(xctrl.count_4)
wrdata counter.txt clk rail_gnd pump_en count_0 count_1 count_2 count_3 count_4
.endc
.end
