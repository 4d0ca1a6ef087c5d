# bands: the pacer's step 30 % coarse through one band at ff -40 C (45 points a cycle)

**Seen:** `signoff sim signoff/mdll.toml bands --corner ff --at temp=-40 -j 1` at commit 526575b (the drawn ring's
extraction) failed the bench's step rule: band 24 at code 0 read with 45 time points in a ring cycle (at least 50;
every other band and code 56-76). The same code-0 deck with the `op` of the bench before 526575b gave the same 45
(the operating point is not the cause). From the run's own time points: in every other band the fine step was
within 0.7 % of the pacer's 1 / (54 f) (f its bound); in band 24 the median step rose from 23.7 ps (the settling's
rate, as set) to 30.4 ps about 33 ns into its 60 ns settling, and stayed 1.30 times the pacer's through its read
windows (18.2 ps against 14.0 ps) until band 25's change, where it was 1.003 times again. The pacer's phase ran at
its set rate throughout (9.14 cycles a ns in the windows, from its saved node); the step varied with the pacer's
phase over a sixth of its cycle by 15.5-18.2 ps, against 14.1-14.8 ps in band 23.
**Cause:** not found in ngspice's step control; the step fell into a pattern the pacer's truncation error held
coarser than its rate, and kept it until the next break in the transient (the band bits' PWL corners at the next
band's change).
**Fix (bench, commit 5d18224):** a breakpoint before every band's read: a PWL source at 0 V across its own
1 kOhm, connected to nothing else, with a corner 4 ns (MARGIN_0) before each band's first window, where the step
is still the settling's (the fine step starts at most 2.5 periods of 1.5 ns before the window). ngspice restarts
its step at a corner, so the pacer's control starts afresh before every read. The same run then: band 24 at code 0
56 points a cycle at least (steps_per_cycle_min 56, band 24, code 31), 1217.05 MHz against 1216.51 MHz with the
coarse step (+0.04 %), every other band within 0.01 %; 44,592 time points in the code-0 deck against 44,622.
