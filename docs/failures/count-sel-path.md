# count: SEL window path too slow (first version)

**Seen:** the first mdll_count made SEL = A AND NOT q2, with A = q1 sampled by a TSPC flop on the
inverted ring clock (ckb) and q2 from the counter flop on ckp, through a NAND2 and an inverter.
Both SEL edges sat five stages behind their RING edge: 240 ps (rise, after the RING falling edge)
and 328 ps (fall, after t0) at tt, 1.0 GHz (`signoff sim signoff/mdll.toml count --corner tt`).
Scaled to ss (about 1.4x) the fall would land at about 460 ps, past t0 + T/2 - 60 ps = 440 ps at
1.0 GHz and far past 325 ps at 1.3 GHz. The clock buffer alone took 60 ps (ckb) and 125 ps (ckp).

**Cause:** the window edges were made by flops (clock buffer + TSPC stage 3 + output inverter)
and then a gate, where only the clock edge itself needs to set them.

**Fix:** SEL = q1 AND NOT q2 AND ckb (one NAND3 and an inverter). The state term q1.q2b is one ring
cycle long and settles while ckb is low; ckb times both SEL edges. Each edge is now three stages
from RING: 126/153 ps at tt, 163/202 ps at ss, 98/120 ps at ff; every window margin is at least
98 ps from 0.8 to 1.3 GHz at tt, ss and ff, -40 and 125 C. The A flop is gone (less power).
