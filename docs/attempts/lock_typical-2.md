# lock_typical, attempt 2: retuned ring, the reference a quarter period before t0

Run: `signoff run signoff/mdll.toml` (whole), tt, N = 8, 9, 10, retuned ring (2.5-4.3 ps per LSB), INJ on the
reference's falling edge, DAC preset 2 LSB above lock, the first injected reference edge T/4 before the
free-running ring edge t0.
Figure: not locked at N = 8 and 9 (72 cycles, the run's length); the N = 10 run was stopped before its end, to free the machine for attempt 3.
Learned: the gated window opens only about 190 ps before t0 at the mux; a reference edge before the
opening swallowed the ring's pending edge, SEL waited for a ring edge that did not come, and the ring
stalled for 5.8 ns; it came back half a reference period off and no later window held a reference edge
(docs/failures/loop-early-reference-stall.md).
