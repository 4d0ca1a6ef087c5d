# bands at ss: the ring with the buffered mux does not settle within the band bench's read

**Seen:** `make bands CORNER=ss` (`signoff sim signoff/mdll.toml bands --corner ss -j 2`) on the branch's drawn
variant of injection_phase_reset, attempt 3 (docs/attempts/injection_phase_reset-3.md, d7: both mux data inputs
buffered, stages 2 and 3 w 7.5 / 15 with 32 starve units a side, the mux's feedback pull-up on 32, the DAC's
gain GEN_K 10/3), ss: at -40 C "the ring's frequency is still drifting (-1.216 %): not settled" (band 29, code 0:
the second 4 ns window against the first, the bench's bound 0.5 %), at 125 C the code-0 deck's measure
pacer_t2 finds no interval; with GEN_K 2.4 the settling fails at both, -0.523 % (band 28, code 0) at -40 C and
-1.127 % (band 8, code 0) at 125 C. The ring of commit 15291e2 (this tree's) passes the band bench at all
six runs (the clean-clone CI run of 2016c78; at ss 125 C, code 0, its two windows differ by -0.2 .. -0.37 %,
docs/bands.md).

**Cause:** not traced. What changed on the generator's side of the ring: the starve lines VCN and VCP carry
144 starve units a side (80 in the mux, 32 in each stage) against 96, behind the same two-unit diodes; the V-to-I
diodes are w = 0.84 or 0.6 against 2 (GEN_K 2.4 or 10/3), a lower gm on the same copies' gates; the VCQ pair has
29 or 40 units against 12. Each slows a node that a band change kicks (docs/bands.md, the settling is a time: about
3 ns at -40 C and 10 ns at 125 C on the drawing of 15291e2), and the larger gain also puts more of the band's
current on the DAC's side at code 0. At 125 C, code 0, band 0 is the slowest point of the range, and its deck
stops at the pacer's measure (not read further).

**Fix:** none on the ring as it stands: the variant is not taken (the tree keeps the ring of commit 15291e2). A
variant that needs the extra starve units or DAC gain for its speed range has to be settled by the generator's
time constants first (the plant's work on the generator's lag, signoff/pending lock_typical), then measured by the
band bench at all six runs.
