# DOMAS build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_CDL := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all deps netlist layout layout-png ctrl main blocks crossings logic-corners modes-vref esd-bipolar plots touchstone datasheet model-sweeps sparam-rc test clean logic flow \
  hot-rating hot-rating-rated stress-rf-attempts stress-rf-attempt1 stress-rf-attempt2 stress-rf-attempt3 rated-supply
all: deps netlist layout ctrl main

deps:
	@$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

netlist: $(NETLISTS)

# netlist one xschem leaf cell as a subcircuit
build/spice/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/spice build/xhome/.xschem
	@echo "netlist $*"
	@cd cells && HOME=$(abspath build/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/spice -N $*.spice $*.sch >/dev/null
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.mag) build/esd/ant_esd_dc.spice build/esd/ant_esd_tran.spice \
  build/merged/rf_switch.spice build/merged/rail_clamp.spice

# rf_switch and rail_clamp as simulated: their extractions with the parallel fingers of each
# device and orientation written once with m, which ngspice evaluates once for all of them
build/extracted/rf_switch.spice build/extracted/rail_clamp.spice: build/extracted/%.spice: \
  build/layout/%.mag build/spice/%.spice bench/extract.toml
	@signoff extract bench/extract.toml $* > /dev/null

build/merged/%.spice: build/extracted/%.spice tools/merge_fingers.py
	@mkdir -p build/merged
	@$(PYTHON) tools/merge_fingers.py $< $@ || { rm -f $@; exit 1; }

# ant_esd as simulated: its extraction, with the kit's plain diodes given no internal series
# resistance (the kit's own _esd models do the same), because the near-zero one makes the
# operating point singular. ant_esd_tran.spice also drops the string diodes' sidewall, which
# stops a transient with "timestep too small"; it serves every bench of signoff/domas.toml,
# the small-signal ones too. Only the leakage row of signoff/ant_esd.toml keeps the sidewall.
build/extracted/ant_esd.spice: build/layout/ant_esd.mag build/spice/ant_esd.spice bench/extract.toml
	@signoff extract bench/extract.toml ant_esd > /dev/null

build/esd/ant_esd_dc.spice: build/extracted/ant_esd.spice
	@mkdir -p build/esd
	@sed -E 's/(sky130_fd_pr__diode_(pw2nd|pd2nw)_05v5 .*)$$/\1 rs_int=0/' $< > $@
	@test $$(grep -c 'rs_int=0' $@) -eq $$(grep -c 'sky130_fd_pr__diode_' $<) || { rm -f $@; echo "diodes missed in $@"; exit 1; }

build/esd/ant_esd_tran.spice: build/esd/ant_esd_dc.spice
	@sed -E '/pw2nd_05v5/ s/perim=[0-9.e+-]+/perim=0/' $< > $@

# draw one block from its Magic script; generated device cells land beside it
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@echo "draw $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -20 $*.log; rm -f $*.mag; exit 1; }
	@test -f $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }

# synthesise ctrl and write its transistor netlist
HD_REF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_PORTS := CLK EN CLK_OK TXEN BOOST DEC TX_ON RX_ON TX_PARK RX_PARK PUMP_PH RAIL_GND COMP_CLK COMP_SET READY VPWR VGND

ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv tools/synth_ctrl.tcl tools/ctrl_cdl.tcl
	@mkdir -p build/ctrl
	@echo "synthesise ctrl"
	@TMPDIR=/tmp HD_LIB=$(HD_LIB) CTRL_OUT=build/ctrl \
	  yosys -q -l build/ctrl/yosys.log -c tools/synth_ctrl.tcl
	@echo "write $@"
	@HD_TLEF=$(HD_REF)/techlef/sky130_fd_sc_hd__nom.tlef HD_LEF=$(HD_REF)/lef/sky130_fd_sc_hd.lef \
	  HD_LIB=$(HD_LIB) HD_CDL=$(HD_CDL) CTRL_OUT=build/ctrl \
	  openroad -exit -no_init -no_splash tools/ctrl_cdl.tcl > build/ctrl/openroad.log 2>&1 \
	  || { tail -20 build/ctrl/openroad.log; rm -f $@; exit 1; }
	@grep -qx '\.subckt ctrl $(CTRL_PORTS)' $@ || { echo "wrong ports in $@"; rm -f $@; exit 1; }
	@tail -1 build/ctrl/openroad.log

