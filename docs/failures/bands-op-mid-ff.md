# bands: the mid-scale deck's operating point at ff -40 C on the drawn ring falls to the pseudo-transient

**Seen:** on the drawn ring of commit a647119 (the select latch sized for its wiring), `signoff sim
signoff/mdll.toml bands --corner ff --at temp=-40` was refused by the bench's own check ("an operating point fell
back to ngspice's pseudo-transient: refused"): the mid-scale deck (band 31, DAC code 16) failed both dynamic and
true gmin stepping, and with source stepping off (`.option srcsteps=0`) ngspice went on to its pseudo-transient.
The code-0 and code-31 decks converged by gmin stepping. Found by a what-if run of the next drawing (the mux's
data pfets at l = 0.15, not taken), then the same operating point alone on a647119's extraction: the same fall-back
(VCTRL 0.694147 V against the tap's 0.695519 V).
**Cause:** not isolated further; band 31 with the latch's larger gates at -40 C, where the DAC already keeps plain
Newton from converging (docs/failures/bands-op-dac-cold.md).
**Fix (bench):** source stepping on in the band decks (benches/bands.py): ngspice's sequence is plain Newton, gmin
stepping, source stepping, then the pseudo-transient, and the bench still refuses the last. On the deck's
operating point alone (ngspice 45, one thread, the deck's control cut to `op`), source stepping completed with
VCTRL 0.6946197 V against the tap's 0.6941963 V, the pseudo-transient's own 0.6946178 V. check_operating_points
counts the three methods, and fails on a missing operating point (tests/test_bands_steps.py). The whole band bench
at ff -40 C was not rerun with the fix before the clean-clone CI, which runs it at every corner.
