# The loop bench's run time

*Commits named here that main's history does not hold (5fd45e6, c7a0bb7) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

The closed-loop transistor bench (benches/loop.py) spends almost all of its time in ngspice stepping at its
largest time step, T/50 (20 ps at 1.0 GHz): at tt, N = 10, the phase probe's 332 ns took 14,806 time points
and the main run's 1.72 us 89,925, some 15 to 22 ms a point with three Newton iterations each (`rusage all` on a
60 ns copy of the probe deck: 31.7 s of its 44.7 s in device loading, about 630 kit transistors and 125
res_high_po resistors in the deck). Wall times below are one bench run alone on the 8-core machine with other
simulations beside it.

| variant (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=10`, schematic) | wall | last-10-cycle error | min_phase | refloss | holdover | standby |
|---|---|---|---|---|---|---|
| commit bf8ccba (bias-settle strap 20 from the start) | 45.4 min (presets 7.3, probe 4.8, main 33) | 38.17 ps | 39.29 % | 3.687 | 0.858 % | 189.55 uW |
| largest step T/25 in the probe and the main run (a copy of bf8ccba) | probe 2.7 min; main over 35 min, stopped | | | | | |
| strap 2 until the ring has started, 20 for the wake (commit 66fb522, not in the repository) | 36.1 min (probe 1 min) | 37.35 ps | 39.13 % | 3.687 | 0.858 % | 189.50 uW |
| ngspice's `set xtrtol=7` in the main run (trtol kept at its default of 7 with the XSPICE devices; a copy of c7a0bb7) | 41.5 min (main 32) | 40.23 ps | 38.60 % | 3.687 | 0.876 % | 189.53 uW |
| `set xtrtol=7` and the largest step T/25 in the main run (a copy of c7a0bb7) | 28.2 min (main 19) | 33.65 ps | 34.76 % | 3.681 | 0.512 % | 189.71 uW |

T/25 did not pay: with XSPICE devices in the deck ngspice lowers trtol to 1, and at the larger step its
truncation-error control took over (58% of the probe's points, but the main run no faster), so T/50 stays.
Keeping trtol at 7 (`set xtrtol=7`) at T/50 gave no time back either: the main run stays at its largest step
nearly everywhere. With T/25 as well the main run took 19 minutes instead of 28 to 32, but its figures moved
(min_phase by 4.4 points, holdover from 0.86 to 0.51 %): at T/25 the step is too coarse for the edges that
min_phase reads, so T/50 and ngspice's own trtol stay (both runs on the machine beside other simulations).
The deck starts from an operating point with the bias settled, so the first RUN waits 2 reference cycles, not
the 20 the wake needs after a standby (the logic reads its bias-settle strap only in BIAS and WAKE: the strap
moves from 2 to 20 six and a half cycles after the reset's release, while the loop is in START or later). Every
figure of the run moves by less than 1 ps or 0.2 %, and the bench takes 9 minutes less.

## Alone and under CI's load; ngspice's device bypass

At commit 4ee5784 (not in the repository), `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10` alone on the idle 8-core
machine took 25.5 minutes (presets 4.1, phase probe 1.5, main run 19.7), with the figures of the 66fb522 row (a commit not in the repository)
above to the digit (37.35 ps, 39.13 %, 3.687, 0.858 %, 189.50 uW). In the clean-clone CI run of commit 5fd45e6
the same run took 49 minutes and the ff runs 59 and 64 (docs/failures/ci-landing-timeout.md): eight busy
cores do the work of about 4.8 idle ones on this machine (the phase probe's deck: 54 s alone, 62.6 s with
four copies at once, 88-94 s with eight).

Tried and not taken: ngspice's device bypass (`.option bypass=1`) on the phase probe's deck ran 19% faster
(69 against 86 s, the two side by side), but moved the free-running ring's period by 1-2 ps a cycle (79 ps
of phase after 45 cycles, one cycle 4.5 ps shorter than its neighbours): an error of the size of the
quantities the loop rows read, so the deck keeps ngspice's default.

The figures of every loop run in that CI run (commit 5fd45e6, schematic; signoff's spec/values.csv and each
run's log):

| run | presets (band, lock code, preset code) | lock | last-10-cycle error before standby | relock | min_phase | refloss | holdover | standby | power over the 20 cycles before standby |
|---|---|---|---|---|---|---|---|---|---|
| tt, N = 8 | 21, 17.01, 18 | not locked | 19.87 ps | not measured | 41.14 % | 3.701 | 0.983 % | 157.9 uW | 2.71 mW |
| tt, N = 9 | 24, 16.31, 17 | not locked | 43.35 ps | not measured | 30.56 % | 3.638 | 0.769 % | 186.5 uW | 2.96 mW |
| tt, N = 10 | 27, 13.76, 14 | not locked | 37.35 ps | not measured | 39.13 % | 3.687 | 0.858 % | 189.5 uW | 2.96 mW |
| ss, N = 8 | 28, 16.40, 17 | not locked | 67.02 ps | 12 cycles | 45.02 % | 3.174 | 0.902 % | 206.6 uW | 2.41 mW |
| ss, N = 10 | 31, 22.66, 23 | not locked | 31.31 ps | 13 cycles | 25.88 % | 3.195 | 0.818 % | 221.6 uW | 2.64 mW |
| ff, N = 8 | 5, 16.89, 17 | not locked | 35.67 ps | not measured | 43.85 % | 3.688 | 0.500 % | 118.9 uW | 3.33 mW |
| ff, N = 10 | 15, 18.38, 19 | 57 cycles (at most 50) | (locked) | not measured | 43.18 % | 3.659 | 0.324 % | 145.6 uW | 3.56 mW |

The ff, N = 10 run is the first in which the transistor loop met the lock criterion (15 ps for 10 cycles), at
57 cycles; its deterministic jitter and power are not printed because the 20 cycles before standby begin
before cycle 57.

## Step pacers, the step rules, and the lock-only run at N = 9

The project's step rules: at least 50 time points a ring cycle wherever frequency or phase is read (the lock
span, the relock span, min_phase's span, holdover's span), and at least 200 in each CKOUT period that dj_pp_ps
reads, whenever it is printed. The bench used a fixed largest step T/50 everywhere instead: 51-52 points a ring cycle
where the ring runs, about 51-70 in the det_jitter window, and 23% of the main run's points (18,800 of 80,890)
spent with the ring stopped (the reset's preamble, standby, the wake's 20-cycle bias settle).

ngspice cannot change tmax during a run, and a PULSE or PWL source's breakpoints stop the co-simulation, so the
probe and the main run now have a coarse largest step (0.25 ns) and *step pacers*: bench-side numerical
devices, not part of the IP (benches/loop.py pacer()). The runs below (v1 to v3) had a pacer of two B-sources,
g(t) sin(2 pi f t) and g(t) cos(2 pi f t), each across its own 1 pF to ground and connected to nothing else; the
truncation-error control then takes a step of about 0.052 / f (at most about 0.067 / f) wherever the gate g is
not tiny, and the largest step elsewhere, but rejects 27-35 % of its steps (the step follows the sine's phase).
The bench now has three phases, 3 kV on 1 aF each (PACE_STEP 0.102 / f, PACE_A = 5.5 / T (6.2 / T since the drawn ring: docs/failures/loop-pacer-short-cycle.md) and PACE_B = 22 / T for
the same points a cycle; docs/ci.md, The step pacer): on the paced probe deck at tt, N = 10 (presets given, band 27,
code 14; scratch harness calling loop.phase_probe) 2552 time points against 2588, the fewest and the median in a
ring cycle 54 and 55 in both, t0 75.1907 against 75.1991 ns, and 38.9 against 63.1 CPU seconds; on a copy of the
probe deck 242 steps rejected against 1840 and 18846 Newton iterations against 23681. Pacer A (f = 2.7 / T then) is on from 1.5 reference cycles before RUN rises to 1.5 after it falls,
and again from 1.5 before it rises after the wake; its windows come from the logic's schedule (ring_start,
STANDBY_STOP, WAKE_RUN) and the bench checks them against the run's own RUN edges (cover()). Pacer B (f = 13 / T then,
some 250 points a cycle) covers the det_jitter window, gated by a DC source: the main run pauses 2 ns before the
window (mdllbench.run_ngspice_with_checkpoint, whose decide() may now return Resume(commands, pause_at)), and B
is altered on unless the latest injected cycle is outside 15 ps with no window left before the det_jitter
window (dj_pp_ps can then no longer be printed); while B is on, the run pauses 3 ns after each reference edge of
the window and B goes off at the first injected cycle there outside 15 ps. The phase probe pauses 2.5 reference
cycles after RUN's rise and ends there when its record holds what first_injection reads. The bench prints,
counted from the run's own time points (measure.steps_per_cycle: points between consecutive ring rising edges,
the least over the span), `steps_per_cycle_min` (from the first injection to the end), `dj_steps_per_cycle_min`
(whenever dj_pp_ps is printed; counted over exactly the CKOUT periods that dj_pp_ps reads, each from its rising
edge to the next, see below) and `probe_steps_per_cycle_min`, and fails below the rules. At N = 9, which
only lock_typical reads, the main run ends at the standby request's time (lock figures and the 20 cycles before
standby; no standby, wake or reference-loss figures).

Pacer B was tested on a slice (tests and build/scratch, not kept): the main() of the bench at tt, N = 9 with a
14-cycle lock span and a 3-cycle det_jitter window; with the lock tolerance forced to 1 s (every cycle
"locked") the checkpoint turned B on, the step fell from 18 ps to 4.1 ps, and the bench printed
dj_steps_per_cycle_min = 250; with B forced on at the first checkpoint and the real 15 ps rule, the next pause
turned it off at the first cycle outside 15 ps (+89.9 ps) and the step went back to 18 ps.

The det_jitter count and dj_pp_ps come from one function, scripts/measure.py `period_spread(time, rises, t_from,
t_to)`: the CKOUT rising edges within the window, their periods (dj_pp_ps is the spread) and the run's time
points in each of those periods (rise_k < t <= rise_k+1); figures() takes both from it and main() prints the least
as `dj_steps_per_cycle_min`. Before, the count took the ring's cycles with both rising edges in the window, while
dj_pp_ps reads CKOUT's edges, which lag the ring's by the output buffer: the window's first CKOUT period starts in
a ring cycle that begins before the window, and its last ends after the window's last ring rise, so up to two
periods that dj_pp_ps read were not counted, or only in part. The slice above counted the old way. Not run on the
loop bench (the loop does not lock, so dj_pp_ps is not printed in any run on record); held by tests/test_measure.py:
a known answer (periods of 1.00 and 1.02 ns in turn: a spread of 20 ps, 200 and 204 points), a coarse span in the
window's last (and first) CKOUT period that every ring cycle of the window misses and period_spread counts,
figures() on a locked synthetic run (a 13 ps longer period: dj_pp_ps 13.0; the last period's thinned count is
dj_steps_per_cycle_min), edges out of order or doubled, and missing or garbled input, which fail (working tree
of commit 7fd333f; the unit tests only, the loop bench not run).

The comparison at tt, N = 10 (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=10`, schematic). The
baseline is commit cf5610c (its own worktree); the variants are the working tree of cf5610c with these changes:
v1 with pacer A at 2.8 / T and margins of 2 reference cycles; v2 at 2.7 / T, margins of 1.5 cycles and standby
power's read window at the largest step; v3 (the bench as it stands) v2 with that window paced again (run by
a scratch harness that calls main() with find_presets' answer given, the presets being unchanged decks). CPU
seconds are ngspice's user and system time per deck, on the shared machine under different loads (the load
average was 13 to 21): the identical presets_ends deck took 212, 207 and 129 s in the three runs, so the time
points are the fairer measure of the simulator's work.

