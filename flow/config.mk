# ORFS design configuration of mdll_ctrl on sky130hd, read by the stock flow ($FLOW_HOME/Makefile) through
# flow/run.sh, which sets MDLL_RTL (the RTL list of the project's Makefile, absolute paths) and MDLL_FLOW (this
# folder). docs/flow.md describes the run.
export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MDLL_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MDLL_FLOW)/constraint.sdc
# Adders through ABC rather than the platform's full-adder cells (ADDER_MAP_FILE): the ripple of sky130's
# fa cells costs 0.8 ns a bit at the slow corner, and the band search and lock detector chain several adds.
export ADDER_MAP_FILE =

# Two corners in every OpenROAD session, so that repair and the reports see both: the kit's slow and fast
# Liberty (synthesis maps with the platform's typical one).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small die: some 2000 cells at 30% utilisation, two sites of padding on each side of a cell in both
# placements (the detailed router's first pass then leaves some 800 met1 shorts and spacing markers to clean up
# rather than 1300, and it needs one pass fewer).
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Repair to a margin over zero, setup and hold.
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10

# Two threads for every OpenROAD step.
export NUM_CORES = 2

# After the final extraction: the per-corner slack report and the constraints as timed.
export POST_FINAL_REPORT_TCL = $(MDLL_FLOW)/final_corners.tcl
