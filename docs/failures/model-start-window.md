# model bench: the ring-start read ran past the start run's end

**Seen:** `signoff sim signoff/mdll.toml model_params --corner tt` (the model bench's block simulations) exited 1:
"the edges do not span 1.368e-08 s to 2.368e-08 s".
**Cause:** in deck `start` RUN rises at 1.1 ns while REF is low; since the mux starts through the reference
(circuits/mdll_mux.sp) the ring waits for REF's rise at 2.05 ns and makes its first rising edge at 3.68 ns,
about 1 ns later than with the old mux. The two 10 ns windows after that edge, from which the start-up drift is
fitted, then ended past the run's 24 ns.
**Fix:** the start run is 27 ns long, and read_start refers first_edge and the drift to the reference edge that
starts the ring (RUN's own edge when REF is high at RUN), which is how the plant starts the ring.