| deck | cf5610c | v1 | v2 | v3 |
|---|---|---|---|---|
| presets (coarse, fine, ends; unchanged) | 175 + 212 s (coarse and fine by difference) | 116 + 45 + 207 s | 107 + 34 + 129 s | not run (given) |
| phase probe | 117 s, 5,775 points | 89 s, 3,435 | 48 s, 2,588 | 52 s, 2,588 |
| main run | 1,763 s, 80,890 points | 1,910 s, 80,379 | 1,806 s, 74,251 | 1,509 s, 76,983 |
| main run: points before RUN / ring running to standby / stopped (standby, wake's settle) / after the wake | 3,035 / 41,787 / 16,086 / 19,982 | 1,696 / 49,398 / 7,583 / 21,702 | 1,175 / 48,326 / 3,667 / 21,083 | 1,181 / 48,397 / 6,186 / 21,219 |
| whole bench (/usr/bin/time, user + system; wall) | 2,267 s; 38.9 min | 2,380 s; 40.6 min | 2,135 s; 35.6 min | 1,569 s; 26.2 min (no presets) |

| figure | cf5610c | v1 | v2 | v3 |
|---|---|---|---|---|
| presets (band, lock code, preset code) | 27, 13.76, 14 | 27, 13.76, 14 | 27, 13.76, 14 | (given) |
| first injected reference edge | 75.4514 ns | 75.4448 ns | 75.4469 ns | 75.4491 ns |
| start_phase_ps | 250 (b) | 250 | 250 | 250 |
| lock_final_error_ps (not locked) | 37.3519 | 36.4057 | 36.9595 | 37.3784 |
| power_unlocked_mw | 2.96389 | 2.96294 | 2.96321 | 2.96289 |
| standby_uw | 189.500 | 189.496 | 188.835 | 189.487 |
| min_phase_pct | 39.1287 | 39.1678 | 39.3171 | 39.2546 |
| refloss_cycles | 3.68725 | 3.68591 | 3.68448 | 3.6859 |
| holdover_pct | 0.858268 | 0.850664 | 0.829321 | 0.849765 |
| final_code_mean | 12.5498 | 12.4604 | 12.4581 | 12.4585 |
| relock_cycles, lock_cycles, dj_pp_ps | not measured (not locked) | the same | the same | the same |
| points a ring cycle, least (median), first injection to the end | 51 (52) | 54 (57) | 53 (56) | 53 (56) |
| points a ring cycle in the det_jitter window, least | 52 | 56 (B on for 2 cycles, then off at a -24.3 ps cycle) | 54 (B on for 2 cycles, off at -24.9 ps) | 54 (B on for 2 cycles, off at -25.1 ps) |
| probe_steps_per_cycle_min | 51 | 56 | 54 | 54 |

Edges against cf5610c (rising edges of the ring node and CKOUT, paired in order): v1 moved the first injected
edge by -6.6 ps (the probe's free-running edge t0 moved with the pacer's steps, and the placement follows it);
over the first 30 injected cycles the edges differ by -6.9 ps on average and at most 8.6 ps, over the whole
run (1,146 edges) by at most 15.0 ps, and over the relock span by at most 15.0 ps. v2: -4.5 ps, at most 6.1 ps
over the first 30 cycles, but from about 1.2 us (after the wake, in the closed loop) its DAC dither sequence
parts from the baseline's (VCTRL 1.2 mV apart at 1.3 us), and the edges drift apart by up to 61 ps by the run's
end; VCTRL through standby and the wake stays within 37 uV of the baseline's. v3: -2.3 ps, at most 3.7 ps over
the first 30 injected cycles, 8.9 ps over the whole run and over the relock span. The loop is not locked and
its limit cycle is sensitive: the same paced probe deck run from two folders (only the include paths differ)
gave t0 75.1982 and 75.1949 ns, 3.3 ps apart (v2 and v3, the same probe deck: 75.1969 and 75.1991 ns), so
differences of a few ps are at the runs' own noise. The one
loosening measured is standby power at the largest step (v2: -0.35%), so its read window is paced again (v3).

What this buys: the stopped spans' 19,100 points (23.6%) become 4,800, but pacer A puts 56 points in a running
ring cycle where T/50 put 52 (its step varies, so the least, 53, needs the higher median), pacer B costs
some 4,000 points for each two reference cycles it is on (here until the second cycle of the window showed
dj_pp_ps could not be printed; the rule needs it on whenever the latest cycle is inside 15 ps), and standby
power's paced read window 2,500. Net (v3): the main run 4.8% fewer points, the probe 55% fewer (its CPU 117 to
52 s). At N = 9 the main run ends at the standby request (47,400 of v3's 77,000 points lie before it): 38% of
that run's points. Not cut: the presets (their 18 transients
read frequency from 3 ns and from 22 ns on, with the ring running from 2 ns: no stopped span; a two-stage
survey could skip about three of the twelve code-16 points, some 35 CPU seconds, and was not done).

