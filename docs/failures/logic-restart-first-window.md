# logic: after a restart the first window comes 1.35 ns after the reference edge

**Seen:** logic bench at commit 89cd67b, wake_n10: EN, RUN and INJ come 2.75, 28.25 and 29.25 cycles after the
release, but the first gated window's edge t0 falls 1.35 ns after the reference edge and is not injected; the
loop then pulls the phase in for 1.5 us, and the lock flag comes 174.8 cycles after the release (the bound from
the logic is 116; the specification's wake is 1 us).
**Cause:** the restart through the reference puts the ring's start on REF's rising edge and the counter's first
window on the ring's N-th rising edge, meant to land on the next reference edge. The ring's first edge comes
first_edge = 0.52 ns (plus a period) after that REF edge, and its periods start 15% long, decaying in 7.1 ns
(deck `start`, schematic at tt): together about 1.3 ns of lateness by the N-th edge. REF is then already high
when the window opens, 0.17 T before t0, and the reference is not injected.
**Fix (not made; for the logic and the counter):** take the start's lateness out of the first window: e.g. raise
RUN earlier than REF's falling edge by the measured start delay, or let the first window after a restart end
on the ring's (N-1)-th edge when the lateness is near one ring period, or widen the capture range's early side.
**What was made (commit 7b1660e):** the logic cannot move the start (RUN and the counter's release act on
REF edges, and a restart always starts on REF's rising edge), so it waits for the capture instead: at every
close the DAC runs BOOST = 2 LSB over the base code, the ring some 2% fast, and the window walks 0.17 to
0.3 ns a cycle earlier until it captures; a run of 8 early samples ends the boost
(docs/failures/logic-wrong-edge.md). Logic bench at 8ded77f: every window injected after each wake's flag.
This costs some 16 cycles or more after LOOP_DELAY, so it cannot meet the specification's relock (12 cycles
from INJ's re-enable, transistors): that still needs the first window on its reference edge (the counter or
the mux).
