# bands: the operating points at DAC codes 16 and 31 at ff -40 C on the drawn ring fall to the pseudo-transient

**Seen:** on the drawn ring of commit a647119 (the select latch sized for its wiring), `signoff sim
signoff/mdll.toml bands --corner ff --at temp=-40` was refused by the bench's own check ("an operating point fell
back to ngspice's pseudo-transient: refused"): the mid-scale deck (band 31, DAC code 16) failed both dynamic and
true gmin stepping, and with source stepping off (`.option srcsteps=0`) ngspice went on to its pseudo-transient.
The code-0 and code-31 decks converged by gmin stepping. Found by a what-if run of the next drawing (the mux's
data pfets at l = 0.15, not taken), then the same operating point alone on a647119's extraction: the same fall-back
(VCTRL 0.694147 V against the tap's 0.695519 V).
**First thought cause (wrong, see Cause below):** band 31 with the latch's larger gates at -40 C, where the DAC
already keeps plain Newton from converging (docs/failures/bands-op-dac-cold.md).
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
**Cause (found on the operating point alone, with the run's .spiceinit, ngbehavior=hsa):** the bench's `op` did not
hold the stopped state. The deck's .ic (the ring at its fixed phase, n1 high, n2 low, RING high, and the mux's
latches released) is applied by ngspice only in a transient's operating point (it loads the .ic nodes with a large
conductance in that mode alone); the separate `op` the bench ran first, whose levels it printed and judged, solved
the stopped ring and its latches free, where with RUN = 0 the run latch and the ring also have a second solution
(docs/failures/bands-op-not-unique.md). On the drawn ring of a647119 that free point converged by none of the DC
methods at ff -40 C. The transient's own operating point, which followed it in the same deck, converged by dynamic
gmin stepping every time (the log's second group of notes). Not the DAC, the band or the generator: the levels of
both solutions agree (VCTRL 0.892768 against 0.892769 V at code 31), and holding only the ring's own three nodes
(n1, n2, RING), or only the mux's latch nodes, is enough.
Measured: the band bench's decks of the tree at de206cc (the drawn ring's extraction there; `signoff sim
signoff/mdll.toml bands --corner ff --at temp=-40`, its deck cut after the DAC code's alters, its run folder's
.spiceinit and cells; the other corners with the kit's corner files in the same header), run alone with `op`, and
with `tran 5p 10p` in its place (its first time point read):

| corner | code 0: `op` / transient's point | code 31 | code 16, band 31 |
|---|---|---|---|
| tt -40 | dynamic gmin / dynamic gmin | dynamic gmin / dynamic gmin | true gmin / dynamic gmin |
| tt 125 | dynamic gmin / Newton | dynamic gmin / Newton | dynamic gmin / Newton |
| ss -40 | Newton / Newton | Newton / Newton | Newton / Newton |
| ss 125 | dynamic gmin / Newton | dynamic gmin / Newton | dynamic gmin / Newton |
| ff -40 | source stepping / dynamic gmin | **pseudo-transient** / dynamic gmin | **pseudo-transient** / dynamic gmin |
| ff 125 | dynamic gmin / Newton | dynamic gmin / Newton | dynamic gmin / Newton |

At ff -40 C, code 31, the transient's point with the .ic cut down: none (pseudo-transient), n1, n2 and RING alone
(dynamic gmin), the mux's latch nodes alone (dynamic gmin), n1, n2, RING and the run latch's two nodes (dynamic
gmin).
**Fix (bench, commit 526575b):** no `op`: the operating point is the transient's own, with the stopped state's .ic
held, and the deck prints its levels (VCTRL, VBN, VBP, the DAC's tap, VCN) from the transient's first time point,
which the bench checks against the DAC's tap as before; the notes of that one point say which method converged.
Nothing new is held and no node of the select latch is named by the fix (the .ic is the one the decks already
had). The pseudo-transient stays refused; source stepping stays allowed. The mid-scale deck runs at every corner
again (after the two code decks, two decks at a time). With it, at ff -40 C every operating point of the bench
converged by dynamic gmin stepping (codes 0 and 31, and code 16 in band 31 and in band 15), and the run then failed
the step rule in one band for a reason of its own (docs/failures/bands-pacer-lost.md, fixed in 5d18224). The six
band runs at 5d18224: no operating point fell back to the pseudo-transient, every band row met (docs/bands.md,
"The six band runs at commit 5d18224").
