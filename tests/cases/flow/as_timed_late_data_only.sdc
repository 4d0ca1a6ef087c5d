# Test input written by hand for tests/test_flowbench.py: early on everything, late only on data paths
# (clock paths not derated late).
set_timing_derate -early 0.9500
set_timing_derate -late -data 1.0500
