###############################################################################
# Test input written by hand for tests/test_flowbench.py, in the form OpenSTA's write_sdc gives a derate that
# is the same on cells and nets (flow/final_corners.tcl writes reports/.../6_mdll_as_timed.sdc).
###############################################################################
current_design mdll_ctrl
create_clock -name REF -period 10.0000 [get_ports {ref_clk}]
create_clock -name DIV -period 3.9000 [get_ports {div_clk}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
