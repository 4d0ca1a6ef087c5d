# count: the first window after a restart came one ring edge early

**Seen:** injection bench, tt, N = 10, band 28 (the five-bit ring, commit after the EN-gated generator): the ring
restarted on REF's rise at 5.21 ns and settled within a few periods, but the counter's first state-10000 window
ended on the ring's 9th rising edge (14.27 ns), not the 10th (15.27 ns, next to REF's rise at 15.21 ns): the first
injection would have met the reference 0.95 T late. q1 fell after the 3rd edge, one count ahead of the reset state
11000.
**Cause:** the counter's reset is released while the stopped ring holds RING (the clock) high. A TSPC flop's
stage 3 drives while the clock is high, from stage 2's node y, which the reset did not touch: in q3's flop y sat
high (its operating point; in silicon, whatever the last evaluation left), so q3 took its D at the release and the
count started at 11100.
**Fix:** the reset also sets y: pulled low in the reset flops (q3..q5), high in the set flops (q1, q2), so a
release with the clock high keeps the reset state.
