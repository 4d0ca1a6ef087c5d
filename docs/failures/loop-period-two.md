# loop: a period-2 cycle of late and early injections instead of lock

**Seen:** the loop bench of the clean-clone CI run at tt, N = 10 (commit a9b1b34, schematic): after the start
the SEL windows alternate between two states, for 40 reference cycles to the end of the run:
- A: the reference rises about 293 ps after the ring's edge t0, inside the window (which closes about
  346 ps after t0); the injected cycle comes out 510 to 530 ps long;
- B: the reference rises about 10 ps before t0; the injected cycle is about 39 ps short.
The quantizer reads "early" in A and about even in B, so the integrator's mean stays put (DAC code
about 12.35, preset 12, open-loop lock code 10.3) with the ring about 2.4% fast: no lock (lock_cycles is
the run's length, 72).
**Cause (from the waveforms):** the injection is not linear in the reference's lateness. A late reference
holds the mux's input low after the ring's edge has reached it, and the late edge then comes out about
220 ps later than its own lateness (the stage's starve nodes drift while it waits); an early reference
passes at once. The resulting two-cycle orbit averages the one-bit detector's output to zero while the
frequency is wrong.
**Fix:** open. Next steps: an injection whose delay does not depend on the reference's timing inside the
window (the mux's starve nodes held while it waits, or the reference injected at stage 2 through its
own matched path), a window centred on t0 at the mux (INJ into the counter), and a check of the
quantizer's decision against the mux's zero-error point on a step bench before the loop is closed again.
