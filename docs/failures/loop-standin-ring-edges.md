# loop: the behavioural ring's slow edges moved the SEL window

**Seen:** with the transistor counter and quantizer around the behavioural ring stand-in, the SEL window
opened only about 140 ps before the ring's aligned edge instead of about 300 ps, and reference edges
that came earlier stalled the ring for a reference half period; the loop did not lock.
**Cause:** the stand-in's stages charge exponentially (RC), so its edges are far slower than a
transistor stage's, and every gate of the counter that it clocks switches late.
**Fix:** none needed in the product: the stand-in ring is only a tool for the loop's logic, and the
behavioural deck takes the transistor ring (REAL="ring ...") wherever the window's timing matters.
