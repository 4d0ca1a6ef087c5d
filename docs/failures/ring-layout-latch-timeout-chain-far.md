# The drawn select latch: the time-out chain moved to the latch's far end stood still

What failed: a step on the way to the sized select latch (layout/ring.py, circuits/mdll_mux.sp; working tree
after commit d0d6bd7, not committed). The latch's gates were drawn in a new order with the time-out chain
(xt2..xt8) moved from its place next to the core to the latch's far end, so that the select drivers, the latch's
NANDs and the escape's gates came 15 um closer to the mux's stacks. Measured with a scratch copy of the injection
bench's deck (build/signoff/h8_quick/quick.py, not a bench: tt, N = 10, band 27, DAC code 18, the run's own
extraction; its free run, then six reference phases): the ring ran at 1086.9 MHz and the window opened early
enough (SMX high 116 ps before t0, references from -0.05 T on injected), but the time-out's output TO stood at
1.75-1.85 V over the free-running ring, as on the first drawing (docs/failures/loop-presets-drawn-ring-start.md).

Cause: t1 (from the chain's first inverter, drawn in the core on RING) and to (back to the close gate xr in the
core) each ran the whole latch's length, in both rows: 40.4 and 34.1 fF of wiring (11.9 and 13.6 fF with the
chain next to the core). t1 then swung only 0.17-1.20 V, and a stage of l = 0.35 (n 0.84 / p 1.68, about
0.15 ns into its next stage) did not follow it. With TO stuck high the close is RING's rise alone and does
not wait for a late reference (circuits/mdll_mux.sp, clear).

Fix: the time-out chain back next to the core, outward from its first inverter (t1 and to short); the select
drivers, the NANDs and the rest follow it. On that drawing TO follows the ring again (-0.10..1.61 V) and the
window still opens some 0.1 ns before t0 (docs/injection.md, The drawn ring).
