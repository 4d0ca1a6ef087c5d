# loop: the bang-bang integrator's step shrank too slowly to lock within 50 cycles

**Seen:** loop bench at tt, N = 10 (docs/attempts/lock_typical-5.md): every window injected, the injected cycle's
error in a slow oscillation (about 40 cycles a period, +-100 ps at first, +-49 ps after 72 cycles); with the final
step set to 1/128 or 1/64 LSB the runs were identical.
**Cause:** the quantizer reads the frequency error (the injection resets the phase every reference cycle), so the
loop is an integrator behind the DAC filter's pole and the registers' delay, about five cycles of lag. The gear
halves the step only at a sign change; after each halving the error overshoots by the lag times the step, and the
next sign change comes only once that is undone, so the step fell from 1/4 to about 1/16 LSB in 72 cycles and the
final step was never reached. One DAC LSB moves the quantizer's reading by 72 ps at N = 10, so even the final step
leaves a limit cycle near the lock row's 15 ps.
**Fix:** open: a step schedule that reaches the final step in time (halving on a count as well as on a sign
change, or a smaller first step now that the restart lands the first window in the capture range), and a finer
DAC step at tt.
