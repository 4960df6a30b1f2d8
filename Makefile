# sram16x16 build and check targets

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

VERILATOR ?= verilator
YOSYS     ?= yosys
IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
MAGIC     ?= magic
KLAYOUT   ?= klayout

SEQUENCER_RTL := rtl/sram_sequencer.sv
COSIM_RTL     := $(SEQUENCER_RTL) rtl/sram_sequencer_cosim.sv

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/sram_sequencer_cosim.so
SYNTH_DIR := $(BUILD)/synth
RESET_DIR := $(BUILD)/reset

.PHONY: all netlists cosim lint synth-check reset-run reset-test test checkerboard signoff crossings layout layout-png standby-temperature clean

all: netlists cosim

# generated netlists and benches
netlists:
	python3 scripts/gen_array.py
	python3 scripts/gen_io.py
	python3 scripts/gen_top.py
	python3 scripts/gen_benches.py
	python3 scripts/gen_model_benches.py

# the project's own tests
test: cosim
	python3 -m pytest -q tests

# main job: the checkerboard and its inverse at the typical corner
checkerboard: netlists cosim layout
	signoff sim signoff/sram16x16.toml macro_rw --corner tt

signoff: netlists cosim layout sequencer-spice
	signoff run signoff/sram16x16.toml

# crossings of the supply, temperature and MIM ranges, outside CI
CROSSING_CORNERS := ss_cold ss_cold_mim_high ff_hot_low_supply ff_cold_high_supply fs_cold_low_supply sf_hot_high_supply
CROSSING_BENCHES := wordline snm sa_offset column_read standby
CROSSING_MACRO   := ff_hot_low_supply ff_cold_high_supply

crossings: netlists cosim layout
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
		signoff sim -j 4 crossings/sram16x16.toml $(CROSSING_BENCHES) --corner $$corner \
			--out $(BUILD)/crossings/$$corner || status=1; \
	done; \
	for corner in $(CROSSING_MACRO); do \
		signoff sim crossings/sram16x16.toml macro_rw --corner $$corner \
			--out $(BUILD)/crossings/macro_rw_$$corner || status=1; \
	done; \
	exit $$status

# wordline core layout: GDS and .mag under build/layout, picture for doc/
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sram_wordline.tcl

layout-png: layout
	$(KLAYOUT) -zz -rd gds=$(BUILD)/layout/sram_wordline.gds -rd png=doc/sram_wordline_layout.png \
		-r layout/sram_wordline_png.py

# co-simulation library
# vlnggen names its output after the first .v source, so with .sv sources it writes .so and
# _obj_dir. It also refuses a folder holding an inputs.h, so the folder is rebuilt from empty.
# Without --x-initial-edge, Verilator sees no edge on an RSTN held low from time zero, and the
# reset state would wait for the first CLK edge.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) $(VLNGGEN) -- --x-initial-edge --top-module sram_sequencer_cosim --build-jobs 2 \
		$(addprefix $(ROOT)/,$(COSIM_RTL))
	mv $(COSIM_DIR)/.so $@

# checks
lint:
	$(VERILATOR) --lint-only -Wall --top-module sram_sequencer_cosim $(COSIM_RTL)

synth-check:
	mkdir -p $(SYNTH_DIR)
	$(YOSYS) -q -l $(SYNTH_DIR)/sram_sequencer.log \
		-p 'read_slang $(SEQUENCER_RTL); synth -top sram_sequencer; check -assert; tee -q -o $(SYNTH_DIR)/sram_sequencer.stat stat'
	@awk '$$2 == "cells" { print "synth_cells = " $$1; exit }' $(SYNTH_DIR)/sram_sequencer.stat

# reset-run prints the figure for sign-off; reset-test also fails on any unknown output
reset-run:
	mkdir -p $(RESET_DIR)
	$(IVERILOG) -g2012 -Wall -o $(RESET_DIR)/reset_tb.vvp tb/reset_tb.sv $(SEQUENCER_RTL)
	$(VVP) -n $(RESET_DIR)/reset_tb.vvp | tee $(RESET_DIR)/reset.log

reset-test: reset-run
	grep -q '^unknown_outputs = 0$$' $(RESET_DIR)/reset.log

# sequencer testbench around the timed model, with bench inputs for the model's figures
# The log is written first and printed after, so that the target keeps vvp's exit status.
SEQUENCER_DIR  := $(BUILD)/sequencer
SEQUENCER_ARGS := tests/cases/sequencer_model.args

.PHONY: sequencer-bench
sequencer-bench: $(SEQUENCER_ARGS)
	mkdir -p $(SEQUENCER_DIR)
	$(IVERILOG) -g2012 -Wall -o $(SEQUENCER_DIR)/sequencer_tb.vvp tb/sequencer_tb.sv model/sram16x16.sv $(SEQUENCER_RTL)
	$(VVP) -n $(SEQUENCER_DIR)/sequencer_tb.vvp $$(grep -v '^#' $(SEQUENCER_ARGS)) > $(SEQUENCER_DIR)/sequencer.log; \
		status=$$?; cat $(SEQUENCER_DIR)/sequencer.log; exit $$status

# sequencer through the stock OpenROAD flow, and its routed netlist in SPICE for the standby bench
FLOW_DIR        := $(BUILD)/flow
FLOW_NETLIST    := $(FLOW_DIR)/sram_sequencer_pg.v
SEQUENCER_GATES := $(FLOW_DIR)/sram_sequencer_gates.sp

.PHONY: flow sequencer-spice

flow:
	flow/run_flow.sh $(FLOW_DIR)

$(FLOW_NETLIST): $(SEQUENCER_RTL) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/write_netlist.tcl flow/run_flow.sh
	flow/run_flow.sh $(FLOW_DIR)

$(SEQUENCER_GATES): $(FLOW_NETLIST) scripts/gen_sequencer_spice.py
	python3 scripts/gen_sequencer_spice.py $(FLOW_NETLIST) $@

sequencer-spice: $(SEQUENCER_GATES)


clean:
	rm -rf $(BUILD)

# standby at the fast corner over temperature, outside CI
STANDBY_TEMPERATURES := 0 27

standby-temperature: netlists cosim layout sequencer-spice
	status=0; \
	for temperature in $(STANDBY_TEMPERATURES); do \
		signoff sim signoff/sram16x16.toml standby --corner ff_hot --at temp=$$temperature \
			--out $(BUILD)/standby/temp_$$temperature || status=1; \
	done; \
	exit $$status
