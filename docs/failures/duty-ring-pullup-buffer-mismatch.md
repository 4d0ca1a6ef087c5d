# duty: the output duty misses 48-52 % (ring pull-up, buffer mismatch)

*Commits named here that main's history does not hold (1ca6b61) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

**Seen** (the duty bench, schematic, commit 1ca6b61, 20 mismatch samples per corner):

| corner | CKOUT duty, mean ± 3 sigma | with no mismatch |
|---|---|---|
| tt | 41.0-51.7 % | 46.0 % |
| ss | 38.5-53.2 % | 45.3 % |
| ff | 43.1-50.5 % | 46.7 % |

The limit is 48-52 %, so the row fails at every corner (Duty bench, Figures).

**Seen again on the drawn ring** (the same bench on the drawn ring's merged extraction, commit c4155f1, 20 samples at
tt, `--out build/signoff/h6_duty_tt`): 39.96-48.90 % (mean 44.43 %, sigma 1.49 %), RING's own duty 43.01 % (sigma
0.64 %), the buffer's shift +1.42 % (sigma 1.28 %): both causes below stand (docs/duty.md, On the drawn ring).

**Cause 1: the ring's pull-ups are slow.** Every stage of the ring pulls up more slowly than it pulls down. The
mux's feedback stack does so most of all: it pulls down through low-threshold nfets and up through standard pfets,
and at tt its fall is 130 ps against a 256 ps rise. In a three-stage ring, RING's high time holds the mux's and
stage 3's falls and stage 2's rise, so RING's high time comes out 107 ps short of its low time (44.8 % at tt, 45.5 %
at ss, 45.0 % at ff).

**Cause 2: the buffer's first stage mismatches.** The first inverter of mdll_buf is near-minimum (0.42 / 0.84 um,
l = 0.15), and it reads RING's 110-165 ps edges. Its threshold's mismatch moves the two CKOUT edges in opposite
directions, giving a sigma of 1.5 % (tt) and 2.0 % (ss) in the buffer's share. The ring's own sigma is 0.7-0.9 %.

**Fix (proposed, not made: circuits/ is shared with other work).** Cause 1 sets the nominal offset. Cause 2 sets
most of the spread. Even with no offset, the ring's sigma alone (0.7-0.9 %) exceeds the 0.67 % that a ±2 % window
on three sigma allows. Balancing the stages and enlarging the buffer's first stage therefore moves the figure
toward 50 % and narrows it, but does not by itself meet the row. The row then needs a duty-cycle corrector:
- **Balance the mux's feedback stack.** Make its pull-up as strong as its pull-down: wider pfets, or pfet_01v8_lvt
  for xmpsb/xmpb. Then widen the stage inverters' pfets (p/n = 2 now) until each stage's fall and rise delays
  match. The mux's reference stack, and the band bench's range at ss, must be checked with it.
- **Enlarge the buffer's first stage.** For example 4x the area at l = 0.3, which cuts its threshold's sigma about
  threefold, at some 5 fF more on RING.
- **Add a duty-cycle corrector in mdll_buf.** CKOUT's mean, through a res_high_po/MIM low-pass filter, would be
  compared with VDD/2 by a differential pair. Its output would trim the first stage's switching threshold through a
  pair of current-steering devices. This corrects the ring's offset and both blocks' mismatch, down to the pair's
  own offset (5 mV is about 0.3 % of 1.8 V).
