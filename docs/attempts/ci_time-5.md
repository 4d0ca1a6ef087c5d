# ci_time, attempt 5: the DAC's two switch levels in serpentine order (taken)

The bound: a clean-clone `.ci/run` green within 3600 s on 8 cores, every run inside 60 % of its budget (docs/ci.md).

## Why the DAC, again

Attempt 4 (docs/attempts/ci_time-4.md) found the DAC's one-gate-a-tap decoder to be 451 of the core's some 780
transistors, and a two-level decoder of 299 transistors that cut the DAC's own deck by 35 % of its CPU but gave four
different step responses (VCTRL's 63 % over 9.0-25.0 ns) and a 10.7 mV TOUT overshoot at the carry up. Read again
with the plain order's wiring: at a group boundary (3/4, 7/8, .., the 15/16 carry) the column code changes from 3 to 0
or back, so the new group's node, parked on its column-3 or column-0 tap, sits three LSB from the new tap when its row
gate closes: TOUT jumps the wrong or the right way by a share of three LSB before it settles, which is the carry's
overshoot and the spread of the steps.

## The change (scripts/gen_dac.py, circuits/mdll_dac.sp)

- Serpentine columns: in odd groups the column runs the other way (tap 4b + a on column a in even groups, 3 - a in odd
  ones; the column code is D1 D0 xor D2 D2, four pass gates a bit). At every group boundary the column stays and only
  the row changes, and the new group's node is already on the new tap; inside a group only the column changes. Each
  code step switches one level.
- Column lines from two fast inverters (P_c, then PN_c); row lines from slow inverters (w=0.42/0.84, l=0.6, some
  0.4 ns edges), so that an intermediate row code of the carry (the kit buffers' 14-20 ps skew) barely starts a row
  line: in a carry-up trace (a scratch copy of the dacstep deck) the other rows' lines rose by 30 mV at most.
- Column gates nfet w=1 / pfet w=2, row gates w=3/6. With w=3/6 column gates the dither's ripple rose to 0.236-0.240
  LSB at tt (0.180 before), from the group nodes that load the string every fourth tap
  (docs/failures/dac-two-level-string-load.md).
- No deglitch cells (12 of 8 transistors each before) and no per-tap NAND2 and inverter (32 of 6): 259 transistors.

## What was run (the working tree after commit 8d86dab; the drawn ring extracted, the other blocks schematics)

- `signoff sim signoff/mdll.toml C --corner X` for C = dac, dacfilter, dacstep at tt, ss and ff, against the same
  benches on commit 8d86dab the same day: every VCTRL figure at or better than the one-gate-a-tap decoder's except
  the DAC-filter bench's 16 -> 30 step (tau_1090 25.45 / 33.21 / 21.07 ns against 23.37 / 30.74 / 18.11 at tt / ss /
  ff, the small column gates near the top taps) and TOUT's excursion at the carry before the filter (up to 14.6 mV
  against 5.3); the ripple 0.177 / 0.120 / 0.252 LSB (0.180 / 0.124 / 0.258); the steps' 63 % times within 0.7 ns
  of each other at tt; the DAC's levels within 2.3 mV at codes 0-16 and 4.2 mV at code 30 (ff) on the ring's V-to-I
  input. Figures: circuits/mdll_dac.sp's header and docs/codestep.md, The serpentine two-level DAC. The dacstep
  bench's CPU 106-113 s against 177-190 s.
- `signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10`: the whole loop's delay 3.94-4.01 reference cycles
  (3.95-4.08 before), 1274 CPU s (1681 for commit 8455de0).
- `signoff sim signoff/mdll.toml bands --corner ff --at temp=-40 -j 1` (the run with the least band_overlap margin):
  f_low 718.24 MHz, f_high 1927.3 MHz, band_overlap 5.577 % (5.716 before; at least 5), span_margin 0.770 %
  (0.913), lsb_q_n10 29.93 ps (30.12), 536 CPU s (1024 for commit 8455de0, 1492 in the clean-clone CI run of
  3cb9dea).
- `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10`: not locked, 25.57 ps over the last 10 cycles
  (28.52 before); min_phase 41.47 %, refloss 3.70 cycles, holdover 1.00 % (0.88 before, at most 3); 745 CPU s (1938
  in the clean-clone CI run of 3cb9dea, about 1000 beside fewer runs).
- The fault dac_filter_cap_small on a copy of this tree (its hunk's line numbers moved; `git apply` of the patch,
  then the dacfilter bench at tt): caught, 0.483 LSB against the bound of 0.218 (0.446 on the old decoder).
- tests/test_gen_dac.py evaluates the matrix as logic at every code: one tap alone reaches TOUT, every gate's two
  lines complementary, each step changes one level only (the column at the group boundaries' steps, the row
  elsewhere), and a swapped bit, a plain column order or a row gate's lines swapped are caught.

## Outcome

Taken. The clean-clone CI run of bdc31df (this change, `CI=true bash .ci/run` in a fresh clone, empty HOME, 8
cores, the idle machine): green in **3573 s** (4345 s for 6d3f61d on the one-gate-a-tap decoder), 24,323 CPU s in its
21 command runs (28,740); the band runs 518-1002 CPU s (780-1492), the loop runs 885-1740 (1270-2523), the model
runs 1745-2108, the agreement runs 636-2080; the last run ended 3491 s in, 53 % of its budget. That of 8350c1e (the same work) took 3392 s (23,141 CPU s), that of fd87000 (the same work) 3759 s
(25,897 CPU s): the project's 3600 s is not held from run to run; the next bound, 2700 s, is not met: the model and agreement benches start after the band runs and
the agreement bench at ff, started 1308 s in, ends last (docs/ci.md, The runs). Its rows: docs/loop.md, docs/bands.md,
docs/model.md, each under the clean-clone CI run of bdc31df.
