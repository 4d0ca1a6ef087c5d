# Test input written by hand for tests/test_flowbench.py: a derate line whose factor is not a number.
set_timing_derate -early 0.9500
set_timing_derate -late 1.O500