# Icarus bench of the RTL and reset test of the gate netlist, outside signoff
logic: ctrl
	$(PYTHON) tools/logic_bench.py --check

# ORFS flow of ctrl and its timing, outside signoff; the run lands in build/flow
flow:
	$(PYTHON) tools/flow/run_flow.py --check

# whole circuit at tt
main: netlist layout ctrl
	signoff sim signoff/domas.toml boost --corner tt --samples 0

# layout pictures, written into doc/ from the GDS that signoff extract writes
PYTHON_EXE ?= python3
layout-png: netlist layout
	@for cell in $(LAYOUTS); do signoff extract bench/extract.toml $$cell > /dev/null || exit 1; done
	$(PYTHON_EXE) tools/plot_layout.py

# datasheet plots, written into doc/ from the tt runs, the Touchstone files and the model's sweeps
SIM_JOBS ?= 2
plots: netlist layout ctrl
	signoff sim signoff/domas.toml compress --corner tt -j $(SIM_JOBS)
	signoff sim signoff/domas.toml boost --corner tt --samples 0 -j $(SIM_JOBS)
	$(PYTHON) tools/plot_datasheet.py

# Touchstone files of the extracted front end, every state at every corner, into doc/touchstone
touchstone: netlist layout ctrl
	rm -rf build/touchstone
	signoff sim bench/blocks.toml touchstone --corner tt,ss_cold,ss_hot,ff_hot --at vneg=0,-1.0 --at mode=0,1 \
	  -j $(SIM_JOBS) --out build/touchstone
	$(PYTHON) tools/touchstone.py collect build/touchstone doc/touchstone

# datasheet from the newest whole run (spec/ keeps its copy); CI_RUN=1 marks a clean-clone CI run
datasheet:
	$(PYTHON) tools/datasheet.py --take build/signoff/domas $(if $(CI_RUN),--ci)

# sparam and the series on-resistance on the switch's extraction with contact and wire
# resistance, every corner, outside CI; the rows use the capacitance-only extraction
RC_CORNERS := tt,ss_cold,ss_hot,ff_hot,fs_cold
sparam-rc: netlist layout
	signoff sim bench/rc.toml sparam --corner $(RC_CORNERS) --at vneg=0,-0.8,-1.2 -j $(SIM_JOBS) --out build/sparam_rc/sparam
	signoff sim bench/rc.toml rf_switch_ron --corner $(RC_CORNERS) -j $(SIM_JOBS) --out build/sparam_rc/ron

# block decks that are not rows
blocks: netlist layout ctrl
	signoff sim bench/blocks.toml arm_drv_dc --corner ff_hot
	signoff sim bench/blocks.toml arm_drv_dc --corner tt
	signoff sim bench/blocks.toml cp_neg_junction --corner ss_cold
	signoff sim bench/blocks.toml cp_neg_junction --corner ff_hot
	signoff sim bench/blocks.toml stress_rail --corner tt,ff_hot,ss_cold

# each block's shortest bench at the crossings of the ranges, outside CI (make -j4 crossings)
CROSS_SKEWED := fs_cold_1v62 fs_cold_1v98 fs_hot_1v62 fs_hot_1v98 sf_cold_1v62 sf_cold_1v98 sf_hot_1v62 sf_hot_1v98
CROSS_CORNERS := ss_cold ff_hot_1v62 ss_cold_lowrc ff_hot_highrc $(CROSS_SKEWED)
CROSS_BENCHES := sparam compress arm_drv_dc cp_neg_junction boost rf_switch_ron ant_esd_leak hbm
CROSS_AT_sparam := --at vneg=0,-0.8,-1.2
CROSS_AT_compress := --at vneg=0,-0.8
CROSS_AT_ant_esd_leak := -D esd=dc
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(c)/$(b).txt))

crossings: $(CROSS_RUNS)
	@cat $(CROSS_RUNS)

