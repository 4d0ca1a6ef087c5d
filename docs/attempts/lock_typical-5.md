# lock_typical, attempt 5: no acquisition boost, a finer final step, the reference placed by the buffered edge

Run: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10` twice, on copies of commit 711137e whose logic
reset ACODE.boost to 0 and GAIN.gain_final to 1 (final step 1/128 LSB) in one copy and 2 (1/64 LSB) in the
other (the product's defaults stay boost 2, gain_final 3); the first injected reference a quarter period after
t0 at the mux (the buffered refi), DAC preset 1.4 LSB above lock; schematic, 29 minutes each.
Figure: not locked in either (the two runs printed the same figures to the last digit: lock_final_error_ps =
48.8, final code 13.7 against the lock code 14.6). Every window injected. The injected cycle's error swung in a
slow oscillation, about 40 reference cycles a period: +145 ps at the start (the preset), through 0 at cycle 18,
down to -115 ps at cycle 25, back through 0 at cycle 40, up to +48 ps at cycle 47, down to -49 ps at cycle 72.
Learned: the loop is a first-order frequency loop (the injection resets the phase, so the quantizer reads the
frequency error) behind about five cycles of lag (the DAC filter's 4-cycle pole, the sampler, the integrator's and
the modulator's registers). The integrator's step halves only at a sign change, and each sign change waits for
the overshoot of the step before it, so the step fell from 1/4 to about 1/16 LSB in the 72 cycles and the final
step never acted (hence the two runs' equal figures). At 8 ps a DAC LSB (72 ps at the quantizer at N = 10) the
limit cycle of a 1/64-LSB step with that lag is already near 15 ps. Out of reach with this loop as it stands; the
parts it needs: a finer DAC step at tt (its gain is set for ff -40 C and grows 2.5x to tt, docs/bands.md), a
step schedule that reaches the final step within the lock row's 50 cycles, and the quantizer's flip trimmed to
the injection's zero (-6.8 ps now, docs/injection.md).
