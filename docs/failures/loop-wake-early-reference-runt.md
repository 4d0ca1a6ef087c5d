# loop: a runt on CKOUT after a wake at ss, N = 8 (the injection's early side)

**Seen:** in the clean-clone CI run of commit 2016c78 (`CI=true bash .ci/run`; the loop bench at ss, N = 8, drawn
ring extracted), min_phase_pct = 6.19 (at least 40; 21.69 in the run of f0494cc): a CKOUT high phase of 77.4 ps at
1206.09 ns. Read from the run folder's loop.txt: standby from 800.58 ns, RUN back at 1160.48 ns, INJ at
1170.36 ns; at the fourth window after it the ring rose at 1205.709 ns and fell again at 1206.019 ns (310 ps high
against 625 ps), a reference edge (source at 1205.23 ns) having arrived early in the window.
**Cause:** the injection's early side (docs/injection.md): a reference before about -0.095 T of the ring's own edge
pulls n1 down while the RING rise that the feedback started is still in flight, so RING's high phase is cut. The
loop after the wake sat on that side; with the delta-sigma's register out of the path (commit 4a65497) the code
moves one edge sooner, and its path after the wake differs from f0494cc's. Not traced further.
**Fix:** open: the injection's phase reset, capture from -0.15 T with no runt (docs/attempts/injection_phase_reset-1.md
and -2.md: what-ifs on the extraction reach -0.143 to -0.158 T at tt; none is drawn yet). min_phase stays on
signoff/pending.
