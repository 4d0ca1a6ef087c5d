* synthetic loop deck: only the lines scripts/loop_trace.py reads (tests/cases/loop_trace/make_case.py)
vip vdd 0 1.8
v_nsel0 nsel0 0 0
v_nsel1 nsel1 0 0
v_manual manual 0 1.8
v_pb0 pb0 0 1.8
v_pb1 pb1 0 0
v_pb2 pb2 0 1.8
v_pb3 pb3 0 0
v_pb4 pb4 0 1.8
v_pc0 pc0 0 1.8
v_pc1 pc1 0 1.8
v_pc2 pc2 0 1.8
v_pc3 pc3 0 1.8
v_pc4 pc4 0 0
