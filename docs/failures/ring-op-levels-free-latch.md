# ring: the ring-alone bench's levels solve falls back to the pseudo-transient at ff -40 C

**Seen:** `signoff sim signoff/ring.toml ring --corner ff` (benches/ring_alone.sp, row ring_high, the drawn ring's
extraction at de206cc): at -40 C the deck's first analysis, the `op` that solves the bias and DAC copies for the
levels VBN, VBP and VCTRL, failed dynamic and true gmin stepping (source stepping is off in this deck) and
ngspice went on to its pseudo-transient ("Transient op started"); at ff 125 C it took true gmin stepping. The
figure was printed (1878.91 MHz) and the row met, the fall-back only in the log. tt and ss converged by gmin
stepping or Newton.
**Cause:** the same as the band bench's (docs/failures/bands-op-mid-ff.md): the deck's .ic of the stopped state
(the ring at its fixed phase, the mux's latches released) is held by ngspice only in a transient's operating
point, so the `op` solved the stopped ring and its latches free, beside the level copies.
**Fix (bench):** the levels come from the operating point of a 10 ps transient (the .ic held), read at its first
time point; the main transient then solves its own operating point with the sources set, as before. Runs after
the fix (`signoff sim signoff/ring.toml ring --corner C`, tt, ss, ff, both temperatures, the same extraction):
no pseudo-transient at any corner (dynamic gmin stepping at -40 C, plain Newton at 125 C, both solves), the same
levels to the digit (ff -40 C: VBN 0.788027, VBP 0.568835, VCTRL 0.90144 V, as the pseudo-transient's) and the
same f_high_mhz: 1430.15 / 1396.61 (tt -40 / 125 C), 1063.71 / 1099.11 (ss), 1878.91 / 1745.75 MHz (ff); ring_high
met (at least 1000), least 1063.71 MHz at ss -40 C.
benches/ring.sp (signoff/mdll.toml's ring design bench, no row) has no `op` and no .ic: each of its transients
solves its own operating point with RUN low. Run at ff -40 C (`signoff sim signoff/mdll.toml ring --corner ff --at
temp=-40`, commit 322c744, the same extraction, 849 s): all 52 of them by true gmin stepping, none by the
pseudo-transient; left unchanged.
