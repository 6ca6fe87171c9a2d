# Ctrl on sky130hd
export DESIGN_NAME     = coltrim_ctrl
export DESIGN_NICKNAME = coltrim_ctrl
export PLATFORM        = sky130hd

# the netlist of `make -C rtl synth` (the ctrl_cells row), its aliases removed and its constant on
# a tie cell: no second synthesis
export VERILOG_FILES       = $(FLOW_SRC)/coltrim_ctrl.v
export SYNTH_NETLIST_FILES = $(FLOW_SRC)/coltrim_ctrl.v
export SDC_FILE            = $(FLOW_SRC)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export COLTRIM_SDC         = $(FLOW_SRC)/constraint.sdc

# Corners that bound 1.8 V +-10 %, -20 to 85 C. slow: ss at 1.60 V, -40 C, slower here than
# ss_100C_1v60 (temperature inversion at low supply; flow/signoff.tcl checks both). fast: ff at
# 1.95 V, -40 C, the kit's highest supply; the 5 % early derate covers 1.98 V.
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 200 cells, 1,860 um2: a small square core
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# in readout the clock reaches four flops and the two clock gates only: small buffers, no delay
# buffers and no dummy loads (the stock tree, clkbuf_16 throughout, took 22 uW of the ctrl's 24)
export CTS_ARGS = -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
                  -root_buf sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay -dont_use_dummy_load

# hold repaired to 300 ps at both corners: margin for the corners between the kit's files
export HOLD_SLACK_MARGIN = 0.3
# timing repaired once the tree is built, against the SDC with propagated clocks (POST_CTS_TCL)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SRC)/post_cts.tcl

# conb_1 padded before every legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL = $(FLOW_SRC)/conb_pad.tcl
export PRE_CTS_TCL          = $(FLOW_SRC)/conb_pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SRC)/conb_pad.tcl
