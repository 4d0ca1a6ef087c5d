# logic: a warm close takes the still-slow ring's early samples for a capture

**Seen:** logic bench (`signoff sim signoff/mdll.toml logic`) at commit 106261b, reference_return_low_n10: the lock
flag 83.0 cycles after REF returns (bound 111), but only 176 of the 200 windows after it took a reference edge
(8 timed out); the 21 other cases passed.
**Cause:** the acquisition's capture run counted early samples from the one taken the cycle after the boost
(held code + 2 LSB) reached the DAC pins. The boost reaches the ring only through the DAC's RC filter (51.2 ns
at tt, some five reference cycles). After the reference loss the window lay inside REF's high phase (not
injected) and the ring, still on the held code's frequency, kept its phase against REF: four early samples in a
row (cycles 1109 to 1112), which the acquisition took for a capture. The boost was dropped, the loop closed on
the ring edge one period before the window's (docs/failures/logic-wrong-edge.md), 0.8% slow and not injected,
and the lock detector, whose count did not slip within its 48-cycle span, flagged lock 16 cycles before the
first slip.
**Fix:** rtl/mdll_ctrl.sv: on a warm close (a wake, the reference's return) the capture run counts only from the
sample taken ACQ_LAG = 6 reference cycles after the boost reached the DAC pins, ceil(51.2 ns / 10 ns) from the
filter's measured time constant (benches/dacfilter.py: 51.2, 47.2 and 25.6 ns at tt, ss and ff): the ring has
69 to 90% of its boost by then. The 5 samples before it count toward the 96-sample cap only. The logic bench then
passed 22 of 22 (reference_return_low_n10: lock 81.0 cycles after the return, 201 of 201 windows injected), with
no check or bound changed; the cold starts lock at the same cycles as before, the wakes 92.8 cycles after the
release at N = 8, 9 and 10 (89.8 before at N = 9).
