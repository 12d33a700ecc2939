export DESIGN_NAME = scrivet_trim
export PLATFORM = sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/scrivet_clock_gate.sv $(FLOW_SOURCE)/../rtl/scrivet_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/scrivet_trim.sdc

# CORNERS
# At 1.60 V the cells are slower cold than hot, so the slow corner is ss at -40 C.
# ff at 1.95 V is the kit's nearest to the macro's 1.98 V.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.10

# CLOCK TREES
# Each clock reaches at most 18 sinks on a 60 um die, so clkbuf_2 cells serve. Balancing the
# free trim clock's few registers against the clock gate's insertion delay would put a chain of
# delay buffers on that always-running clock, so hold is repaired in the data paths instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
	-buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2
