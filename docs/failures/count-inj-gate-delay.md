# count: the core's INJ gate eats the SEL window at 1.3 GHz, ss

**Seen:** the count bench loads SEL with the kit and2_1 that mdll_core puts between the counter and
the mux (INJ gating), and measures the window after it too (selg_* figures). The and2_1 into the
mux select adds about 115 ps at tt, 158 ps at ss and 93 ps at ff, and it delays both SEL edges, so
the two "before" margins shrink. At the mux, ss, 1.3 GHz: rise 49 ps before t0 and fall 34 ps before
the next RING falling edge (below ~60 ps); at 0.8-1.0 GHz all corners stay at least 149 ps.
At the counter's own SEL pin every margin is at least 98 ps at every corner up to 1.3 GHz.

**Cause:** an extra gate (and2_1: a NAND and an inverter, small drive) outside the counter.

**Fix (not in the counter's files):** take INJ into mdll_count (NAND4 of q1, q2b, ckb, INJ in place
of the NAND3; a port change that the core and the block table must agree to), or a faster gate in the
core. Done so far: the core's gate is an and2_4, since the mux's select inputs turned out to be some
40 fF of gate (with an and2_1 the window moved about 300 ps late); it still delays both window edges by
about 180 ps at tt. Taking INJ into the counter stays open (docs/failures/loop-early-reference-stall.md).
