# CI's time: where it goes, and what was cut

CI (`.ci/run`, on a clean clone, empty HOME) installs what the project uses and runs the README's test command,
`make test`: the Verilator library of the logic for d_cosim, Verilator lint, the Icarus tests, the reset test, the
Python unit tests, the ring's GDS, then `make signoff`: `signoff run signoff/mdll.toml` and
`signoff run signoff/ring.toml`, each whole, and signoff/pending. CI is cut off at 7200 s; the aim is 1800 s and the
bound this project holds itself to is 2700 s on 8 cores (a later machine may have fewer: nproc).

The clean-clone runs on record, their wall times and where the time went: the section "The runs" below.

## How the work is scheduled (make signoff)

- **Both configurations at once.** The drawn ring's run (DRC in KLayout and Magic, Magic's extraction, Netgen, six
  short ring runs on the extracted netlist, its layout fault) starts in the background beside the IP's and is waited
  for at the end: it adds nothing to the wall time. Each prints into its own log (build/signoff_ring.log is printed
  when it is done).
- **SIGNOFF_JOBS = 3 x nproc** for the IP's run (24 on 8 cores). signoff starts that many of its specification runs
  at once: all 41 of them (6 band runs, 7 loop runs, 3 model runs, 3 agreement runs, 20 duty samples, the logic
  bench, the flow) on 8 cores, in the order of the limits' rows, so the longest runs (the loop's) start at once
  and no core idles while work waits. In its faults' part signoff gives each of the three [[fault]] entries
  `SIGNOFF_JOBS / 3` cores (`-j`: 8 on 8 cores), so the band fault's six band runs and the capacitor fault's three
  model runs all run at once; with the default `-j` (the cores) each fault had 2, and the band fault took three
  rounds of band runs one after the other (the clean-clone run of 9b22ffd: 2594 s in the faults' part).
- **Memory.** A deck keeps only the vectors it writes (`save` before its transient): ngspice keeps every node and
  branch of the core otherwise, some 0.8 GB for a band deck and 2.2 GB for the loop's main run by the end, and some
  40 ngspice at once would not fit in the machine's 24 GB. With `save`, a band deck peaks at 0.41 GB (tt -40 C).
- **Budgets.** With every run started at once a heavy bench runs at a fifth to a third of its idle speed until the
  lighter ones finish, so each bench's `minutes` in signoff/mdll.toml (and each deck's own time-out in the benches)
  is set to catch a hung run, not a slow one: 90-100 minutes for the simulation benches, 60 for the flow. A run
  that beside other heavy jobs had passed its old budget (docs/failures/ci-overload-timeouts.md) no longer fails.

The machine: 8 vCPUs, and eight busy ones do the work of about 4.8 idle ones (the loop bench's probe deck, 54 s
alone, 88-94 s each with eight copies at once: docs/loop.md), so CI's time is set by the sum of its simulations
over about 4.8, and by its longest run under load, not by its longest run alone.

## The step rules, printed and met

The rules (shared notes, toolchain): trap integration; at least 50 time points a ring cycle wherever a frequency,
a period or a phase is read, and 200 where jitter is read. Each bench counts them from its own run's time points
(the points between two rising edges of the ring, every cycle of a read window) and prints the least; below the
rule the bench fails (a command bench exits non-zero; a deck prints no figure).

| bench | read windows | figure printed | rule |
|---|---|---|---|
| loop (benches/loop.py) | from the first injection to the end (lock, min_phase, relock, holdover); the probe from RUN's rise; the det_jitter window when dj_pp_ps is printed | steps_per_cycle_min, probe_steps_per_cycle_min, dj_steps_per_cycle_min | 50, 50, 200 |
| bands (benches/bands.py) | every band's two windows, both codes | steps_per_cycle_min | 50 |
| model (benches/modelbench.py, model/jitter.py) | each tune and start deck's windows; the jitter estimate's frequency and ISF runs | steps_per_cycle_min, jitter_freq_steps_per_cycle_min, jitter_isf_steps_per_cycle_min | 50 |
| duty (benches/duty.sp) | the 20 cycles of CKOUT and RING read | steps_per_cycle_min | 50 |
| ring (benches/ring_alone.sp, signoff/ring.toml) | the eight periods read | steps_per_cycle_min | 50 |

