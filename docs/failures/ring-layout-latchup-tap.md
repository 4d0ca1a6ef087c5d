# Ring layout: the mux's 15 um PMOS out of an n-tap's reach (LU.3)

Cause: the row's n-taps are one strip under each PMOS section. The mux's four w = 15 um PMOS (the output
stacks) reach 15.85 um above the baseline, 15.3 um from the tap strip: Magic's LU.3 (P-diff within 15 um of an
N-tap) failed at their tops. An uncontacted tap column beside them did not count: Magic measures from tap
contacts (nsc).

Fix: a contacted n-tap column (licons under li) beside every PMOS taller than 12 um, from the tap strip to the
diffusion's top; DRC clean in both decks.

Since commit 8e13920 (not in the repository) the mux's 15 um PMOS are drawn as two 7.5 um fingers, within reach of the tap strip; the
columns stay in layout/ring.py for any PMOS taller than 12 um.
