# logic: after a restart the loop holds the ring edge before the window on the reference

**Seen:** logic bench with the code search alone (before the acquisition, on the way to commit 7b1660e):
cold_start_typ_n10 and _fast_n10, wake_n10 and both reference returns raise the lock flag with only 5 to 8
of about 190 windows after it injected (48 timed out); the ring's frequency is right (start code 14, rho
0.996).
**Cause:** after a restart the window's edge lies 1.3 to 1.5 ns after its reference edge (the ring's start,
docs/failures/logic-restart-first-window.md), about one ring period plus 0.3 to 0.5 ns: no window captures.
The quantizer samples whichever ring edge is nearest REF, here the one a period before the window's edge,
and the closed loop, now starting at the right frequency, locks that edge onto REF: a stable, balanced state
with the window a period late and no injection. With mid-scale start codes the ring was a few percent fast,
so its phase walked through this state into a capture.
**Fix:** an acquisition at every close (rtl/mdll_ctrl.sv): INJ on, the integrator held, the DAC on the base
code plus BOOST = 2 LSB (1.7 to 3% fast, inside the capture range's fast side) until a run of 8 early
samples shows the capture (captured and fast the quantizer reads early at every sample; walking it reads
RING's level, high about half a period), then 8 cycles on the base code, then the integrator.