Before this, the det_jitter window ran at 51-70 points a cycle (it passed only because dj_pp_ps is never printed
while the loop does not lock), the band bench read band 31 at code 31 with 28 (ff -40 C) to 47 points a cycle, and
the jitter estimate's frequency probes band 28 with 46.

## The step pacer

ngspice cannot change its largest step during a run, and a PULSE or PWL source's breakpoints stop the XSPICE
co-simulation ('Timestep too small': docs/failures/rtl-cosim-breakpoints.md), so a deck that needs fine steps in
some spans and not in others gets them from a pacer: bench-side B-sources across their own capacitors, connected
to nothing else (numerical devices of the bench, not part of the IP), whose charges' truncation error holds
ngspice's step near a set value wherever their smooth tanh gate is on; elsewhere the deck's largest step and the
error control of the circuit itself set the step. Measured on toy decks (`ngspice -b`, trap, one thread; with an
XSPICE device in the deck, where ngspice lowers trtol to 1):

| pacer | step in its window | rejected steps | note |
|---|---|---|---|
| sin and cos on 1 pF each | mean 0.0505 / f, largest 0.066 / f | 27-35 % | the step follows the phase of the sine; on the loop's probe deck 1840 rejected of 6800 |
| three phases (0, 120, 240 degrees) on 1 aF each, 3 kV | mean 0.102 / f, within 3 % of it | 0.5 % | the charge stays under ngspice's chgtol, so the tolerance does not follow the sine; the same probe deck: 242 rejected, 18846 Newton iterations against 23681, CPU 79.5 against 94.0 s, the same 58 points in the fewest ring cycle |
| three phases, at 300 V or less | no effect | | below some 3e-16 C the pacer does not reach the error control: gate it to nothing, not to a small amplitude |

At the band bench's trtol of 7 (no XSPICE device) the three-phase pacer on 1 pF holds the step near 0.128 / f
(docs/bands.md).

## The faults, each on the shortest bench that catches it

signoff's faults part runs after its specification part, and reruns, in a patched copy of the project, the check
each [[fault]] names. Aimed at a specification row, a fault reruns every run of the row's bench: the band fault's
six band runs (12 ngspice) and the capacitor fault's three model runs, beside the watchdog fault's logic bench,
took 1313 s of the clean-clone run of 05d82a5 (2594 s in that of 9b22ffd). Each circuit fault is now caught by a
block check that measures the very transfer the slip breaks, in seconds, at tt (`command` and `says` in
signoff/mdll.toml):

| fault | its check | clean (tt, ss, ff) | with the fault (tt) | wall alone |
|---|---|---|---|---|
| band_bit4_weight | benches/bank.py: the band bank alone, each bit's switched capacitance at 1 GHz (AC), its weight against 2^i, at most 10 % off | weight_err_pct 0.49, 1.34, 0.42 | bit 4 weighs 7.22 units against 16 (54.8 % off): caught | about 10 s |
| dac_filter_cap_small | benches/dacfilter.py: the DAC and bias, a code step 16 to 30 from the operating point, the filter's 10-90 % time constant within 20-120 ns | 51.21, 47.23, 25.61 ns (benches/dac.sp at tt: 51.22) | 7.97 ns: caught | about 9 s |

