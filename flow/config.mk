# ramtof_ctrl on the stock ORFS flow, sky130hd
# The flow bench sets RAMTOF_ROOT, and WORK_HOME on the make command line.

export DESIGN_NAME = ramtof_ctrl
export DESIGN_NICKNAME = ramtof_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAMTOF_ROOT)/rtl/ramtof_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RAMTOF_ROOT)/flow/ramtof_ctrl.sdc

# SDC_FILE is unset once the flow reaches clock tree synthesis, so the post-CTS script reads this
export RAMTOF_SDC = $(SDC_FILE)

# Slow and fast Liberty of the locked corners, both repaired
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Map for the slow corner, which sets every long path. The platform sets LIB_FILES after this
# file is read, so the value is forced.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Map without yosys' own abc pass; the flow's abc step still runs
export SYNTH_ARGS = -noabc

# Leave the Gray decode and the increments to abc, because the kit's half adders chained
# through the decode take about 7.7 ns at the slow corner
export ADDER_MAP_FILE :=

# Keep the weak wide OR and AOI cells out. At ss_n40C_1v60 an or3_1 or or4_1 driving a few loads
# took 1.0 to 1.5 ns, and the repair after routing did not size them up.
export DONT_USE_CELLS = sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__or4_1 \
  sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a2111oi_1

# Small floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Build the trees without latency balancing. Balancing REF's own registers against the gated
# branches put three delay buffers in front of them, and the clock-gating latches 1.4 ns behind
# the AND gates that they enable.
export CTS_ARGS = -sink_clustering_enable \
  -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# Leave the ports unbuffered; the analog blocks drive and load them beside the logic
export DONT_BUFFER_PORTS = 1

# Repair after the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2
export POST_CTS_TCL = $(RAMTOF_ROOT)/flow/post_cts.tcl

# Pad conb_1 before every legalisation
export PRE_DETAIL_PLACE_TCL = $(RAMTOF_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(RAMTOF_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(RAMTOF_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(RAMTOF_ROOT)/flow/padding.tcl

# Let the repair size across footprints; the platform holds it to one
override export MATCH_CELL_FOOTPRINT = 0


export NUM_CORES = 1
