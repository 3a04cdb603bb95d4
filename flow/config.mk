# Dobbit logic on the stock sky130hd flow; run_flow.sh sets DOBBIT_SOURCES and DOBBIT_FLOW
export DESIGN_NAME = dobbit_phy
export DESIGN_NICKNAME = dobbit
export PLATFORM = sky130hd

export VERILOG_FILES = $(DOBBIT_SOURCES)
export SDC_FILE = $(DOBBIT_FLOW)/dobbit.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# timing at the slow and fast ends of the cell library
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export OR_SEED = 1

# The figures come from report.tcl, so the flow's own stage reports are left out.
export SKIP_REPORT_METRICS = 1

# timing repair after the tree, once the port budgets can follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DOBBIT_FLOW)/post_cts.tcl

# mux4 takes 1.1 to 1.3 ns at the slow Liberty corner, as much as three levels of mux2, and
# abc chose it for the FIFO read path, which then missed its half wclk period
export DONT_USE_CELLS += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4
