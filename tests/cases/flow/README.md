# Flow report excerpts (tests/test_flowbench.py)

Written by hand, in the forms that the flow's reports take (flow/run.sh, benches/flowbench.py), with made-up
figures chosen so that each test has one known answer:

| file | form of | answer |
|---|---|---|
| corners_slow_worst.rpt | reports/.../6_mdll_corners.rpt (flow/final_corners.tcl) | setup -0.4120 (slow, path delay), hold 0.0423 (fast, DIV) |
| corners_fast_worst.rpt | the same | setup 0.1250 (fast, REF), hold 0.0310 (slow, asynchronous) |
| corners_cut.rpt, corners_garbled.rpt, corners_no_fast.rpt, corners_empty_group.rpt | the same, broken | each raises |
| as_timed_global.sdc | reports/.../6_mdll_as_timed.sdc (OpenSTA write_sdc) | 5% |
| as_timed_split.sdc | the same, cell and net derates apart | 3% |
| as_timed_cells_only.sdc, as_timed_late_data_only.sdc, as_timed_garbled.sdc | incomplete or broken derates | each raises |
| route_drc_two.rpt, route_log_two.log | reports/.../5_route_drc.rpt, logs/.../5_2_route.log | 2 markers |
| route_drc_garbled.rpt | a DRC report with no marker | raises |
| route_log_clean.log | the router's log, clean | 0 |
| antennas_one.log, antennas_clean.log | the antenna checker's lines in logs/.../5_2_route.log | 1 pin violation, 0 |
| finish_excerpt.rpt | reports/.../6_finish.rpt | worst setup -0.41 |
