# Ctrl: bench, lint, d_cosim image, synthesis

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL      := $(ROOT)/rtl
OUT      := $(ROOT)/build/rtl
PDK_ROOT ?= /opt/pdk
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
REF_CODE ?= 16
CELLS_V  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL    ?= $(RTL)/coltrim_model.sv

IVERILOG ?= iverilog
VVP      ?= vvp
VERILATOR ?= verilator
YOSYS    ?= yosys

.PHONY: all tb tb_gl lint vvp synth clean
all: lint tb vvp synth

$(OUT):
	mkdir -p $@

# a run without its last figure line fails
tb: | $(OUT)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_ctrl_reset -o $(OUT)/tb_ctrl_reset.vvp \
		$(RTL)/ctrl_icg.sv $(RTL)/coltrim_ctrl.sv $(MODEL) $(RTL)/tb_ctrl_reset.sv
	cd $(OUT) && { $(VVP) -n tb_ctrl_reset.vvp > tb_ctrl_reset.log 2>&1; rc=$$?; \
		cat tb_ctrl_reset.log; exit $$rc; }
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(OUT)/tb_ctrl_reset.log \
		|| { echo "tb: no unknown_outputs line" >&2; exit 1; }
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_coltrim_ctrl -o $(OUT)/tb_coltrim_ctrl.vvp \
		$(RTL)/ctrl_icg.sv $(RTL)/coltrim_ctrl.sv $(MODEL) $(RTL)/tb_coltrim_ctrl.sv
	cd $(OUT) && { $(VVP) -n tb_coltrim_ctrl.vvp > tb_coltrim_ctrl.log 2>&1; rc=$$?; \
		cat tb_coltrim_ctrl.log; exit $$rc; }
	@tail -n 1 $(OUT)/tb_coltrim_ctrl.log | grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' \
		|| { echo "tb: no closing count line" >&2; exit 1; }

tb_gl: synth
	$(IVERILOG) -g2012 -Wno-timescale -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 \
		-P tb_coltrim_ctrl.TCHK=5.0 -s tb_coltrim_ctrl -o $(OUT)/tb_coltrim_ctrl_gl.vvp \
		$(CELLS_V)/primitives.v $(CELLS_V)/sky130_fd_sc_hd.v $(OUT)/coltrim_ctrl_syn.v \
		$(MODEL) $(RTL)/tb_coltrim_ctrl.sv
	cd $(OUT) && { $(VVP) -n tb_coltrim_ctrl_gl.vvp > tb_coltrim_ctrl_gl.log 2>&1; rc=$$?; \
		cat tb_coltrim_ctrl_gl.log; exit $$rc; }
	@tail -n 1 $(OUT)/tb_coltrim_ctrl_gl.log | grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' \
		|| { echo "tb_gl: no closing count line" >&2; exit 1; }

lint:
	$(VERILATOR) --lint-only -Wall $(RTL)/ctrl_icg.sv $(RTL)/coltrim_ctrl.sv
	$(VERILATOR) --lint-only -Wall -Wno-DECLFILENAME $(RTL)/coltrim_cosim.sv $(RTL)/ctrl_icg.sv $(RTL)/coltrim_ctrl.sv

vvp: $(OUT)/coltrim_cosim.vvp
$(OUT)/coltrim_cosim.vvp: $(RTL)/coltrim_cosim.sv $(RTL)/ctrl_icg.sv $(RTL)/coltrim_ctrl.sv | $(OUT)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s coltrim_cosim -P coltrim_cosim.REF_CODE=$(REF_CODE) \
		-o $@ $(RTL)/coltrim_cosim.sv $(RTL)/ctrl_icg.sv $(RTL)/coltrim_ctrl.sv

synth: | $(OUT)
	sed 's#LIBERTY#$(LIBERTY)#g; s# \(ctrl_icg\.sv\|ctrl_icg_map\.v\|coltrim_ctrl\.sv\)# $(RTL)/\1#g' \
		$(RTL)/synth.ys > $(OUT)/synth.ys
	cd $(OUT) && $(YOSYS) -q -l synth.log -s synth.ys > /dev/null
	@awk '/Printing statistics/ { s = 1 } s && $$NF == "cells" { n = $$1 } END { if (n == "") exit 1; print "ctrl_cells = " n }' $(OUT)/synth.log

clean:
	rm -rf $(OUT)