build/crossings/%.txt: netlist layout ctrl
	@mkdir -p $(dir $@)
	@echo "crossing $*"
	@signoff sim bench/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	  $(CROSS_AT_$(notdir $*)) -j 1 --out build/crossings/$*.run > $@.part 2>&1 \
	  || { tail -20 $@.part; exit 1; }
	@mv $@.part $@

# one flop and the synthesised counter at the skewed corners, with ngspice's default charge
# tolerance and with that of the decks that hold ctrl, outside CI (doc/logic_corners.txt)
LOGIC_CORNERS := fs_cold_1v62,fs_cold_1v98,fs_hot_1v62,fs_hot_1v98,sf_cold_1v62,sf_cold_1v98,sf_hot_1v62,sf_hot_1v98
logic-corners: ctrl
	@rm -rf build/logic_corners && mkdir -p build/logic_corners
	@echo "# Generated by make logic-corners from $(call tree_name,doc/logic_corners.txt)" > build/logic_corners/table.txt
	@for config in logic_corners logic_corners_chgtol; do for bench in ctrl_flop ctrl_counter; do \
	  signoff sim bench/$$config.toml $$bench --corner $(LOGIC_CORNERS) -j $(SIM_JOBS) \
	    --out build/logic_corners/$$config.$$bench > build/logic_corners/$$config.$$bench.log 2>&1; \
	  test $$? -le 1 || { tail -20 build/logic_corners/$$config.$$bench.log; exit 1; }; \
	  grep -E '^ctrl_(flop|counter) ' build/logic_corners/$$config.$$bench.log | sed "s/^/$$config /" \
	    >> build/logic_corners/table.txt; \
	done; done
	@mv build/logic_corners/table.txt doc/logic_corners.txt
	@cat doc/logic_corners.txt

