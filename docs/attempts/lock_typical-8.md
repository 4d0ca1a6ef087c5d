# lock_typical, attempt 8: the quantizer's data through a kit resistor (the loop's flip moved to the reference side)

Aim: lock_typical (lock within 50 reference cycles at tt, N = 8, 9 and 10) on the merged plant of commit 8455de0
(the plant's generator and bias of docs/attempts/lsb_q_n10-1.md, the two-pole DAC of docs/attempts/loop-delay-2.md,
the window watch).

## What the runs of 8455de0 showed

`signoff sim signoff/mdll.toml loop --corner tt --at nsel=N` at 8455de0 (docs/loop.md, The tt runs of commit
8455de0): lock in 55 and 63 cycles at N = 8 and 9, none at N = 10 (28.52 ps over the last 10 cycles). Read from each
run's loop_trace.txt: the loop settles where the quantizer (mdll_tspc, D = RING, CLK = refi) flips, and there the
injected cycle's error is about -10, -15 and -25 ps at N = 8, 9 and 10, not zero; at N = 10 the code sat on 15 for
the last 16 cycles with the injected cycle at -20 to -28 ps and each free cycle 2.7 ps long.

## The change

In circuits/mdll_core.sp the quantizer's D input takes RING through a kit resistor, res_high_po w=0.35 l=3
(xqr ring ringq; xtspc's D on ringq). A scratch ngspice deck (a 0.34 ns ramp into the resistor and the flop's D
gates, tt, not committed) gave 6.3, 9.8, 13.6 and 19.0 ps of delay at l = 2, 3.5, 5 and 7 um; l = 3 is some 8.5 ps.
Delaying the sample's data by d moves the loop's flip to where the ring's edge is d earlier against the reference,
so the injected cycle's error at the flip rises by de/dx x d (de/dx about 1.6-2 there), some +15 ps, which centres
the three N's flips (-10, -15, -25 ps) about zero better.

## Runs and figures

The three runs of `signoff sim signoff/mdll.toml loop --corner tt --at nsel=N --out build/signoff/loop_tt_nN` on
commit c7bfd02 with the change (branch qoff), started together at 12:00 UTC beside seven to nine other one-thread
simulations, drawn ring extracted, the other blocks their schematics:

| N | lock_cycles (at most 50) | 8455de0 | relock_cycles (at most 12) | min_phase_pct | preset - final code | CPU s |
|---|---|---|---|---|---|---|
| 8 | 62 | 55 | 13 | 41.39 | 1.40 | 967 |
| 9 | 54 | 63 | not printed | not printed | 1.45 | 709 |
| 10 | 59 | not locked (28.52 ps) | not printed | 43.04 | 1.45 | 1004 |

At N = 10 the loop now locks: after the acquisition (the injected cycle from +312 ps through zero at 275 ns) the
bang-bang swing runs between -29 and +7 ps over some 40 cycles and ends within 5 ps, the code on 15-16. The lock
still comes later than 50 cycles at every N, and at N = 8 later than on 8455de0.

## The other corners

The same change (branch qoff, commit 539b758) at ss and ff, `signoff sim signoff/mdll.toml loop --corner C --at
nsel=N --out build/signoff/loop_C_nN`, the four started together at 16:11 UTC on 22 December beside two one-thread
code-step runs, drawn ring extracted, the other blocks their schematics; against main's circuits (commit 3c819f1,
the same circuits as 8455de0 and c7075bf; docs/loop.md):

| run | lock_cycles (at most 50) | main | last-10-cycle error | min_phase_pct | refloss_cycles | holdover_pct | preset - final code | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss, N = 8 | not locked | not locked (15.62 ps) | 24.00 ps | 40.73 | 3.731 | 0.680 | 0.20 | 1152 |
| ss, N = 10 | not locked | 53 | 20.15 ps | 40.71 | 3.700 | 0.275 | 0.15 | 1339 |
| ff, N = 8 | not locked | 42 | 17.12 ps | 34.77 | 3.692 | 0.281 | 1.40 | 1381 |
| ff, N = 10 | 56 | 41 | | 37.85 | 3.679 | 0.656 | 0.85 | 1703 |

Read from the ss, N = 10 run's loop_trace.txt: the quantizer now flips where the injected cycle's error is +15 to
+20 ps (early from 765 ns on with the error at +16.4 to +20.7 ps, the code on 16), against about -25 to +5 ps at tt:
the resistor's delay, some 8.5 ps at tt, is larger at ss, and the flip it moves moves with it, so the loop settles
outside the 15 ps of lock_cycles. A fixed delay in the quantizer's data cannot centre the flip at every corner; what
sets the flip's offset is the injection (the phase map's slope, injection_phase_reset), not the sampler's timing.

## Outcome

Not taken: it locks at tt, N = 8, 9 and 10 (62, 54 and 59 cycles, none within 50), but loses the lock that main has
at ss, N = 10 (53 cycles) and at ff, N = 8 and 10 (42 and 41), and its min_phase at ff, N = 8 is lower (34.77 against
35.60 %). The lock time is the slow bang-bang swing of some 40 cycles after the acquisition, which a moved flip
does not shorten; the injection's phase map is what moves the flip and makes the swing (docs/injection.md), so the
next attempt is the injection's (injection_phase_reset), not a delay.
