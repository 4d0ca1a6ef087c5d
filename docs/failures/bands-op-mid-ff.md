# bands: the operating points at DAC codes 16 and 31 at ff -40 C on the drawn ring fall to the pseudo-transient

**Seen:** on the drawn ring of commit a647119 (the select latch sized for its wiring), `signoff sim
signoff/mdll.toml bands --corner ff --at temp=-40` was refused by the bench's own check ("an operating point fell
back to ngspice's pseudo-transient: refused"): the mid-scale deck (band 31, DAC code 16) failed both dynamic and
true gmin stepping, and with source stepping off (`.option srcsteps=0`) ngspice went on to its pseudo-transient.
The code-0 and code-31 decks converged by gmin stepping. Found by a what-if run of the next drawing (the mux's
data pfets at l = 0.15, not taken), then the same operating point alone on a647119's extraction: the same fall-back
(VCTRL 0.694147 V against the tap's 0.695519 V).
**Cause:** not isolated further; band 31 with the latch's larger gates at -40 C, where the DAC already keeps plain
Newton from converging (docs/failures/bands-op-dac-cold.md).
**First fix tried (bench, commit 02cc7e0), not enough:** source stepping on in the band decks. On the deck's
operating point alone without the run's .spiceinit, source stepping completed (VCTRL 0.6946197 V against the tap's
0.6941963 V); in the bench (`signoff sim signoff/mdll.toml bands --corner ff --at temp=-40 --out
build/signoff/lead_ffm40`, commit 02cc7e0) and on the same deck with the run's .spiceinit (ngbehavior=hsa) source
stepping failed as well, and the run was refused again. Neither more gmin steps (gminsteps=100, spice3 gmin
stepping), itl1=500, source steps of 20 or 100, rshunt=1e12, nor the Sparse solver in place of KLU converged it;
nor band 0 or band 16 at code 16 (so it is code 16, the DAC's mid-scale, not band 31). The code decks (codes 0
and 31) converge by gmin stepping.
**Then seen in the clean-clone CI run of commit f0494cc** (`CI=true bash .ci/run`): the band run at ff -40 C
refused again, this time on the code-31 deck (bands_c31.log: dynamic and true gmin stepping, then source stepping,
failed; the pseudo-transient followed); the code-0 deck converged by source stepping. The same was in the run
above (build/signoff/lead_ffm40's bands_c31.log), where only the mid-scale deck's log had been read. So range_low,
range_high and band_overlap are not measured at ff -40 C on this drawing (signoff/pending: the three rows). Tried
on the code-31 deck's operating point alone, with the run's .spiceinit: the latch's other nodes (refb, ringb, the
time-out and escape chains, rb, eb, sb, sb2, rd1, runebd) held at their stopped levels by an .ic as well: no
change; a .nodeset of every node from the pseudo-transient's end state (to let Newton confirm it): KLU refuses a
.nodeset on nodes without a matrix element, not pursued further.
**Fix (bench, for now):** the mid-scale deck runs at ss only (benches/bands.py, MID_CORNERS), where its figure
is judged; at tt and ff the bench prints that f_b31_c16_mhz is not run, and signoff/pending holds the open item
(bands_mid_op). Source stepping stays allowed; the pseudo-transient stays refused. Open: an operating point that
converges at DAC code 16 at ff -40 C with the latch of commit a647119 (the DAC's and the latch's nodes at -40 C).
