# jitter: the estimate's open-loop decks show no oscillation

**Seen:** the model bench at tt (commit 56527a5 with the model bench's decks fixed, schematic): the jitter
estimate stopped at its first open-loop sweep, "fewer than three edges between 1.8e-08 s and 2.4e-08 s: no
oscillation"; in deck op_b10_c16 RING stayed at 1.8 V through the 24 ns run after RUN rose at 1 ns.
**Cause:** model/jitter_decks.py held the reference low (its source high before the kit inverter), written
before the mux started the ring through the reference: a ring restarted with REF low waits for REF's next
rising edge (circuits/mdll_mux.sp), which a static reference never gives.
**Fix:** the jitter decks hold the reference high (its source low), so RUN starts the ring at once, as the
band bench and the ring-alone bench do; the reference is still static, so the ISF and the noise stay the
free-running ring's.
