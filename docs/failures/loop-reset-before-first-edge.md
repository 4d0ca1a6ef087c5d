# loop: the logic's reset was never seen

**Seen:** with the reset released at 3 ns, before the reference's first rising edge at 5 ns, the
co-simulated logic started with its registers in their power-up values, not in reset.
**Cause:** Verilator sees no falling edge of an input that is low from t = 0, so an asynchronous
reset acts only on the REF edges that it sees while low.
**Fix:** the loop bench releases the reset at 12 ns, after REF's first rising edge (benches/loop.py,
T_RESET).
