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

## Outcome

Not taken in this landing: it was run at tt only, and every loop row at ss and ff (min_phase near its 40 % at
several runs, lock_corners, relock) and the injection bench's flip would change with it, none of which was run. The
lock time is the slow bang-bang swing of some 40 cycles after the acquisition, which a moved flip does not shorten;
next: the swing's size and period from the loop's gain and delay on the merged plant (the code-step bench's 3.95-4.08
cycles at tt, docs/codestep.md) with this flip, in the model first.
