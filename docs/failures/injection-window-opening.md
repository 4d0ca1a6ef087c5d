# injection: a window that opened late let an early reference make a runt that stopped the ring

**Seen:** injection bench, first select-latch mux (tt, N = 10, band 15, code 16): references 0.2 to 0.42 T
before t0 gave D of about 7.25 ns: the ring stopped until the reference fell.
**Cause:** the latch opened 335 ps after RING's fall (six gates), just after n1's own rise; the reference then
pulled n1 down after a 136 ps pulse that stage 2 swallowed. RING never rose, and the latch, holding for RING's
rise, held n1 low for the reference's whole high phase.
**Fix:** an escape in the latch: n1 low while RING is low for longer than about 0.25 ns (never in a running
ring: it lasts one stage delay) shuts the window and the feedback restarts the ring. In the next run the same
references cost one stretched cycle (D about 1.4 ns) and no stall. The early side of the capture range is set
by the ring's shortest passable pulse; the opening path was shortened (RING's fall gates the set directly).
