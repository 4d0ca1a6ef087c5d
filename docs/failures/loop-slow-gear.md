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
**Fix:** in part. The integrator now steps the code back by four of the old steps at the sign change that ends a
run of at least four samples of one sign, the acquisition waits 4 + 4 cycles instead of 8 + 8, and the final step
is 1/64 LSB (docs/attempts/lock_typical-6.md): the model's cold start at tt fell from 29.9 to 9.3 us and the
transistor loop's last-10-cycle error at tt, N = 10 from 49 to 38 ps, still not locked. Open: the transistor
loop's delay is seven to nine samples and one DAC LSB some 75 ps at the quantizer at tt; the DAC step at tt needs
to be finer (a span that follows the ring's gain over the corners).
