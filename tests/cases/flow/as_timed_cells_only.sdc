# Test input written by hand for tests/test_flowbench.py: a derate on cell delays alone (nets not derated).
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
