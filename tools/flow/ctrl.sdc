# Control logic constraints

# Pump clock, 10 MHz from the bench
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]

# TXEN and BOOST come from pads and DEC from the comparator, which decides after the rising
# COMP_CLK. Each is given 20 ns, a fifth of the period, after the rising CLK.
set_input_delay 20 -clock clk [get_ports {TXEN BOOST DEC}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {EN CLK_OK TXEN BOOST DEC}]

# EN and CLK_OK assert the reset asynchronously, and reset_sync releases it on CLK, so
# their paths are false
set_input_delay 20 -clock clk [get_ports {EN CLK_OK}]
set_false_path -from [get_ports {EN CLK_OK}]

# The outputs drive the arm drivers, the pump drivers, the comparator and a pad. Each must
# settle within 20 ns of the edge, leaving 80 ns of the period to those blocks. COMP_CLK is
# the gated clock itself and carries no output delay.
set_output_delay 20 -clock clk [get_ports {TX_ON RX_ON TX_PARK RX_PARK PUMP_PH RAIL_GND COMP_SET READY}]
set_load 0.02 [all_outputs]