## The presets: a bisection over the bands, steps that follow the band

The presets (benches/loop.py, step 1; the agreement and injection benches call the same find_presets) at commit
b4dc86d against the baseline, commit 05d82a5 (its clean-clone CI run: each run's command.log and
pre_b*_c*.txt):

- **Search.** The old survey ran code 16 in every fourth band and band 31 (9 points of 14 ns, deck
  presets_coarse), then the bands of the bracket that holds the target (up to 3, presets_fine), and took the
  two surveyed bands nearest the target. search_pair finds the same two bands from fewer points: band 31
  first, then a bisection for k, the last band below the target, then at most one more band, the one that can
  still take the second place (the next band of the old survey's set on the nearest band's outer side), and
  only when the bands already surveyed do not place it farther. Its docstring argues why the pair is the old
  rule's: it rests on the frequency rising strictly with the band code at code 16, which held at every band of
  every baseline survey (its 11 or 12 bands at each of the seven (corner, N) pairs) and which the search checks at every
  point it takes (it fails otherwise). tests/test_presets.py compares it with the old rule on 3,000 random
  rising tables (near ties included), on the baseline's own tables (tt, N = 8: band 20 is 28.14 MHz off the
  target and band 22 28.22 MHz; ff, N = 8: band 6 15.08 MHz, band 4 15.50 MHz), with every band below or
  above the target, an exact tie, a falling band and a NaN.
