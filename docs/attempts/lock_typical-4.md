# lock_typical, attempt 4: the select-latch mux on the lightly starved five-bit ring, with the acquisition boost

Run: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10` at commit b62f8ed (the mux's select latch
clearing on REF and RING, the counter's window ending on the N-th edge after a restart, the EN-gated generator,
the logic with its code search and its acquisition boost of 2 LSB at every loop close; schematic), the first
injected reference a quarter period after t0 (placed by the bench's reference net, about 200 ps before the
buffered reference the mux sees, so the mux saw it about 0.45 T late), DAC preset 2 LSB above lock.
Figure: not locked (lock_cycles not printed); the injected cycle's error over the last 10 cycles before standby
was at most 38 ps and falling (+6 ps at the last). Every window injected. The rest of the run worked: standby
182 uW, min_phase 35.6%, refloss 3.67 periods, holdover 0.15%; relock not reached (the same slow settling).
Learned: the injection is a clean phase reset now (the error follows the reference's lateness), but the loop
settles too slowly: the boost (code + 2 until 8 early samples in a row, then 8 cycles) holds the loop open for 17
cycles, and the integrator's 1/4-LSB start step with the DAC filter's 4-cycle lag then overshoots to 2.6 LSB
below lock (the injected error at -124 ps) before the gear shrinks the step. One LSB moves the period by about
8 ps at tt, (N - 1) = 72 ps at the quantizer, so the final 1/32-LSB step's limit cycle alone is near 15 ps.
Next: no boost where the first window captures (the restart through the reference puts it inside the capture
range), a smaller final step, and the reference placed by the buffered edge.
