# Synthesis of ctrl to sky130_fd_sc_hd
yosys -import

set liberty $::env(HD_LIB)
set out $::env(CTRL_OUT)

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/ctrl.sv
hierarchy -check -top ctrl
synth -top ctrl -flatten

# Map flops and logic to the kit cells, leaving out the power-gating cells
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Tie constants and split buses
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert

# Report and write
tee -o $out/ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/ctrl.v
