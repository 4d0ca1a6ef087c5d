# Test input written by hand for tests/test_flowbench.py: separate cell and net derates, nets 3% late and
# 4% early (the least is 3%); a 20% derate on one named cell does not count.
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9600
set_timing_derate -net_delay -late 1.0300
set_timing_derate -cell_delay -late 1.2000 [get_cells {u_lockdet/lock_reg}]
