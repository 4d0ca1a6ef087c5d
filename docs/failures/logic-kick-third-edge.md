# logic: the kick a cycle late once it entered ahead of the DAC's output register

**Seen:** with the delta-sigma acting on the integrator's next value and the DAC pins from one output register, the
kick first entered the modulator's sum as an offset ahead of that register. tests/rtl/tb_ctrl.sv then read the
kicked cycle at the third REF edge with kick high, and `make unit` failed
tests/test_agree.py::test_kick_on_the_rtl_kicks_one_cycle_and_the_ring_answers: model/loop.py's kick_response reads
the code step at the second edge and found 0 there (3 to 5 expected).
**Cause:** the kick's select comes from its two-flop synchroniser, high from the second edge; a register that is to
show the kicked code from that edge must know it an edge earlier, which only the synchroniser's first flop does.
**Fix:** the kick is again a sum after the output register (its code plus KICK.amount, saturating at 31), with the
whole period and selected only in the kicked cycle: the second edge as before, the model and the agreement bench
unchanged, and in operation (no kick) the pins are the register's bits.
