# loop: a reference edge before the SEL window stalls the ring

**Seen:** with the first injected reference edge placed a quarter period before the ring's edge t0 (the
ring late), at tt and N = 9, the reference rose about 60 ps before the gated window opened; the ring
then stopped for 5.8 ns, until the reference fell, and came back half a reference period off: no later
window held a reference edge, and the loop never locked.
**Cause:** the window opens only about 190 ps before t0 at the mux (the INJ gate delays it). With the
reference already high at the opening, the mux output falls at once and swallows the ring's own pending
edge; SEL then waits for a ring edge that never comes, while the mux holds the reference's level.
**Fix:** the loop bench starts the ring a quarter period early (the reference after t0, where the window
reaches about 350 ps), with the DAC preset above lock so the error shrinks from there. Open in the
design: a window that opens earlier (INJ taken into the counter instead of a gate after it) and a SEL
that closes without a ring edge.
