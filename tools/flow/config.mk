# ORFS configuration of ctrl on sky130hd
export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DOMAS_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(DOMAS_ROOT)/tools/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan: about 70 cells in a 60 um square core
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.5

# Repair at the slow and the fast Liberty corner
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.5
