# flow: the REF domain's count arithmetic in one cycle, 1.62 ns short at the slow corner

*Commits named here that main's history does not hold (7037199, ff16eb0) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

**Seen:** the stock flow on mdll_ctrl at commit ff16eb0 (`signoff sim signoff/mdll.toml flow`, routed and
extracted layout): worst setup slack -1.6208 ns at the slow corner (sky130_fd_sc_hd ss_100C_1v60), REF
domain, 75 failing endpoints: 53 in mdll_bandsearch (band, cs_res, j, kj, wait_cnt, ...; worst -1.52 ns) and
22 in mdll_lockdet (lock, worst -1.62 ns; c_ref, span and span_long, worst -0.59 ns). The flow's own means
(utilisation, placement density, cell padding, synthesis Liberty) moved it by 0.15 ns at most.

**Cause:** both modules ran the synchronised DIV count's arithmetic and the state's next values in one REF
cycle. The band search: the synchronised gray count to binary (bit 0 a 10-input parity, three xor3 and 2.2 ns
at the slow corner), c = count - c0, e = 128 c - (kj + K) (18 bits), the compares for below and above, then
the band, code, j, kj and wait's next values. The lock detector, at a block's end: the walk's step, its new
extremes, p_end + w_max_next, the compare with p_max and its mux, r_max - r_min, the compare with RANGE and
lock's conditions (22 cells, 11.3 ns from the clock pin to D); and every edge the count's gray to binary,
count - c_ref and the compare with span + 1.

**Fix (commit 7037199):** three register stages, each a fixed latency that changes no difference the logic
takes (docs/logic.md, "Register stages for the flow"):
- mdll_ctrl turns the synchronised gray count to binary in a register of its own (div_cnt) and gives it to
  both modules; the band search waits one cycle more after each band or code change (CNT_LAT), and the lock
  detector's count check is enabled one edge later (count_chk), so both see the same DIV edges as before.
- mdll_bandsearch registers its decision (below_q, above_q) and acts on it one edge later; K (j + 1) is a
  register (rhs), so the decision's cycle holds the subtraction, the 18-bit difference and the compares alone.
- mdll_lockdet registers at a block's end the walk's two-block extremes (kept as running extremes from the
  previous block's start, no add), the block's imbalance check and the count's state, and declares or drops
  lock one edge later.
At the clock tree of the flow (placement parasitics, slow corner) the REF domain's worst register-to-register
slack went from -1.61 ns (u_lockdet.lock) to +0.27 ns (the register port's rdata), the band search's and the
lock detector's endpoints to +1.05 ns and more. docs/flow.md gives the routed and extracted figures.
