# injection: the time-out chain stood high and shut every window at RING's rise

**Seen:** `make injection CORNER=tt` on the branch's drawn variant of injection_phase_reset, attempt 3, before the
fix (commit a659af4: the mux's data inputs buffered, the select latch's set path twice as wide, stages 2 and 3
starved by 32 units; docs/attempts/injection_phase_reset-3.md, d6),
the drawn ring's extraction, tt, N = 10, band 25, DAC code 16: every reference from x = +0.25 T to the sweep's end
is not injected, and the cycle from t0 comes out 202-207 ps long whatever x (inj_x_max_pct = +20.9, against the
target +40).

**Cause** (a scratch deck of the bench's own deck() at x = +250 ps with the latch's nets saved; times from t0):
the window opens at -119 ps (SMX's rise) and the clear's output rb falls at +49 ps, 56 ps after RING's rise, long
before the buffered reference (about +400 ps). R = FB AND (REFX OR TO), and TO stood high: of the time-out chain
(FB through eight inverters n 0.84 / p 1.68 at l = 0.35, each on 5-14 fF of drawn wiring) t4 still followed the
ring, t6 and TO no longer crossed mid-rail, and they sat high. The chain was a plain delay line that was meant to
filter nothing: at about 0.15 ns a stage it delays RING by about one period, and a delayed copy of a running ring's
RING is high at t0 just as RING is (twice as wide, the chain toggled with a delay of 1.09 ns, and rb fell 170 ps
after RING's rise: the same fault). Filtered, it settles at a level its duty cycle and thresholds choose (high
here; low at ss 125 C on the drawing of commit 25d8847, docs/failures/injection-ss-window-late.md).

**Fix** (on the variant, commit 0fe1ed7; the variant is not taken, docs/failures/bands-settling-buffered-mux.md,
so the tree's chain is still the plain one, which on the drawing of commit 25d8847 followed RING at tt and stood
low at ss 125 C, docs/failures/injection-ss-window-late.md: the same fault waits for any change of its wiring or
of the ring's edges): the chain skewed, each inverter slow for FB's rise and fast for its fall (t1 n 0.42 / p 1.68
at l = 0.15 on RING; t2 .. TO n 0.84 / p 1.68 with the device that passes the rise at l = 0.4 and the other at
l = 0.15): a pulse-shrinking delay. A running ring's high phase (500 ps) dies in the first three stages (t6 and TO
stay low at tt), and only RING high some 1.4 ns with no reference edge (about 0.18 ns a stage for the rise, read on
t1, t2 and t4) sets TO. The same deck at x = +250 ps: rb falls at +459 ps, on the buffered reference, and the
reference is injected. The bench after the fix: docs/injection.md, A drawn phase reset, not taken. Not measured:
the time-out's own delay with a lost reference (estimated from the stage delays).
