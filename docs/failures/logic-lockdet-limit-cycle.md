# logic: after a reference loss the lock detector never declares lock

**Seen:** logic bench at commit 89cd67b, reference_return_high_n10: after REF returns every gated window is
injected (the injected cycle's error swings between -24 and +27 ps), but no lock flag comes within 400 cycles.
**Cause:** the loop settles into a bang-bang limit cycle 48 cycles long (runs of about 12 decisions of each
sign: the loop delay of three edges, the DAC filter's 39 ns and the 1/32-LSB step), exactly three of the
detector's 16-cycle blocks. The detector's blocks (read from its counters) then repeat with imbalances 0, 6,
6: one balanced block is always followed by one over the threshold of 4, so two in a row never happen. In this noiseless model
the cycle repeats exactly; the cold start at N = 10, in another alignment, was declared.
**Fix (not made; for the logic):** a detector window several limit cycles long (e.g. 64 decisions), or a rule on
the sum over two blocks, rather than two short blocks in a row.
**Fix (made, commit 8ded77f):** declare on two blocks with imbalance <= 8 each, the integrator's code range
over them within 16 final steps and the DIV count exact (rtl/mdll_lockdet.sv). Logic bench at 8ded77f:
reference_return_high_n10 flags lock 99.5 cycles after REF's return, _low_n10 106.0 (the bench's limit
100: docs/failures/logic-wake-flag-bound.md).
