# logic: a longer lock-detector count span puts the wake's lock flag past 1 us

**Seen:** trial on the way from commit 106261b (with the warm capture hold): the lock detector's count span CSPAN
raised from 48 to 64 cycles, so that a ring 1.6% off or more (every ring outside the injection's capture range,
whose slow edge is 1.7% at N = 10) slips within it. Logic bench: 22 of 22 passed, but the lock flag came 108.8
cycles after the standby release at N = 8, 9 and 10 (92.8 with 48), past the 1 us wake of the specification, and
88.5 cycles after the reference's return with REF stopped high (72.5).
**Cause:** after a wake or a reference's return the count span starts again at the capture (the window slips
while it walks), and the declaration then waits for the span, not for the two balanced blocks: every cycle of
CSPAN is a cycle of the flag.
**Fix:** not taken: CSPAN stays 48. mdll_lockdet's header now says what the count does not catch, with the figures
measured in tests/rtl/tb_units.sv (a ring that slips once in 50 cycles or more rarely, within 2.0% of N f_REF,
is flagged between its slips; every 47.6 cycles or more often, never), and that the acquisition, not the
detector, keeps the loop off an uninjected state inside the capture range.