# the modes bench at tt with its last VREF step at 0.7 and 1.25 V, outside the range that READY
# guards; the runs say what READY does there, and their checks of that step are listed misses
modes-vref: netlist layout ctrl
	@rm -rf build/modes_vref && mkdir -p build/modes_vref
	signoff sim signoff/domas.toml modes --corner tt --at vref_last=0.7,1.25 -j $(SIM_JOBS) \
	  --out build/modes_vref/run > build/modes_vref/run.log 2>&1; test $$? -le 1 || { tail -20 build/modes_vref/run.log; exit 1; }
	@{ echo "# Generated by make modes-vref from $(call tree_name,doc/modes_vref.txt)"; \
	  for folder in build/modes_vref/run/spec/modes/*/; do echo "== $$(basename $$folder)"; cat $$folder/post.log; done; } \
	  > doc/modes_vref.txt
	@cat doc/modes_vref.txt

# the ESD string's parasitic npn_05v5 placed across each string diode, outside CI
build/esd/ant_esd_npn_%.spice: build/esd/ant_esd_%.spice tools/esd_npn.awk
	@awk -f tools/esd_npn.awk $< > $@ || { rm -f $@; exit 1; }

esd-bipolar: netlist layout build/esd/ant_esd_npn_dc.spice build/esd/ant_esd_npn_tran.spice
	signoff sim bench/esd_bipolar.toml ant_esd_leak -D form=dc --corner tt,ss_cold,ss_hot,ff_hot --out build/esd_bipolar/leak
	signoff sim bench/esd_bipolar.toml sparam --corner tt,ss_hot,ff_hot --at vneg=0,-1.2 --out build/esd_bipolar/sparam
	signoff sim bench/esd_bipolar.toml compress --corner ss_hot,ff_hot --at vneg=0,-0.8 --out build/esd_bipolar/compress
	signoff sim bench/esd_bipolar.toml stress --corner tt,ss_hot,ff_hot --at vneg=-1.2 --at mode=1 --out build/esd_bipolar/stress

# model bench at every corner, then the model's band, compression and rating tables in
# doc/model and its plots in doc/, outside CI (MODEL_JOBS runs at once)
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot
MODEL_JOBS ?= 2
model-sweeps: deps netlist layout
	rm -rf build/model
	signoff sim signoff/domas.toml model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out build/model
	$(PYTHON) -m model.sweeps build/model --corners $(MODEL_CORNERS)

# the commit a recorded run is made from, and whether the tree held changes beside its output $(1)
tree_name = commit $(shell git rev-parse HEAD)$(shell git diff --quiet HEAD -- . ':!$(1)' || echo ' with uncommitted changes')

# hot-switching rating: stress_hot stepped down from each state's steady rating at every corner,
# recorded in doc/hot_rating.csv, outside CI (HOT_JOBS searches at once)
HOT_JOBS ?= 4
HOT_FLOOR ?= 10
hot-rating: deps netlist layout ctrl
	rm -rf build/hot_rating
	$(PYTHON) tools/hot_rating.py --jobs $(HOT_JOBS) --floor $(HOT_FLOOR) --out build/hot_rating --csv doc/hot_rating.csv \
	  --tree "$(call tree_name,doc/hot_rating.csv)"

# the same search at ff and ss at 70 C on the rated supply (doc/rated_supply.csv), outside CI,
# in 2 dB steps, TX from 12 dBm: above 1.8 V the PA's swing across the on TX shunt meets a gate at VDD
RATED_VDD ?= 1.90
hot-rating-rated: deps netlist layout ctrl
	rm -rf build/hot_rating_rated
	$(PYTHON) tools/hot_rating.py --config bench/rated.toml --corners ff_70,ss_70 --vdd $(RATED_VDD) \
	  --jobs $(HOT_JOBS) --tx-from 12 --step 2 --floor 2 --out build/hot_rating_rated --csv doc/hot_rating_rated.csv \
	  --tree "$(call tree_name,doc/hot_rating_rated.csv)"

# the three attempts of stress_rf at ff_hot, each in a scratch copy of the committed tree, outside CI;
# the records in records/stress_rf name the commit, so the tree must be committed first
STRESS_RF_SCRATCH ?= /tmp/ratings/stress_rf
STRESS_RF_SIM := stress --corner ff_hot --at vneg=-1.2,0 --at mode=1,0 -j $(SIM_JOBS)
STRESS_RF_COMMIT = $(shell git rev-parse HEAD)
STRESS_RF_RECORD = $(PYTHON) tools/stress_rf_records.py records/stress_rf/attempt$(1).txt --attempt $(1) \
  --commit $(STRESS_RF_COMMIT)

# copy the committed tree into folder $(1) and apply patch $(2), if any
define stress_rf_copy
	@git diff --quiet HEAD -- . ':!records/stress_rf/*.txt' || { echo "commit the tree first"; exit 1; }
	rm -rf $(1) && mkdir -p $(1)/tree
	git archive $(STRESS_RF_COMMIT) | tar -x -C $(1)/tree
	$(if $(2),cd $(1)/tree && git apply records/stress_rf/$(2).patch)
endef

# run the four cases of config $(2) in tree $(1) into $(1)/$(3), keep the command, drop the waveforms
define stress_rf_sim
	cd $(1)/tree || exit 2; signoff sim $(2) $(STRESS_RF_SIM) --out $(1)/$(3); test $$? -le 1
	echo "signoff sim $(2) $(STRESS_RF_SIM) --out $(1)/$(3), in $(1)/tree" > $(1)/$(3)/command.txt
	find $(1)/$(3) -name stress.raw -delete
endef

# Simulate rf_switch from its schematic with ant_esd and rail_clamp extracted, as in the sign-off.
# --schematic would also take the schematic of ant_esd, whose string sidewall stops the transient,
# and the rf_switch extraction is skipped because a patched schematic no longer matches the layout.
define stress_rf_schematic
	$(MAKE) --no-print-directory -C $(1)/tree netlist ctrl build/merged/rail_clamp.spice build/esd/ant_esd_tran.spice
	sed '/^layout = "build\/layout\/rf_switch.mag"$$/d; /^extracted = "build\/merged\/rf_switch.spice"$$/d' \
	  $(1)/tree/signoff/domas.toml > $(1)/tree/signoff/stress_rf_schematic.toml
	test $$(diff $(1)/tree/signoff/domas.toml $(1)/tree/signoff/stress_rf_schematic.toml | grep -c '^<') -eq 2
	$(call stress_rf_sim,$(1),signoff/stress_rf_schematic.toml,schematic)
endef

# run the attempts one after another; each already runs SIM_JOBS simulations at once
stress-rf-attempts:
	$(MAKE) --no-print-directory stress-rf-attempt1
	$(MAKE) --no-print-directory stress-rf-attempt2
	$(MAKE) --no-print-directory stress-rf-attempt3

stress-rf-attempt1:
	$(call stress_rf_copy,$(STRESS_RF_SCRATCH)/attempt1,attempt1_equal_stacks)
	$(call stress_rf_schematic,$(STRESS_RF_SCRATCH)/attempt1)
	$(call STRESS_RF_RECORD,1) \
	  --title "equal stacks, 560 and 560 um in series and 200 and 200 um in shunt, 10 kohm series and 20 kohm shunt gate feeds" \
	  --run "Equal stacks, rf_switch from its schematic" records/stress_rf/attempt1_equal_stacks.patch \
	    $(STRESS_RF_SCRATCH)/attempt1/schematic

stress-rf-attempt2:
	$(call stress_rf_copy,$(STRESS_RF_SCRATCH)/attempt2)
	$(MAKE) --no-print-directory -C $(STRESS_RF_SCRATCH)/attempt2/tree netlist layout ctrl
	$(call stress_rf_sim,$(STRESS_RF_SCRATCH)/attempt2,signoff/domas.toml,extracted)
	$(call stress_rf_schematic,$(STRESS_RF_SCRATCH)/attempt2)
	$(call STRESS_RF_RECORD,2) \
	  --title "unequal stacks, 680 and 480 um in series and 240 and 170 um in shunt, the design as it stands" \
	  --run "Unequal stacks, rf_switch from its schematic" none $(STRESS_RF_SCRATCH)/attempt2/schematic \
	  --run "Unequal stacks, rf_switch extracted as in the sign-off" none $(STRESS_RF_SCRATCH)/attempt2/extracted

stress-rf-attempt3:
	$(call stress_rf_copy,$(STRESS_RF_SCRATCH)/attempt3_20k,attempt3_gate_feeds_20k)
	$(call stress_rf_schematic,$(STRESS_RF_SCRATCH)/attempt3_20k)
	$(call stress_rf_copy,$(STRESS_RF_SCRATCH)/attempt3_40k,attempt3_gate_feeds_40k)
	$(call stress_rf_schematic,$(STRESS_RF_SCRATCH)/attempt3_40k)
	$(call STRESS_RF_RECORD,3) \
	  --title "gate feeds of 20 kohm and of 40 kohm on every switch device, stacks as they stand" \
	  --run "Gate feeds of 20 kohm, rf_switch from its schematic" records/stress_rf/attempt3_gate_feeds_20k.patch \
	    $(STRESS_RF_SCRATCH)/attempt3_20k/schematic \
	  --run "Gate feeds of 40 kohm, rf_switch from its schematic" records/stress_rf/attempt3_gate_feeds_40k.patch \
	    $(STRESS_RF_SCRATCH)/attempt3_40k/schematic

# RF inputs rated against the supply: stress at ff and ss at 70 C with VDD stepped, outside CI
RATED_OUT ?= /tmp/ratings/rated
RATED_CORNERS := ff_70 ss_70
RATED_SUPPLIES := 1.80 1.82 1.84 1.86 1.88 1.90 1.92 1.94 1.96 1.98

rated-supply: netlist layout ctrl
	rm -rf $(RATED_OUT)
	@for corner in $(RATED_CORNERS); do for vdd in $(RATED_SUPPLIES); do \
	  out=$(RATED_OUT)/$${corner}_vdd_$$vdd; echo "stress at $$corner, VDD $$vdd V"; \
	  signoff sim bench/rated.toml stress --corner $$corner --at vdd=$$vdd --at vneg=0,-1.2 --at mode=0,1 \
	    -j $(SIM_JOBS) --out $$out; test $$? -le 1 || exit 1; \
	  find $$out -name stress.raw -delete; \
	done; done
	$(PYTHON) tools/rated_supply.py $(RATED_OUT) doc/rated_supply.csv --tree "$(call tree_name,doc/rated_supply.csv)"

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