Runs: `signoff sim signoff/mdll.toml bank --corner C` and `... dacfilter --corner C` on the working tree of
commit e29ac18, and the same in a copy with each patch applied; then signoff's own faults part on that tree
(`signoff run signoff/mdll.toml --only faults`), whose two command faults printed their catches as above. (That
run was stopped after its command faults: with `--only faults` and no specification results at hand, signoff
reruns the whole specification check for the watchdog fault's clean side, which a whole run takes from its
specification part.) The rows these faults were first aimed at miss with them too, as measured before: band_overlap
-17.1 % at tt -40 C (docs/bands.md), cold_start not locked within the 30 us run at tt (the model bench on the
patched copy). The watchdog fault still reruns the logic bench (about 2 minutes); it stays pending, as its row
fails on the clean logic.

## What each bench spends, and what was cut

See "The runs" below: one row per deck of a whole clean-clone run (scripts/ci_jobs.py).

### Tried and not taken

- The model bench's tune decks at a step that follows each band (1/(55 f) of the deck's fastest band): 43 % fewer
  time points in its block decks and 13 % less CPU at tt, but the model's cold start at ss moved from 9.41 us
  (met) to 29.84 us: the model's lock is that brittle to a 0.07 % change of its periods (docs/model.md, The block
  simulations' time steps). The tune decks keep their 10 ps.
- ngspice's device bypass (`.option bypass=1`): 12-19 % faster on the loop deck, but ring edges moved by up to
  24 ps and VCTRL by 2.8 mV within 30 ns (docs/loop.md).
- ngspice's trtol kept at 7 with the XSPICE devices (`set xtrtol=7`), and the loop's largest step at T/25: the main
  run stays at its largest step nearly everywhere at T/50, and at T/25 min_phase moved by 4.4 points (docs/loop.md).
- A pilot deck to learn the bands' frequencies before the band bench's runs: 165 CPU s a code, a quarter of a run,
  because the ring's edges cost Newton iterations at any step (docs/bands.md).

## The runs