- **Steps.** Each point's largest step is 1/(55 f), never over the old 20 ps (PRESET_TMAX): f is the code-16
  frequency of the nearest faster band already surveyed (band 31, the first point: F_CEILING = 2 GHz, 9.09 ps;
  ff's band 31 runs at 1.71 GHz), and at the end points the band's own survey frequency, times CODE31_SPAN =
  1.13 at code 31 (the most in the baseline: 1.108, ss band 27). The 20 ps cap keeps every point whose
  bound is under 909 MHz at the baseline's own numerics: the near ties above and the tt, N = 8 lock code
  (17.0084: band 21's code-16 point 0.033 MHz faster would give preset code 17, not 18) need them. So the slow bands run at 20 ps,
  not coarser; a search visits two or three of them, and a coarser step buys little (one 30 ns point, the
  deck's load taken off: 0.53, 0.79 and 1.2 CPU s a nanosecond at 40, 20 and 10 ps, on the loaded machine).
- **One ngspice.** Every point is still its own operating point and transient (trap, the deck's optran, no
  second try), but all in one interactive ngspice (PresetSession; presets.sp, the commands in presets.cmd, the
  log presets.log): the kit's models and cells are read once, not three times (a deck that only loads took
  13.5 CPU s). The log gives `cpu presets_survey` (ngspice's own CPU seconds up to the end of the search, the
  load included), `cpu presets_ends` and `cpu presets` (the whole process), a `preset survey band B code 16`
  line for each survey point and the step and points a cycle on each line.
- **Step rule.** `presets_steps_per_cycle_min` is the least number of the run's own time points in a ring
  cycle (measure.steps_per_cycle) over every window the presets read (3-14 ns at every point, or 0-14 ns for a
  ring too slow for three edges there, and 22-30 ns at the end points; since the drawn ring, the early window
  opens at the ring's second rising edge after RUN's rise when that is later than 3 ns: see The drawn ring
  below); the bench fails below 50. The
  baseline broke the rule: 29 points a cycle at ff band 31 (1.71 GHz at 20 ps), 39 at tt band 31, 45 to 49 at
  the N = 10 end points over 1 GHz.
- Kept: SWEEP_FROM..SWEEP_STOP = 3-14 ns for the survey reads (the pair's near ties need the same read; a
  3-10 ns read already turns ff, N = 8's pair into bands 4 and 5) and the end points' 30 ns settle (below).

What was run. The presets alone: find_presets at commit b4dc86d through a scratch driver outside the
repository, with the environment signoff gives a command bench (SIGNOFF_CORNER, _VDD, _TEMP, _DIR, _NSEL;
SIGNOFF_HEADER and SIGNOFF_NETLIST from the baseline's run folder of the same bench and pair, whose header
and cells hold no path of their own; SPICE_USERINIT_DIR at the spice folder of this worktree's `signoff sim`
run, whose .spiceinit sets ngbehavior=hsa), one ngspice each, at most three at a time, on the shared machine
(load average 8 to 24). Without that .spiceinit the ff points ran 0.03 % slower than the baseline's (band 4:
784.22 against 784.50 MHz) while tt agreed to the digit: the runs in the tables all have it. The pair tt,
N = 10 of the loop bench is the presets of the whole bench run below. The old find_presets (commit 8aefdff,
whose presets are 05d82a5's) ran again beside the new one at ff, N = 8 and ss, N = 10, started together, for
a CPU comparison under one load, and alone at tt, N = 10. The 10 ps references: the preset band's end points
that the lock code reads, re-run at a 10 ps largest step (one deck of those points). Not run: CI (`make
test`), the loop bench at the other six pairs and the agreement and injection benches beyond their presets. The clean-clone CI of 4a6f983 ran them all
afterwards with these presets (docs/ci.md, The runs: presets_steps_per_cycle_min 53-59 at every pair).

| run | baseline: survey points, pair (nearest first), preset (band, lock code, preset code) | b4dc86d: survey points, pair, preset | lock code unrounded: baseline (20 ps), b4dc86d, 10 ps reference | presets_steps_per_cycle_min: baseline (least in its records), b4dc86d |
|---|---|---|---|---|
| loop tt, N = 8 | 12; 21, 20; 21, 17.01, 18 | 7; 21, 20; 21, 17.01, 18 | 17.0084, 17.0084 (every point at 20 ps: the baseline's numerics) | 39, 58 |
| loop tt, N = 9 | 12; 24, 23; 24, 16.31, 17 | 6; 24, 23; 24, 16.31, 17 | 16.3111, 16.3103, about 16.307 (code 31 at 10 ps) | 39, 55 |
| loop tt, N = 10 | 12; 26, 27; 27, 13.76, 14 | 6; 26, 27; 27, 13.74, 14 | 13.7634, 13.7388, 13.6788 | 39, 54 |
| loop ss, N = 8 | 12; 28, 27; 28, 16.40, 17 | 6; 28, 27; 28, 16.40, 17 | 16.4031, 16.4031 (every end point at 20 ps) | 51, 55 |
| loop ss, N = 10 | 11; 31, 30; 31, 22.66, 23 | 1; 31, 30; 31, 22.62, 23 | 22.6614, 22.6244, 22.5302 | 46, 53 |
| loop ff, N = 8 | 12; 5, 6; 5, 16.89, 17 | 7; 5, 6; 5, 16.89, 17 | 16.8895, 16.8895 (band 5 at 20 ps; identical to all 17 digits) | 29, 59 |
| loop ff, N = 10 | 12; 15, 16; 15, 18.38, 19 | 7; 15, 16; 15, 18.32, 19 | 18.3767, 18.3172, 18.1012 | 29, 55 |
| agree tt, N = 10 | 12; 26, 27; 27, 13.76, 14 | 6; 26, 27; 27, 13.74, 14 | as loop tt, N = 10 | 39, 54 |
| agree ss, N = 10 | 11; 31, 30; 31, 22.66, 23 | 1; 31, 30; 31, 22.62, 23 | as loop ss, N = 10 | 46, 53 |
| agree ff, N = 10 | 12; 15, 16; 15, 18.38, 19 | 7; 15, 16; 15, 18.32, 19 | as loop ff, N = 10 | 29, 55 |

(Baseline lock codes from its own records, read as the bench reads them; the 10 ps references from the
reference points and, where the reference ran only one end point, the baseline's other.) The preset band, the pair
and the integer preset code are the baseline's at all ten. Where every point the lock code reads stays under
909 MHz (tt, N = 8; ss, N = 8; ff, N = 8) the step stays at 20 ps and the lock code is the baseline's; at the
N = 10 pairs and tt, N = 9 the end points over 909 MHz take the finer steps the step rule needs, and the lock
code moves by 0.025 to 0.060 (0.0008 at tt, N = 9): towards the 10 ps reference, and by less than a third of
the baseline's own step error (the baseline's lock code lies 0.085, 0.131 and 0.276 from the reference at
tt, ss and ff, N = 10). That is within the step's own error; the preset code, read from the lock code rounded
down, is the same.

CPU and work. Baseline: ngspice's CPU seconds of the three preset decks in CI's run (under CI's load: 24
jobs on 8 cores). b4dc86d: the scratch runs' `cpu presets` (the whole session; survey + ends), under the
shared machine's varying load, so the absolute seconds of the two columns do not compare: the side-by-side
runs and the time points do.

| run | baseline CPU (coarse + fine + ends) | b4dc86d CPU (survey + ends) | time points (all preset transients), baseline, b4dc86d | decks loaded |
|---|---|---|---|---|
| loop tt, N = 8 | 135 + 42 + 169 = 346 s | 141 + 181 = 322 s | 18,108, 15,812 | 3, 1 |
| loop tt, N = 9 | 132 + 42 + 174 = 348 s | 124 + 177 = 301 s | 18,108, 15,777 | 3, 1 |
| loop tt, N = 10 | 134 + 42 + 174 = 350 s | 125 + 187 = 312 s (the whole bench run) | 18,117, 16,959 | 3, 1 |
| loop ss, N = 8 | 125 + 41 + 162 = 328 s | 114 + 177 = 291 s | 18,108, 14,741 | 3, 1 |
| loop ss, N = 10 | 124 + 29 + 172 = 325 s | 32 + 168 = 200 s | 17,373, 11,910 | 3, 1 |
| loop ff, N = 8 | 187 + 61 + 224 = 472 s | 170 + 207 = 377 s | 18,180, 16,050 | 3, 1 |
| loop ff, N = 10 | 181 + 63 + 224 = 467 s | 191 + 196 = 388 s | 18,152, 18,610 | 3, 1 |
| agree tt, N = 10 | 133 + 43 + 175 = 351 s | 73 + 126 = 199 s (a lighter load) | 18,117, 16,959 | 3, 1 |
| agree ss, N = 10 | 123 + 29 + 165 = 317 s | 19 + 113 = 132 s (a lighter load) | 17,373, 11,910 | 3, 1 |
| agree ff, N = 10 | 185 + 63 + 224 = 472 s | 103 + 176 = 280 s (a lighter load) | 18,152, 18,610 | 3, 1 |

Side by side, started together (one load): ff, N = 8: the old presets 338.6 s (139.0 + 49.4 + 150.1), the
new 272.1 s (127.9 + 144.1), 80 %; ss, N = 10: the old 249.7 s (90.2 + 26.7 + 132.7), the new 160.1 s (17.7 + 142.2), 64 %. The old presets alone
at tt, N = 10 took 384.3 s (133.6 + 47.9 + 202.6).

Not met: at most half the CPU. Side by side the cut is 20 % (ff, N = 8) and 36 % (ss, N = 10, one survey
point); by time points 6 to 31 % fewer at six pairs and 3 % more at ff, N = 10, where the rule's finer steps
outweigh the fewer points; never 50 %. The end points bind: six 30 ns transients, read from 3 ns and from
22 ns, at least 50 points a cycle wherever they read, are by themselves 42 to 57 % of the old presets' CPU
(144 of 339 s at ff, N = 8, and 142 of 250 s at ss, N = 10, side by side), and at N = 10 the rule makes them finer than the old 20 ps (the old end points
had 45 to 49 points a cycle over 1 GHz). The search cannot pay for more than the rest: a first point at a
fine step (band 31, 9.09 ps, 14 ns) and five or six more, the first two or three bounded only by band 31's
frequency. Measured and not taken:

- A 20 ns settle (the settled read at 12-20 ns, the same phase of the 100 MHz reference as 22-30 ns): from
  the baseline's own records, the same band and preset code at all seven loop pairs, but lock codes moved by
  up to 0.043 (ss, N = 10: 22.6614 to 22.7042; ff, N = 10 18.3767 to 18.4050; ss, N = 8 16.4031 to 16.3650;
  tt, N = 9 16.3111 to 16.3043; tt, N = 8 17.0084 to 17.0017, 0.0017 above the edge where its preset code
  would change); the ss bias is still settling at 20 ns (band 30 code 0: 712.06 MHz at 12-20 ns, 710.72 at
  22-30). Not the same figures, so the 30 ns settle stays. It would take a third off the end points.
- A shorter survey read: 3-10 ns instead of 3-14 ns turns ff, N = 8's pair from 5, 6 into 4, 5 (band 4 and
  band 6 are 0.4 MHz apart in distance from the target). A short scouting read for the search's far points
  only (3-7 ns, a point re-run whole when it lands near the target) would save some 8 % by estimate; not done.

CI was not run on this commit. By the side-by-side runs the ten preset runs would take some 15 to 35 % less
CPU than before (of some 4,000 CPU s in CI's run, perhaps 600 to 1,300 s): an estimate, and by itself far from
bringing CI's 5,322 s under 2,700 s.

The whole loop bench at tt, N = 10 on commit b4dc86d: `signoff sim signoff/mdll.toml loop --corner tt --at
nsel=10 --out build/signoff/presetwork_tt10` in this worktree (after `make cosim`; 35.7 minutes wall, 1,875
CPU s, beside two or three presets runs), against the baseline's tt_nsel_10 run (CI, commit 05d82a5). The
preset is unchanged (band 27, preset code 14; lock code 13.74 against 13.76, which the main run does not
read), and every figure is the baseline's to its printed digits:

| figure | baseline (05d82a5, CI) | b4dc86d |
|---|---|---|
| presets (band, lock code, preset code) | 27, 13.76, 14 | 27, 13.74, 14 |
| presets_steps_per_cycle_min | (not printed; 39 in its records) | 54 |
| probe_steps_per_cycle_min | 54 | 54 |
| start_phase_ps | 250 (b) | 250 |
| lock_final_error_ps (not locked) | 36.4732 | 36.4732 |
| power_unlocked_mw | 2.96343 | 2.96343 |
| standby_uw | 189.539 | 189.539 |
| min_phase_pct | 38.9901 | 38.9901 |
| refloss_cycles | 3.68397 | 3.68397 |
| holdover_pct | 0.827173 | 0.827173 |
| final_code_mean | 12.4731 | 12.4731 |
| steps_per_cycle_min | 54 | 54 |
| main run time points | 75,500 | 75,500 |
| lock_cycles, relock_cycles, dj_pp_ps, power_mw | not printed (not locked) | not printed (not locked) |
| CPU: presets, probe, main run | 350, 50.5, 1,273 s | 312, 50.9, 1,502 s (another load) |

signoff's rows from this one run: lock_typical, lock_corners, relock, det_jitter and power not measured,
min_phase and standby_power missed, refloss_flag and holdover met; `signoff sim` exits 1 on it.

## The presets' end points: code 16 and the target's side only

choose_presets reads a band's lock code from its tuning curve interpolated piecewise linearly between the codes 0,
16 and 31, so only the segment that holds the target enters it: with code 16 running below the target the lock code
lies between 16 and 31 and code 0's point changes nothing; above it, code 31's. The end points (benches/loop.py
end_points) now run code 16 in each of the two bands, settled, and then only the end on the target's side: four
points instead of six. The band, lock code and preset code are the same wherever the three-point curve rises (a
falling curve would have ruled the band out before; the search's own check of a rising frequency is at code 16).
tests/test_presets.py holds the choice to the three-point one on synthetic tables on both sides of code 16,
and checks the side taken.

Run: `signoff sim signoff/mdll.toml loop --corner ff --at nsel=10` on a worktree of commit bac9a2f with the change,
stopped after its presets (the machine shared with two other simulations): every survey and end point equal to
the clean-clone run of 407da66 to every printed digit (band 15: 992.98 MHz settled at code 16, 1038.44 at 31;
band 16: 1021.21 at 16, 956.72 at 0), presets band 15, lock code 18.32, preset code 19, presets_steps_per_cycle_min
55. `cpu presets_ends`: 176.4 s for the four points (44 CPU s a point; 266.2 s for six in the run of 407da66, under
CI's load). So some 88 CPU s fewer at ff, N = 10, and about a third of the end points' CPU at each of the seven loop
and three agreement runs: some 750 CPU s of CI's 30,600 (docs/ci.md, What 3600 s needs). Not rerun: the other nine
pairs' presets (the rule is the same), the loop bench past its presets.

## The loop bench with the logic's warm-capture lag (commit 2def2a6)

`signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --out build/signoff/lead_loop_tt10` on the working
tree of commit 2def2a6 (the logic's warm capture held off ACQ_LAG = 6 reference cycles after the boost: docs/logic.md;
schematic, the RTL co-simulated through a Verilator library rebuilt by `make cosim`), on the 8-core machine beside
three to six other one-thread simulations: 29.2 minutes wall, 1747 CPU s (the bench's own `bench cpu` line; 1740 s
of it in its ngspice). Presets band 27, preset code 14, as before. Not locked before standby (largest injected-cycle
error over the last 10 cycles 36.47 ps; 36.5 in the design review's clean-clone run of 2cc74c2), relock not
measured (the error does not stay within 15 ps after wake), min_phase 38.99 % (39.13 % before: the wake's capture
now starts six cycles later), refloss 3.679 cycles, holdover 0.825 %, standby 189.54 uW, power while unlocked
2.963 mW; presets_steps_per_cycle_min and probe_steps_per_cycle_min 54. The other nine closed-loop runs were not
run on this commit outside CI.

## The drawn ring (extracted): the presets' survey and the run at tt, N = 10

Since commit 036cd14 every run of signoff/mdll.toml simulates the drawn ring's merged extraction
(build/extracted/mdll_ring.merged.spice, `make extracted`) in place of mdll_ring's schematic; the other five
cells stay schematics.

**The survey reads settled periods.** In a trial on an earlier drawing (commit 9f94e3a's,
docs/failures/loop-presets-drawn-ring-start.md) the drawn ring's first rising edge came at 7.88 ns and its first
period was 2.3 ns, inside the survey's 3-14 ns window: band 31 read 763 MHz there and 1012 MHz settled, the end
points' step bound (the survey's frequency) was too coarse, and the step rule's check failed (45 against 50 points a
cycle). read_point now opens each point's early window at survey_from: the ring's second rising edge after RUN's
rise (1 ns), or SWEEP_FROM (3 ns) when that is later, to SWEEP_STOP (14 ns) as before; a ring too slow for three
edges there still falls back to 0-14 ns in the survey (which only ranks the bands) and fails at a settled point.
The step rule, PRESET_PACE, CODE31_SPAN and the check are unchanged. Each point's log line names the window it read
and the ring's first two rising edges (tests/test_presets.py: the trial's start read at 1 GHz from its second
edge, below 850 MHz over 3-14 ns; edges before RUN not counted; the fallback and the settled point's failure).

**Run.** `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --out build/signoff/h3_loop_tt10` on the
working tree of commit 036cd14 with this change (mdll_ring on its layout and merged extraction, the extraction file
of 21 December 20:30 UTC; the other cells schematics; the RTL co-simulated through build/cosim/mdll_wrap.so), on
the 8-core machine beside six to eight other one-thread simulations (load average 7-8): 25.5 minutes wall, 1508 CPU
s (user and system, /usr/bin/time; the bench's own line: 1499.9 s, 1495.7 s of it in ngspice).

| figure | schematic, with the leaf files' estimated wire loads (commit 2def2a6's run above; figures it did not give from b4dc86d's run above, marked b) | drawn ring, extracted (036cd14) |
|---|---|---|
| presets survey (band: MHz at code 16, read from) | (not tabulated here) | 31: 1224.81 (4.46 ns), 15: 627.26 (5.61), 23: 822.41 (5.05), 27: 990.03 (4.75), 29: 1098.31 (4.60), 28: 1050.29 (4.66), 26: 949.90 (4.81) |
| first rising edges after RUN (survey points) | 2.9-4.6 ns (clean-clone run of 407da66) | 3.65-4.03 ns; the first period within 1 % of the settled one (band 31: 809 against 816 ps) |
| end points, settled 22-30 ns (MHz) | (not tabulated here) | band 27: 987.97 (code 16), 1065.29 (31); band 26: 948.00 (16), 1022.56 (31) |
| presets (band, lock code, preset code) | 27, 13.74 (b), 14 | 27, 18.33, 19 |
| presets_steps_per_cycle_min | 54 | 55 |
| probe_steps_per_cycle_min | 54 | 53 |
| start_phase_ps | 250 (b) | 250 |
| lock_cycles | not printed (not locked) | not printed (not locked) |
| lock_final_error_ps (largest injected-cycle error, last 10 cycles before standby) | 36.47 | 122.398 |
| power_unlocked_mw | 2.963 | 3.23986 |
| standby_uw | 189.54 | 238.833 |
| relock_cycles, dj_pp_ps, power_mw | not measured (not locked) | not measured (not locked) |
| min_phase_pct | 38.99 | 44.204 |
| refloss_cycles | 3.679 | 3.61676 |
| holdover_pct | 0.825 | 1.47335 |
| final_code_mean | 12.4731 (b) | 19.8555 |
| steps_per_cycle_min | 54 (b) | 52 |
| main run time points | 75,500 (b) | 70,796 |
| CPU: presets, probe, main run | 312, 50.9, 1,502 s (b) | 250.3, 44.9, 1,200.4 s |
| whole bench, wall and CPU | 29.2 min, 1,747 CPU s | 25.5 min, 1,508 CPU s |

The survey's old 3-14 ns read, recomputed from this run's own records, gives the same bands within 0.1 % (band 31
1225.73 MHz, band 26 950.81 MHz) and 54 against 55 points a cycle at its least: on this drawing the late start does
not recur (its cause, traced on this drawing, is in the failure note). The loop does not lock: the injected cycle's
error stays at +100 to +190 ps over the whole lock span (+256.8 ps at the first injection, 75.0 ns; +178.6 ps at
the det_jitter checkpoint, 598.9 ns; pacer B stayed off), where the schematic's largest over the last 10 cycles
is 36.5 ps. On the drawn ring the mux's select latch opens its window some 0.2 ns after the ring's edge and
shuts it late: no reference from -0.35 T to +0.2 T of the edge is injected, and the cycle it meets is stretched
by 84-188 ps (the injection bench on the drawn ring, its extraction of 20:57 UTC, docs/injection.md; the trace in
docs/failures/injection-drawn-latch-slow.md); its time-out and escape chains do not follow the running ring
(docs/failures/loop-presets-drawn-ring-start.md).

signoff's rows from this run: lock_typical, lock_corners, relock, det_jitter and power not measured; min_phase,
refloss_flag and holdover met; standby_power missed (238.8 uW, at most 50); `signoff sim` exits 1 on it.

CPU against the schematic: the drawn ring's main run took 17.0 ms a time point (1200.4 s, 70,796 points), the
schematic's 20.4 ms in the clean-clone run of 407da66 (1538 s, 75,504 points, CI's load) and 19.9 ms at b4dc86d
(another load): with the merged extraction the loop deck is no dearer a point, and the whole bench took 14 % less
CPU than 2def2a6's run. CI's time was not run on the drawn ring; in the clean-clone run of 3253da9 (schematic) the
loop runs ended 4005-4852 s in (tt, N = 10 at 4399 s) against 60 % of their 110-minute budget, 3960 s. Scaled by
this run's 14 % less CPU, an estimate only, tt, N = 10 would end near 3800 s and ff, N = 10 (the critical path)
near 4200 s, still over 3960 s; the band runs' 10 % more CPU on the drawn ring (docs/bands.md) adds to the load
they share.

Not run on the drawn ring here: the loop bench at the other six (corner, N) pairs, and CI.

**The clean-clone CI run of f0494cc** (`CI=true bash .ci/run`, make test; the drawn ring of commit a647119 as its
merged extraction, the other blocks schematics; docs/ci.md, The runs) ran the loop bench at all seven (corner, N)
pairs, and none locks. The largest injected-cycle error over the last 10 cycles before standby
(lock_final_error_ps) was 32.8, 40.3 and 54.6 ps at tt, N = 8, 9 and 10, so lock_typical is not measured (the error
must stay within 15 ps); on the schematic 26.7, 41.8 and 36.5 ps (the clean-clone CI runs of 407da66 and 16e4d8a).

## The per-cycle trace (loop_trace.txt) and the tt runs of commit de206cc

The bench writes loop_trace.txt into its run folder at the end of each run (measure.loop_trace): one row a
reference cycle, from REF's rising edge to the next, with the edge's time, the DAC code at the pins half a
reference period after it, VCTRL's mean over the cycle, the injected cycle's period error (measure.injected_errors'
cycle of the SEL window whose ring edge lies nearest that REF edge; nan where none), the mean error of the other
output periods that begin in the cycle, and EARLY half a reference period after the edge (v(early), probed since
this trace). It prints preset_minus_final_code, the preset DAC code minus the mean of the rows' codes over the
20 cycles before standby. `python3 scripts/loop_trace.py RUN_FOLDER` makes the same file from an existing run
(loop.txt, or loop_part.txt up to the checkpoint); with no v(early) in the record it derives EARLY from the ring's
level at REF plus the REF-to-refi delay of the run's phase probe (refi clocks the quantizer).

Runs: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out build/signoff/loop_tt_n8` and the same with
nsel=10 (`--out build/signoff/loop_tt_n10`) at commit de206cc (tt, 1.8 V, 27 C, drawn ring extracted), started
together, one thread each: 513 s and 557 s wall; their traces made afterwards by scripts/loop_trace.py (EARLY
derived: 281.5 and 282.7 ps after REF). Neither locks; every figure is the CI run of f0494cc's again
(lock_final_error_ps 32.8018 and 54.5711).

| figure, read cycle by cycle from the first injection (k = 0 at 75.27 and 75.25 ns) | N = 8 | N = 10 |
|---|---|---|
| presets (band, lock code, preset code) | 21, 14.18, 15 | 26, 15.44, 16 |
| first injected cycle's error | +381.0 ps (start phase 312.5 ps) | +317.6 ps (250 ps) |
| the code after the first injection | 17 for k = 0-4, 15 from k = 5, 16 at k = 9, 14 from k = 15, 13 from 18, 12 from 23, 11 at 26-28 | 18 for k = 0-4, 16 from 5, 17 at 9, 15 from 15, 14 from 18, 13 from 23, 12 at 26-27 |
| the error's slow swing | +52 to +182 ps (k = 1-25), first zero crossing 329.7 ns (k = 25-26), overshoot -83.0 ps at k = 31, back up to +41.0 ps at k = 50, then -3.6 to -32.8 ps over k = 62-71 | +12 to +144 ps (k = 1-22), first zero crossing 305.1 ns (k = 22-23), overshoot -123.0 ps at k = 32, then alternating by +-15-25 ps from k = 44 |
| free cycles' mean error | -12 to -25 ps while the error rises (the ring fast), crossing 0 at k = 25 with the injected error, +11.6 ps at k = 31 | -6.6 to -15.8 ps, crossing 0 at k = 22-23, +13.5 ps at k = 31 |
| the last 20 cycles before standby | errors -32.8 to +33.8 ps, no alternation (half the median step 2.5 ps), codes 12-14 | errors -54.6 to +13.9 ps, alternating from k = 44 (the derived EARLY 1, 0 in turn; the recorded one of the rerun stays 1 over k = 47-63), half the median step 16.4 ps, codes 14-15 |
| preset_minus_final_code | 2.20 (final 12.80) | 1.55 (final 14.45) |

So both loops start 1.5-2.2 LSB fast: before its first injection the loop deck's free ring runs 1.1 % (N = 8, code
15: 814.0 MHz against 805.0 MHz between the presets' settled points at codes 0 and 16) and 0.84 % (N = 10, code 16:
1013.4 against 1004.95 MHz) faster than the presets' points (not traced; the model's law lies between, 1234.6 and
990.5 ps). They ride the first injection's +2 LSB
code for five cycles, and take some 25 cycles to bring the injected cycle's error through zero, overshooting by
-83 and -123 ps; at N = 10 the error then alternates about a point below the quantizer's flip. The model replays
these runs (The time-step model, The replay).

Rerun with v(early) probed, at commit 8d47505: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out
build/signoff/loop2_tt_n8`, 502 s wall: every injected-cycle error the same as the run above, lock_final_error_ps
32.8018, final_code_mean 12.7993, preset_minus_final_code = 2.2 printed, and EARLY the derived one's in 134 of 139
cycles (the 5 others within 7 ps of the flip). The same at N = 10 (`--at nsel=10 --out build/signoff/loop2_tt_n10`,
720 s wall beside the model's study runs): every injected-cycle error the same, lock_final_error_ps 54.5711,
final_code_mean 14.4266, preset_minus_final_code = 1.55; its EARLY differs from the derived one in 18 of 139 cycles
(the loop's flip lies further from the quantizer's clock edge at N = 10: The time-step model, The measured plant).

## The clean-clone CI run of bdc31df (the DAC's serpentine two-level matrix)

`CI=true bash .ci/run` on a fresh clone of commit bdc31df (the plant of 8455de0 with the DAC's string through two
switch levels in serpentine order, docs/attempts/ci_time-5.md; drawn ring extracted, the other blocks schematics;
docs/ci.md, The runs), the seven loop runs among 13 runs at a time; figures from each run folder's command.log, the
clean-clone run of 3cb9dea (the one-gate-a-tap decoder, the same plant otherwise) in brackets:

| run | lock_cycles | last-10 error (ps) | dj_pp_ps | min_phase_pct | refloss_cycles | holdover_pct | preset - final code | power_mw | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt, N = 8 | **49** (55) | | 24.22 | 41.19 | 3.726 | 0.794 | 1.1 | 3.52 | 1375 |
| tt, N = 9 | 55 (63) | | | | | | 0.95 | | 885 |
| tt, N = 10 | not locked | 25.57 (28.52) | | 41.47 | 3.700 | 0.996 | 2.0 | (3.89 unlocked) | 1288 |
| ss, N = 8 | not locked | 20.33 (15.62) | | 40.78 | 3.744 | 1.033 | 0.85 | | 1061 |
| ss, N = 10 | **40** (53) | | 19.24 | 40.76 | 3.704 | 0.534 | 0.9 | 2.94 | 1395 |
| ff, N = 8 | 60 (42) | | | 33.64 | 3.695 | 0.324 | 1.45 | | 1374 |
| ff, N = 10 | 41 (41) | | 19.04 | 38.32 | 3.687 | 0.870 | 1.1 | 5.10 | 1740 |

lock_typical is met at N = 8 (49 cycles) and missed at N = 9 (55) and N = 10 (not locked); lock_corners' 50 cycles
are met at ss, N = 10 and ff, N = 10, missed at ff, N = 8 (60) and ss, N = 8. The DAC's step responses are the one-gate
decoder's within 1.4 ns (docs/codestep.md, The serpentine two-level DAC), so what moved is the loop's bang-bang
trajectory, which the lower ripple and the faster first effect (VCTRL's 5 % at 2.3-3.5 ns against 3.2-4.8) change
cycle by cycle: ff, N = 8 now settles later, ss, N = 10 sooner.

The tt, N = 10 run, `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --out build/signoff/loop_tt_n10` on the
working tree of the same circuits before the commit (749 s wall, 745 CPU s, beside a code-step run and two injection
runs for its first 7 minutes), printed the same figures to the digit; read from its loop_trace.txt and loop.txt:
from 615 to 825 ns the code sits on 15 (one 16 at 705 ns), EARLY 0 from 605 to 715 ns and 1 from 725 to 825 ns, the
injected cycle's error -3.4 to -41.2 ps (-21.8 ps on average over those 23 cycles) and each free cycle 1.2-3.8 ps
long: the quantizer is at its flip there
(the same operating point reads either way), and the flip lies where the injected cycle is some 20 ps short. RING
(the mux's feedback input, the quantizer's D) rises 285-300 ps after each edge of the bench's REF and falls 270-287 ps
before it, so the sample is taken on that rise. docs/injection.md (The merged plant at tt, N = 8 and 10) gives the
one-shot bench's flip on the same tree: e_flip -10.3 ps at N = 10 and +16.8 ps at N = 8.

## The tt runs of commit 8455de0 (the plant's span, the two-pole DAC, the window watch)

`signoff sim signoff/mdll.toml loop --corner tt --at nsel=N` for N = 8, 9, 10 at commit 8455de0 (the drawn ring
extracted, the other blocks their schematics), the three started together at 11:20 UTC beside five to twelve
other one-thread simulations; read from each run's printed figures and its loop_trace.txt:

| N | lock_cycles | last-10 error | final code mean | preset - final | min_phase_pct | wall, CPU |
|---|---|---|---|---|---|---|
| 8 | 55 (at most 50) | locked | 8.23 | 0.75 | 42.09 | 19.4 min, 1155 s |
| 9 | 63 (at most 50) | locked | 11.10 | 1.90 | not printed | 13.5 min, 751 s |
| 10 | not locked | 28.52 ps | 15.05 | 1.95 | 41.60 | 21.5 min, 1226 s |

What the traces show:
- The acquisition: from the quarter-period start the injected cycle's error falls from +310..+400 ps to zero in
  some 20 reference cycles (the code stepping down 2-4 from the preset), then a bang-bang swing of some 25-40
  cycles about it, as in the runs of de206cc but with a third of their size at N = 8 and 9 (about +-20 ps).
- At N = 10 the loop settles with the code on 15 for 16 cycles before standby, EARLY mostly 1, the injected cycle
  -20 to -28 ps and each free cycle 2.7 ps long: the quantizer flips where the injected error is some -25 ps,
  not at zero (the injection bench's flip, one injection from a free ring, has e = -4.4 ps at tt). Why the loop's
  flip differs was not traced; one candidate is the ring's cycles after each injection, 7-8 ps longer than the
  free ring's on the injection bench (docs/injection.md), which the bench's free ring before its one injection
  does not have. The same offset makes the presets' lock code 1.9-2 codes above the loop's settled code at
  N = 9 and 10.
- Each run takes about twice the CPU time of the runs of de206cc (533-598 s at N = 8 and 10): the DAC's 32 tap
  gates and its predecoder, and the generator's l = 0.5 copies, are more devices in every time step.

## The clean-clone CI run of 2016c78

`CI=true bash .ci/run` on a fresh clone of commit 2016c78 (make test; 8 cores, empty HOME; the drawn ring's merged
extraction, the other blocks schematics; docs/ci.md, The runs). The first whole run with the delta-sigma modulator on
the integrator's next value (commit 4a65497: a sample moves the DAC code at the next reference edge, one edge sooner
than before; docs/logic.md) and the per-cycle trace. The loop bench's figures, from each run folder's command.log:

| run | lock_cycles | largest injected-cycle error, last 10 cycles before standby (ps) | dj_pp_ps | min_phase_pct | relock_cycles | refloss_cycles | holdover_pct | preset - final code |
|---|---|---|---|---|---|---|---|---|
| tt, N = 8 | not locked | 26.01 | | 39.77 | | 3.731 | 1.385 | 2.25 |
| tt, N = 9 | not locked | 29.81 | | (not read at N = 9) | | | | 1.5 |
| tt, N = 10 | not locked | 72.51 | | 27.75 | | 3.705 | 1.013 | 1.85 |
| ss, N = 8 | not locked | 66.40 | | 6.19 | 12 | 3.940 | 0.196 | 1.25 |
| ss, N = 10 | 44 | | 10.71 | 16.56 | | 3.067 | 1.102 | 2.0 |
| ff, N = 8 | 55 | | | 33.07 | | 3.696 | 0.501 | 0.8 |
| ff, N = 10 | 63 | | | 41.59 | | 3.685 | 0.809 | 1.7 |

Against the clean-clone CI run of f0494cc (the modulator's register still in the path), where no run locked: the
loop now locks at ss, N = 10 within lock_corners' 50 cycles and at ff, N = 8 and 10 after it; at tt the error over the
last 10 cycles is smaller at N = 8 and 9 (26.0 and 29.8 against 32.8 and 40.3 ps) and larger at N = 10 (72.5
against 54.6 ps). power_mw is printed only at ss, N = 10 (3.27 mW; the row is read at tt, N = 10). The agreement
bench's transistor loop locked before its kick at ss (44 cycles) but the kick's response (a peak of 2.19 ps against a
baseline spread of 1.11 ps) was too small to be read as a step; at tt and ff it was not locked before the kick.

min_phase at ss, N = 8 fell to 6.19 % (21.69 % in the run of f0494cc): a CKOUT high phase of 77.4 ps at 1206.09 ns,
four reference cycles after INJ rose again on the wake (INJ at 1170.36 ns): the ring's rise at 1205.709 ns fell again
at 1206.019 ns, the reference (its source edge at 1205.23 ns) having come on the window's early side, where it takes
back the RING rise in flight (docs/injection.md; docs/failures/loop-wake-early-reference-runt.md). Read from the run
folder's loop.txt (CKOUT, RING, REF, EN, RUN, INJ), not traced further.