**Clean-clone run of commit 05d82a5** (`CI=true bash .ci/run` in a fresh clone, empty HOME, 8 cores, nothing else
on the machine; started 19:02:40 UTC): green, both verdicts SIGNOFF OPEN, **5322 s** (88.7 minutes; `CI wall time: 5322 s`); its install, build and tests took about four minutes. The IP's specification check: OPEN, 12 of 22 items passed
(every failing one on signoff/pending), 3969 s; its faults' part (the band fault's six band runs and the capacitor fault's three model runs all at once): OPEN, 2 of 3 (watchdog_tight_ignored pending as before), 1313 s against 2594 s in the run of 9b22ffd; the drawn ring's configuration,
beside it: SIGNOFF OPEN (lvs and spec open as listed), about five minutes. Memory: at most 21.5 GB used of 23.5 (41
ngspice at once in the first 25 minutes, 0.4-0.64 GB each: the kit's models), no process killed.

Where the specification check's 3969 s went (run folders' times; CPU seconds from the loop bench's own log):
- The seven loop runs, started at once at 19:03: their presets (18 open-loop transients, each from its own
  operating point, in three decks) took 25 minutes under the full load (some 330 CPU s a run), their probes 3, and
  their main runs the rest (1030-1273 CPU s each; the last two, ff, ended at about 20:08, when the check ended).
  ff N = 10 locked in 58 cycles (limit 50); every other run not locked, as before.
- The three agreement runs: 50-57 minutes each (their transistors stop at the checkpoint: not locked before
  the kick).
- The six band runs: 26-42 minutes each, their two decks side by side; the three model runs: 42-49 minutes; the
  20 duty samples (4-5 minutes each), the flow (25 minutes) and the logic bench (2 minutes) fitted between.
- The step figures printed: loop 51-65 (ss N = 10 the least, 51: its ring ran fast of nominal), probes 52-65,
  bands 56-57, model 74-94, duty 58, ring (extracted) as printed by its runs.

The sum of the specification check's decks' own wall times, 83428 s, over its 3969 s: some 21 decks running at a
time on average (the sum counts a deck's wall time under load, not its CPU). The critical path is the loop runs: presets, probe and main run one after the other, each under
the whole load until the lighter runs end.

Deck by deck (the specification check's run folders; generated by scripts/ci_jobs.py from
build/signoff/mdll/spec and build/signoff/ring/spec of that clone; span_ns sums a deck's transients, tmax_ps is its
largest step, points the rows it kept, MOSFETs its kit transistors flattened, deck wall s its own time under the
load):

<!-- generated by scripts/ci_jobs.py from /work/ci1/build/signoff/mdll/spec /work/ci1/build/signoff/ring/spec -->
| run folder | wall s | deck | span ns | tmax ps | points | MOSFETs | deck wall s | step figures |
|---|---|---|---|---|---|---|---|---|
| spec/agree/ff | 3443 | agree | 945.4 | 20 | 39121 | 626 | 1093 | - |
| spec/agree/ff | 3443 | presets_coarse | 126 | 20 | 6642 | 628 | 936 | - |
| spec/agree/ff | 3443 | presets_ends | 180 | 20 | 9294 | 628 | 797 | - |
| spec/agree/ff | 3443 | presets_fine | 42 | 20 | 2216 | 628 | 276 | - |
| spec/agree/ff | 3443 | probe | 112 | 20 | 6122 | 626 | 335 | - |
| spec/agree/ss | 2994 | agree | 945.5 | 20 | 33136 | 626 | 1163 | - |
| spec/agree/ss | 2994 | presets_coarse | 126 | 20 | 6615 | 628 | 625 | - |
| spec/agree/ss | 2994 | presets_ends | 180 | 20 | 9288 | 628 | 706 | - |
| spec/agree/ss | 2994 | presets_fine | 28 | 20 | 1470 | 628 | 149 | - |
| spec/agree/ss | 2994 | probe | 112 | 20 | 5670 | 626 | 345 | - |
| spec/agree/tt | 3138 | agree | 945.5 | 20 | 34534 | 626 | 1151 | - |
| spec/agree/tt | 3138 | presets_coarse | 126 | 20 | 6615 | 628 | 692 | - |
| spec/agree/tt | 3138 | presets_ends | 180 | 20 | 9297 | 628 | 711 | - |
| spec/agree/tt | 3138 | presets_fine | 42 | 20 | 2205 | 628 | 215 | - |
| spec/agree/tt | 3138 | probe | 112 | 20 | 5775 | 626 | 363 | - |
| spec/bands/ff_temp_-40 | 2500 | bands_c0 | 766 | 50 | 38205 | 468 | 2373 | steps_per_cycle_min 57 |
| spec/bands/ff_temp_-40 | 2500 | bands_c31 | 766 | 50 | 42258 | 468 | 2495 | steps_per_cycle_min 57 |
| spec/bands/ff_temp_125 | 2250 | bands_c0 | 766 | 50 | 31584 | 468 | 2008 | steps_per_cycle_min 56 |
| spec/bands/ff_temp_125 | 2250 | bands_c31 | 766 | 50 | 39067 | 468 | 2241 | steps_per_cycle_min 56 |
| spec/bands/ss_temp_-40 | 1631 | bands_c0 | 766 | 50 | 20825 | 468 | 1563 | steps_per_cycle_min 56 |
| spec/bands/ss_temp_-40 | 1631 | bands_c31 | 766 | 50 | 23149 | 468 | 1623 | steps_per_cycle_min 56 |
| spec/bands/ss_temp_125 | 1577 | bands_c0 | 766 | 50 | 19232 | 468 | 1348 | steps_per_cycle_min 56 |
| spec/bands/ss_temp_125 | 1577 | bands_c31 | 766 | 50 | 23678 | 468 | 1569 | steps_per_cycle_min 56 |
| spec/bands/tt_temp_-40 | 2084 | bands_c0 | 766 | 50 | 28459 | 468 | 1996 | steps_per_cycle_min 56 |
| spec/bands/tt_temp_-40 | 2084 | bands_c31 | 766 | 50 | 31495 | 468 | 2079 | steps_per_cycle_min 56 |
| spec/bands/tt_temp_125 | 1904 | bands_c0 | 766 | 50 | 24561 | 468 | 1637 | steps_per_cycle_min 56 |
| spec/bands/tt_temp_125 | 1904 | bands_c31 | 766 | 50 | 30504 | 468 | 1897 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_1 | 309 | run | 9 | 10 | 3677 | 488 | 309 | steps_per_cycle_min 58 |
| spec/duty/tt_sample_10 | 317 | run | 9 | 10 | 3652 | 488 | 317 | steps_per_cycle_min 55 |
| spec/duty/tt_sample_11 | 264 | run | 9 | 10 | 3671 | 488 | 264 | steps_per_cycle_min 57 |
| spec/duty/tt_sample_12 | 251 | run | 9 | 10 | 3636 | 488 | 251 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_13 | 259 | run | 9 | 10 | 3668 | 488 | 259 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_14 | 258 | run | 9 | 10 | 3680 | 488 | 258 | steps_per_cycle_min 59 |
| spec/duty/tt_sample_15 | 260 | run | 9 | 10 | 3672 | 488 | 260 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_16 | 255 | run | 9 | 10 | 3680 | 488 | 255 | steps_per_cycle_min 57 |
| spec/duty/tt_sample_17 | 237 | run | 9 | 10 | 3652 | 488 | 237 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_18 | 242 | run | 9 | 10 | 3667 | 488 | 242 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_19 | 245 | run | 9 | 10 | 3663 | 488 | 245 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_2 | 320 | run | 9 | 10 | 3677 | 488 | 320 | steps_per_cycle_min 58 |
| spec/duty/tt_sample_20 | 246 | run | 9 | 10 | 3669 | 488 | 246 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_3 | 304 | run | 9 | 10 | 3657 | 488 | 304 | steps_per_cycle_min 55 |
| spec/duty/tt_sample_4 | 315 | run | 9 | 10 | 3661 | 488 | 315 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_5 | 298 | run | 9 | 10 | 3658 | 488 | 298 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_6 | 317 | run | 9 | 10 | 3647 | 488 | 317 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_7 | 304 | run | 9 | 10 | 3640 | 488 | 304 | steps_per_cycle_min 55 |
| spec/duty/tt_sample_8 | 314 | run | 9 | 10 | 3661 | 488 | 314 | steps_per_cycle_min 56 |
| spec/duty/tt_sample_9 | 307 | run | 9 | 10 | 3644 | 488 | 307 | steps_per_cycle_min 55 |
| spec/flow/tt | 1476 | (no transient deck) | | | | | | - |
| spec/logic/tt | 118 | (no transient deck) | | | | | | - |
| spec/loop/ff_nsel_10 | 3968 | loop | 1538 | 250 | 80222 | 626 | 1791 | probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| spec/loop/ff_nsel_10 | 3968 | presets_coarse | 126 | 20 | 6642 | 628 | 926 | probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| spec/loop/ff_nsel_10 | 3968 | presets_ends | 180 | 20 | 9294 | 628 | 802 | probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| spec/loop/ff_nsel_10 | 3968 | presets_fine | 42 | 20 | 2216 | 628 | 268 | probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| spec/loop/ff_nsel_10 | 3968 | probe | 112 | 250 | 2684 | 626 | 177 | probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| spec/loop/ff_nsel_8 | 3911 | loop | 1538 | 250 | 72165 | 626 | 1744 | probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| spec/loop/ff_nsel_8 | 3911 | presets_coarse | 126 | 20 | 6642 | 628 | 952 | probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| spec/loop/ff_nsel_8 | 3911 | presets_ends | 180 | 20 | 9318 | 628 | 802 | probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| spec/loop/ff_nsel_8 | 3911 | presets_fine | 42 | 20 | 2220 | 628 | 260 | probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| spec/loop/ff_nsel_8 | 3911 | probe | 112 | 250 | 2335 | 626 | 148 | probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| spec/loop/ss_nsel_10 | 3551 | loop | 1538 | 250 | 73303 | 626 | 1858 | probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| spec/loop/ss_nsel_10 | 3551 | presets_coarse | 126 | 20 | 6615 | 628 | 645 | probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| spec/loop/ss_nsel_10 | 3551 | presets_ends | 180 | 20 | 9288 | 628 | 721 | probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| spec/loop/ss_nsel_10 | 3551 | presets_fine | 28 | 20 | 1470 | 628 | 149 | probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| spec/loop/ss_nsel_10 | 3551 | probe | 112 | 250 | 2496 | 626 | 173 | probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| spec/loop/ss_nsel_8 | 3408 | loop | 1538 | 250 | 57593 | 626 | 1717 | probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| spec/loop/ss_nsel_8 | 3408 | presets_coarse | 126 | 20 | 6615 | 628 | 651 | probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| spec/loop/ss_nsel_8 | 3408 | presets_ends | 180 | 20 | 9288 | 628 | 679 | probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| spec/loop/ss_nsel_8 | 3408 | presets_fine | 42 | 20 | 2205 | 628 | 204 | probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| spec/loop/ss_nsel_8 | 3408 | probe | 112 | 250 | 2081 | 626 | 152 | probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| spec/loop/tt_nsel_10 | 3686 | loop | 1538 | 250 | 75500 | 626 | 1896 | probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| spec/loop/tt_nsel_10 | 3686 | presets_coarse | 126 | 20 | 6615 | 628 | 698 | probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| spec/loop/tt_nsel_10 | 3686 | presets_ends | 180 | 20 | 9297 | 628 | 710 | probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| spec/loop/tt_nsel_10 | 3686 | presets_fine | 42 | 20 | 2205 | 628 | 208 | probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| spec/loop/tt_nsel_10 | 3686 | probe | 112 | 250 | 2550 | 626 | 170 | probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| spec/loop/tt_nsel_8 | 3612 | loop | 1538 | 250 | 64950 | 626 | 1856 | probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| spec/loop/tt_nsel_8 | 3612 | presets_coarse | 126 | 20 | 6615 | 628 | 696 | probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| spec/loop/tt_nsel_8 | 3612 | presets_ends | 180 | 20 | 9288 | 628 | 685 | probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| spec/loop/tt_nsel_8 | 3612 | presets_fine | 42 | 20 | 2205 | 628 | 214 | probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| spec/loop/tt_nsel_8 | 3612 | probe | 112 | 250 | 2191 | 626 | 157 | probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| spec/loop/tt_nsel_9 | 3228 | loop | 801.5 | 250 | 40030 | 626 | 1453 | probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| spec/loop/tt_nsel_9 | 3228 | presets_coarse | 126 | 20 | 6615 | 628 | 678 | probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| spec/loop/tt_nsel_9 | 3228 | presets_ends | 180 | 20 | 9288 | 628 | 714 | probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| spec/loop/tt_nsel_9 | 3228 | presets_fine | 42 | 20 | 2205 | 628 | 211 | probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| spec/loop/tt_nsel_9 | 3228 | probe | 112 | 250 | 2366 | 626 | 168 | probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| spec/model/ff | 2918 | dac | 2300 | 500 | 4701 | 628 | 430 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | start | 37 | 10 | 3763 | 628 | 92 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c0_0 | 22 | 10 | 2245 | 628 | 122 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c0_11 | 22 | 10 | 2245 | 628 | 54 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c0_31 | 22 | 10 | 2245 | 628 | 118 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c16_0 | 134 | 10 | 13619 | 628 | 1202 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c16_16 | 134 | 10 | 13619 | 628 | 874 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c16_24 | 134 | 10 | 13619 | 628 | 864 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c16_8 | 134 | 10 | 13619 | 628 | 1193 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c31_0 | 22 | 10 | 2245 | 628 | 121 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c31_11 | 22 | 10 | 2245 | 628 | 61 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | sweep_c31_31 | 22 | 10 | 2245 | 628 | 132 | steps_per_cycle_min 55 |
| spec/model/ff | 2918 | tspc | 115 | 5 | 87849 | 54 | 114 | steps_per_cycle_min 55 |
| spec/model/ss | 2539 | dac | 2300 | 500 | 4695 | 628 | 187 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | start | 37 | 10 | 3763 | 628 | 151 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c0_0 | 22 | 10 | 2245 | 628 | 139 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c0_30 | 22 | 10 | 2245 | 628 | 112 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c0_31 | 22 | 10 | 2245 | 628 | 136 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c16_0 | 134 | 10 | 13619 | 628 | 1038 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c16_16 | 134 | 10 | 13619 | 628 | 762 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c16_24 | 134 | 10 | 13619 | 628 | 790 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c16_8 | 134 | 10 | 13619 | 628 | 1034 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c31_0 | 22 | 10 | 2245 | 628 | 112 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c31_30 | 22 | 10 | 2245 | 628 | 112 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | sweep_c31_31 | 22 | 10 | 2245 | 628 | 116 | steps_per_cycle_min 94 |
| spec/model/ss | 2539 | tspc | 115 | 5 | 87819 | 54 | 112 | steps_per_cycle_min 94 |
| spec/model/tt | 2611 | dac | 2300 | 500 | 4700 | 628 | 175 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | start | 37 | 10 | 3763 | 628 | 142 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c0_0 | 22 | 10 | 2245 | 628 | 122 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c0_24 | 22 | 10 | 2245 | 628 | 114 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c0_31 | 22 | 10 | 2245 | 628 | 126 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c16_0 | 134 | 10 | 13619 | 628 | 1089 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c16_16 | 134 | 10 | 13619 | 628 | 831 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c16_24 | 134 | 10 | 13619 | 628 | 832 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c16_8 | 134 | 10 | 13619 | 628 | 1096 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c31_0 | 22 | 10 | 2245 | 628 | 103 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c31_24 | 22 | 10 | 2245 | 628 | 108 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | sweep_c31_31 | 22 | 10 | 2245 | 628 | 109 | steps_per_cycle_min 74 |
| spec/model/tt | 2611 | tspc | 115 | 5 | 87843 | 54 | 114 | steps_per_cycle_min 74 |
| spec/ring/ff_temp_-40 | 925 | run | 48 | 10 | 4816 | 416 | 924 | steps_per_cycle_min 69 |
| spec/ring/ff_temp_125 | 799 | run | 48 | 10 | 4816 | 416 | 798 | steps_per_cycle_min 74 |
| spec/ring/ss_temp_-40 | 818 | run | 48 | 10 | 4816 | 416 | 818 | steps_per_cycle_min 119 |
| spec/ring/ss_temp_125 | 776 | run | 48 | 10 | 4816 | 416 | 776 | steps_per_cycle_min 115 |
| spec/ring/tt_temp_-40 | 843 | run | 48 | 10 | 4816 | 416 | 843 | steps_per_cycle_min 89 |
| spec/ring/tt_temp_125 | 789 | run | 48 | 10 | 4816 | 416 | 788 | steps_per_cycle_min 91 |

Sum of the decks' own wall times: 83428 s.


**Earlier runs, for comparison:** the clean-clone run of commit 9b22ffd (the same benches before these changes, the
two configurations one after the other, signoff's default -j): 8824 s, specification check 5920 s, faults 2594 s
(the band fault's six band runs in three rounds). bf8ccba (without the flow, the duty bench and the ring's
configuration): 5183 s.
