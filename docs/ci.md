# CI's time: where it goes, and what was cut

*Commits named here that main's history does not hold (9b22ffd) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

CI (`.ci/run`, on a clean clone, empty HOME) installs what the project uses and runs the README's test command,
`make test`: the Verilator library of the logic for d_cosim, Verilator lint, the Icarus tests, the reset test, the
Python unit tests, the ring's GDS, then `make signoff`: `signoff run signoff/mdll.toml` and
`signoff run signoff/ring.toml`, each whole, and signoff/pending. CI is cut off at 7200 s; the aim is 1800 s and the
bound this project holds itself to is 2700 s on 8 cores (a later machine may have fewer: nproc).

The clean-clone runs on record, their wall times and where the time went: the section "The runs" below.

## How the work is scheduled (make signoff)

- **Both configurations at once.** The drawn ring's run (DRC in KLayout and Magic, Magic's extraction, Netgen, six
  short ring runs on the extracted netlist, its layout fault) starts in the background beside the IP's, with
  `-j 2` (two ring runs at a time: six at once, 0.64 GB each, left 0.35 GB of the machine's memory free at the
  start of the run of a1f53d3), and is waited for at the end. Each prints into its own log (build/signoff_ring.log
  is printed when it is done).
- **SIGNOFF_JOBS: three times the cores, or what the memory holds** (scripts/signoff_jobs.py): the smaller of
  3 x the cores and (MemTotal - 2.3 GB) / 1.6 GB, 1.6 GB being a band run's two decks side by side (0.80 GB each at
  the operating point on this tree) and 2.3 GB the drawn ring's run beside and the benches' Python: 13 on this
  machine's 8 cores and 24 GB. Until this tree it was 3 x the cores (24), chosen when a deck took 0.3-0.4 GB; with
  the DAC's decoder in every core deck (some 440 transistors, about 1 MB of model cards each) 24 runs were 35
  ngspice of 0.62-0.78 GB, and the clean-clone run of c7075bf thrashed and was stopped after 65 minutes
  (docs/failures/ci-memory-jobs.md). signoff starts SIGNOFF_JOBS of its 41 specification runs at once, in the
  order of the locked limits' rows: the 6 band runs, the 7 loop runs, the 3 model runs, the 3 agreement runs, then
  the 20 duty samples, the logic bench and the flow. The order is the locked file's and cannot be changed here: at
  13 the six band runs and the seven loop runs start at the first second, and the model and agreement runs take the
  places of the band runs as they end; the short runs fill the places the long ones free. MemTotal is a capacity,
  not a load: the schedule is the same from run to run on one machine. Since commit bdc31df the DAC has 259
  transistors (451 before): a loop bench's presets deck stood at 0.60 GB resident 35 s into its run (ps, tt, N =
  10); the 1.6 GB a band run was not measured again and stays.
- **One priority for every process, no choice from the load.** Every bench and every ngspice runs at the same
  priority, and no bench chooses a parallelism, an order or a span from the machine's load (tests/test_schedule.py
  holds both): the model bench runs its block simulations BLOCK_JOBS = 2 at a time always (until commit 106261b it
  took 4 when the one-minute load average left four idle cores, so its schedule moved from run to run), and the
  band and model benches no longer step aside. Until 106261b they ran at nice 10 beside the closed-loop runs at
  nice 0 (docs/failures/ci-chains-starved.md gave the reason: the closed-loop chains had starved under an equal share
  in a stopped run of a1f53d3); on a host some 35 % slower than the developers' (the clean-clone run of 2cc74c2 at
  design review) those benches then got almost no CPU until the closed-loop runs ended 56-85 minutes in, and four of
  the six band runs hit their decks' own 85-minute time-out: SIGNOFF FAIL (docs/failures/ci-priority-starved.md).
  Under one priority a run can be slow on a slow host but not starved, and every run's time-out is the budget
  below.
- **Faults on block checks.** signoff's faults' part runs after its specification part. Each circuit fault is now
  caught by a block check of seconds (section "The faults" below), so the part is the watchdog fault's logic
  bench and four short commands; aimed at rows, the band fault reran all six band runs and the capacitor fault
  the three model runs (1313 s in the run of 05d82a5, 2594 s in that of 9b22ffd).
- **Memory.** A deck keeps only the vectors it writes (`save` before its transient): ngspice keeps every node and
  branch of the core otherwise, some 0.8 GB for a band deck and 2.2 GB for the loop's main run by the end, and some
  40 ngspice at once would not fit in the machine's 24 GB. With `save`, a band deck peaked at 0.41 GB (tt -40 C)
  before the DAC's decoder; on this tree it is 0.80 GB at its operating point, most of it the kit's model cards, one
  copy a transistor instance (docs/failures/ci-memory-jobs.md), so `save` no longer bounds a deck: SIGNOFF_JOBS does.
- **Budgets.** Every run shares the cores with some 25 others until near the end of the check, so each bench's
  `minutes` in signoff/mdll.toml is 110 for the band, loop, agreement and model benches and the flow (until commit
  0f0d94d: 90, 100, 90, 90 and 60), and a deck's own time-out in the benches (mdllbench.DECK_MINUTES) is 110, never
  under the bench's budget (85 before, under the band bench's 90: the time-out, not the budget, ended the band runs
  of the failed run). A budget turns a hung run into a failed check whose report still prints before CI's own
  cut-off at 120 minutes (the build before the check and the faults' part after it take a few minutes), and it is
  as long as that allows, so that a host slower than this one is failed by no time-out while every run shares the
  cores: the clean-clone run is held to 60 % of it (66 minutes) for every run, so a host 1.67 times slower still
  ends every run inside its budget (CI's own 7200 s bind first there). The runs' table below gives each run's
  start, end and CPU.
- **The report whatever the verdicts.** make signoff prints the IP's log as it runs, then the drawn ring's log, both
  verdict lines and signoff/pending, and only then exits (non-zero unless each verdict is SIGNOFF PASS or OPEN). Until
  commit bd7c144 a failing `signoff run ... | tee` stopped the recipe under pipefail before any of them was printed.
- **CPU seconds a run.** Every command bench writes `bench cpu: X s` into its run folder's bench_cpu.txt at its
  end under signoff (mdllbench.cpu_line: the bench's process and every child it waited for; a file, not the output,
  whose last line on a failure is the bench's reason: docs/failures/ci-cpu-line-hid-fault-reason.md), and
  `scripts/ci_jobs.py --schedule 8` reads them into the runs' table with each run's start and end from its folder's
  files; decks that signoff runs itself (the duty samples, the drawn ring's runs) write no CPU seconds (ngspice's
  own time lines are wall time).

The machine: 8 vCPUs. Two measurements of what they deliver at once, on different decks: the loop bench's probe
deck (the logic co-simulated), 54 s alone, took 88-94 s each with eight copies at once (docs/loop.md: about 4.8
idle copies' worth); the duty bench's deck of tt sample 1 (no co-simulation; `ngspice -b` on copies of the run of
4a6f983's deck, each in its own folder, on the otherwise idle machine after that run), 61-66 s alone, gave 3.7,
7.0, 7.8, 6.9 and 6.9 idle copies' worth with 4, 8, 12, 16 and 24 copies at once (the CPU seconds of a copy 61, 63,
61, 70 and 70). So CI's time is set by the sum of its simulations over some 5 to 7.8, and by its longest run under
load, not by its longest run alone.

## The step rules, printed and met

The rules (shared notes, toolchain): trap integration; at least 50 time points a ring cycle wherever a frequency,
a period or a phase is read, and 200 where jitter is read. Each bench counts them from its own run's time points
(the points between two rising edges of the ring, every cycle of a read window) and prints the least; below the
rule the bench fails (a command bench exits non-zero; a deck prints no figure).

| bench | read windows | figure printed | rule |
|---|---|---|---|
| loop (benches/loop.py) | from the first injection to the end (lock, min_phase, relock, holdover); the probe from RUN's rise; the CKOUT periods that dj_pp_ps reads, each from its rising edge to the next (measure.period_spread), when dj_pp_ps is printed | steps_per_cycle_min, probe_steps_per_cycle_min, dj_steps_per_cycle_min | 50, 50, 200 |
| bands (benches/bands.py) | every band's two windows, both codes | steps_per_cycle_min | 50 |
| model (benches/modelbench.py, model/jitter.py) | each tune and start deck's windows; the jitter estimate's frequency and ISF runs (the ISF runs read a phase, each kick's edge shift, not a jitter from periods: rule 50) | steps_per_cycle_min, jitter_freq_steps_per_cycle_min, jitter_isf_steps_per_cycle_min (printed as figures; the estimate fails below its rule) | 50 |
| duty (benches/duty.sp) | the 20 cycles of CKOUT and RING read; each band probe's read period | steps_per_cycle_min, probe_steps_per_cycle_min | 50, 50 |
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

Cut since the run of 05d82a5, each measured on one bench at one corner against the unchanged bench beside it
(the figures: the docs named):

| bench | what changed | CPU before / after (alone or side by side) | figures |
|---|---|---|---|
| the faults' part | the two circuit faults on block checks of seconds (benches/bank.py, benches/dacfilter.py) | six band runs and three model runs / four runs of some 10 s | every fault caught as before, the watchdog fault pending as before |
| agree (docs/model.md) | the phase probe and the closed-loop deck paced as the loop bench's; the run stops at the first cycle outside 15 ps of the ten before the kick; steps_per_cycle_min and probe_steps_per_cycle_min printed and held to 50 | tt: probe 105.9 / 55.5 s, closed loop 719 / 628 s, the bench 1130 / 1030 s | the same decision (not locked before the kick), the same presets and first injected edge within 9.7 ps |
| loop presets (docs/loop.md) | a bisection over the bands at code 16 (the same pair of bands as the survey of every fourth band), a step that follows each point's band (at least 50 points a cycle, printed as presets_steps_per_cycle_min; before, 29-51), every point in one interactive ngspice (the kit's models read once) | ff N = 8 338.6 / 272.1 s, ss N = 10 249.7 / 160.1 s | the same band and preset code at all ten (corner, N) pairs; the loop run at tt N = 10 equal to every printed digit |
| jitter estimate (docs/jitter.md) | a band search of short runs, half the kicks, shorter kicked and free runs, fewer decks | tt: 1151 / 721 s | jitter_ps 24.4816 / 24.4803 |
| make signoff | the band and model benches step aside for the closed-loop runs; the drawn ring's configuration with -j 2 | (wall time only) | every deck the same |
| loop and agreement presets (docs/loop.md, The presets' end points) | the settled end points at code 16 and the end of the DAC's range on the target's side, four points, not six | ff N = 10 presets_ends: 266.2 s for six (CI's load) / 176.4 s for four (alone beside two runs) | the same points to every printed digit, the same band, lock code and preset code |
| duty (docs/duty.md) | band 31's probe stops at 5.6 ns instead of 9, band 15's after 4.6 of band 31's periods; the settling before the read 9 ns instead of 10; the VDD-only operating point dropped | tt, 4 samples side by side at -j 1: 185.0 / 158.0 s (-14.6 %), 17 % fewer time points | each sample's duty_pct within a third of the step's own error (the unchanged deck at a 5 ps step) |

### Tried and not taken

- The band bench with each band change placed by its deck's script (windows of three periods, the next change
  1.5 periods after the read): 11 % less CPU at tt -40 C and 16 % at ff -40 C with the read still 16 ns after each
  change, 30-36 % with the read 8-10 ns after it; but a band's frequency remembers how long the bands before it
  lasted and at which phase of the ring they changed, so every such schedule moved the figures by up to 0.3-0.5 %,
  more than the step's own error (docs/bands.md; docs/failures/bands-dwell-memory.md). The bench keeps its 22 ns
  slots.
- The presets' settled end points at 20 ns instead of 30: every band and preset code kept, but lock codes moved
  by up to 0.043 (tt N = 8 to 17.0017, at the edge of its preset code) (docs/loop.md).

- The model bench's tune decks at a step that follows each band (1/(55 f) of the deck's fastest band): 43 % fewer
  time points in its block decks and 13 % less CPU at tt, but the model's cold start at ss moved from 9.41 us
  (met) to 29.84 us: the model's lock is that brittle to a 0.07 % change of its periods (docs/model.md, The block
  simulations' time steps). The tune decks keep a fixed step (10 ps then; 8 ps since commit c4155f1, benches/modelbench.py TUNE_TMAX). Tried again at commit 2def2a6 (docs/model.md, Tried
  again): the ss bench's CPU 970 against 705 s side by side, and the cliff found (isolated delta-sigma toggles near a
  whole DAC code, docs/failures/model-lock-code-fraction.md); its repair in the logic, the delta-sigma on both REF
  edges, missed the stock flow's setup at the DAC pins (docs/failures/logic-dsm-kick-adder.md), so not taken.
- ngspice's device bypass (`.option bypass=1`): 12-19 % faster on the loop deck, but ring edges moved by up to
  24 ps and VCTRL by 2.8 mV within 30 ns (docs/loop.md).
- The band bench's step, tolerances and device bypass (docs/bands.md, commit 106261b and copies, tt -40 C): a band's
  frequency is good to about 0.16 % (the unchanged bench against itself at 80 points a cycle); each time point costs
  4.4-4.7 Newton iterations set by the ring's edges, not by the step, so shorter fine-step margins, a coarser step
  where nothing is read, whole-period windows and looser tolerances saved no iterations; bypass saved 22 % of the
  CPU and moved bands by up to 0.29 % (with reltol 1e-4 the saving was gone and bands still moved 0.18-0.31 %);
  each band's settling at code 0 takes 5.8-10.8 ns at tt -40 C and 14-17 ns at ss 125 C, so shorter slots were
  not run. The band bench is unchanged: 594, 1082 and 668 CPU s alone at tt -40, ff -40 and ss 125 C.
- ngspice's trtol kept at 7 with the XSPICE devices (`set xtrtol=7`), and the loop's largest step at T/25: the main
  run stays at its largest step nearly everywhere at T/50, and at T/25 min_phase moved by 4.4 points (docs/loop.md).
- A pilot deck to learn the bands' frequencies before the band bench's runs: 165 CPU s a code, a quarter of a run,
  because the ring's edges cost Newton iterations at any step (docs/bands.md).

## The runs

In short, newest first (each run is described below); every one before 2016c78 is over the 3600 s this project
holds itself to (signoff/pending, ci_time: docs/attempts/ci_time-1.md to -3.md):
- e20e604 (76fca91 with the README's Results, the datasheet and this record regenerated from its run): **2600 s**,
  **green** (`CI=true bash .ci/run` in a fresh clone beside a link to shared/; started 11:12 UTC on 23 December):
  the same verdicts and every figure of signoff's table, faults 3 of 3 in 38 s and 1 of 1; 17,446 CPU s in its 21
  command runs; the last run, the agreement bench at ff, ended 2523 s in (started 858 s in). Under 2700 s in this
  run; the same work took 2600-3759 s over five runs on this machine.
- 76fca91 (fd87000's circuits, benches and logic; the locked limits' new row texts, the row notes of the README's
  and the datasheet's tables, comments and docs): **2784 s**, **green** (`CI=true bash .ci/run` in a fresh clone
  from `git clone -q main`, HOME a new empty folder; started 10:16 UTC on 23 December, nothing else on the
  machine): the same verdicts and rows, every figure of signoff's table to the digit that of bdc31df, faults 3 of 3
  in 36 s and 1 of 1; 19,071 CPU s in its 21 command runs (25,897 in that of fd87000 on the same decks: not traced);
  the last run, the agreement bench at ff, ended 2708 s in (started 942 s in), 41 % of its budget. Within this
  project's 3600 s, over 2700 s by 84 s.
- fd87000 (8350c1e with scripts/gen_dac.py's cells from two helpers, the netlist byte for byte the same): **3759 s**,
  **green** (`CI=true bash .ci/run` in a fresh clone from `git clone -q .`, the shell's own HOME; started 23:51:43 UTC
  on 22 December, nothing else on the machine): the same verdicts and rows, faults 3 of 3 in 40 s; 25,897 CPU s in its
  21 command runs (23,141 and 24,323 in the two runs before on the same work); the last run, the agreement bench at
  ff, ended 3678 s in (started 1322 s in), 56 % of its budget. Over this project's 3600 s: the same work took
  3392-3759 s in three runs, so the bound does not hold from run to run here (signoff/pending, ci_time).
- 8350c1e (bdc31df's circuits, benches and logic; docs, signoff/pending and the datasheet test since): **3392 s**,
  **green**, on the idle machine (started 22:52:42 UTC on 22 December, ended 23:49:14): the same verdicts and rows, every
  loop figure to the digit that of bdc31df, faults 3 of 3 in 45 s; 23,141 CPU s in its 21 command runs; the last run,
  the agreement bench at ff, ended 3302 s in (started 1258 s in), 50 % of its budget. Its 181 s less than bdc31df's
  run on the same work were not traced (the same decks, 1182 CPU s less).
- bdc31df (the DAC's serpentine two-level matrix, 259 transistors against 451: docs/attempts/ci_time-5.md): **3573 s**,
  **green**, on the idle machine: signoff/mdll.toml SIGNOFF OPEN (14 of 22 rows met), faults 3 of 3 in 40 s;
  signoff/ring.toml SIGNOFF PASS, its fault caught. The IP's `signoff run` 3534 s (its specification part 3494 s);
  24,323 CPU s in its 21 command runs (28,740 in that of 6d3f61d); the last run to end, the agreement bench at ff,
  ended 3491 s in (started 1308 s in, when the band runs had freed their slots), 53 % of its 6600 s budget; the last
  loop run (ff, N = 10) 3289 s. Within this project's 3600 s by 27 s, over its next bound of 2700 s. Its runs' table
  below.
- 6d3f61d (3cb9dea with the band_bit4_weight patch mended): **4345 s**, **green**, on the idle machine:
  signoff/mdll.toml SIGNOFF OPEN (14 of 22 rows met, the same figures as 3cb9dea's), faults 3 of 3;
  signoff/ring.toml SIGNOFF PASS, its fault caught. The IP's `signoff run` 4307 s; 28,740 CPU s in its 21 command
  runs; the last loop run (ff, N = 10) ended 3918 s in, 59 % of its 6600 s budget, the agreement run at ff last of
  all at 4238 s (started 1638 s in, 39 %). Over this project's 3600 s: the cut is the DAC's decoder
  (docs/attempts/ci_time-4.md). Its runs' table: `python3 scripts/ci_jobs.py --schedule 8 build/signoff/mdll/spec
  build/signoff/ring/spec` in the clone, not copied here.
- 3cb9dea (SIGNOFF_JOBS from the memory, 13 here; the merged plant of 8455de0): **5565 s**, **red**: signoff/mdll.toml's
  specification part SIGNOFF OPEN (14 of 22 rows met, every failing row on signoff/pending), the drawn ring SIGNOFF
  PASS, but its faults part failed at band_bit4_weight's build (the patched layout refused on this plant:
  docs/failures/fault-band-bit4-layout-refused.md), so SIGNOFF FAIL. The IP's `signoff run` 5523 s; 34,511 CPU s in
  its 21 command runs; the loop runs ended 3334-5100 s in, 51-77 % of their 6600 s budget, over the 60 % held here at
  six of the seven; beside it for its first 25 minutes: four one-thread loop runs and two code-step runs of scratch
  worktrees, and some DAC benches later (the table below).
- c7075bf: a clean-clone run with SIGNOFF_JOBS 24 thrashed (35 ngspice of 0.62-0.78 GB in 24 GB) and was stopped
  after 65 minutes, no band run ended (docs/failures/ci-memory-jobs.md); the CI of the same commit on the CI host
  ended red after 2695 s, its failing check not in the part of its output on record.
- 3ed8e71 (the plant's span, the two-pole DAC, the window watch, the model's measured plant): a clean-clone run
  (`CI=true bash .ci/run` in a fresh clone) was started at 12:42 UTC and stopped some 20 minutes in, unfinished,
  when the shell that had started it was restarted: no verdict and no time. Its loop, agreement and model runs
  had started; none had ended. On this tree each loop run takes some 1.6-2 times the CPU of 2016c78's (709-1226 CPU
  s at tt against 533-748: the DAC's 32 tap gates and predecoder and the generator's devices, docs/loop.md), so its
  time is expected above 2016c78's; not measured.
- daa0e6f (2016c78's code, docs and pending reasons since): **1819 s**, green, on the idle machine (the IP's
  `signoff run` 1781 s; 12,603 CPU s in its 21 command runs; every run ended by 1761 s, 27 % of its budget); every
  figure of the loop, band and model runs the same to the digit as 2016c78's; verdicts OPEN and PASS, faults
  caught.
- 2016c78: **2467 s**, green (signoff/mdll.toml SIGNOFF OPEN, signoff/ring.toml SIGNOFF PASS, faults 3 of 3 and 1
  of 1); 13,202 CPU s in its 21 command runs, every run ended by 2408 s (37 % of its 6600 s budget). Its time does not
  compare with the runs below: this machine is faster (the loop deck of commit de206cc at tt, N = 10 took 550 CPU s
  here, its presets, probe and main run: docs/loop.md, The per-cycle trace; the same drawing's deck took 1508 CPU s
  at 036cd14 beside six to eight other simulations, on the machine of the runs below), and the band run at ff -40 C no longer stops at its operating
  point. The loop at tt, N = 10 took 748 CPU s in this run against 1902 in f0494cc's.
- f0494cc, the first with every bench on the drawn ring's extraction: some **4930 s**, **red** (the band run at ff
  -40 C refused, its operating point at DAC code 31: the three band rows' only miss, on signoff/pending since; every
  other failing row on the list; the drawn ring's configuration SIGNOFF PASS); 31,121 CPU s, as many as on the
  schematic ring.
- 3253da9: **4950 s**, green (both verdicts SIGNOFF OPEN, its faults caught); the loop runs at N = 8 and 10 ended
  4005-4852 s in, over 60 % of their budgets.
- 16e4d8a: **5559 s** (93 minutes; the IP's specification check 5473 s), green (both verdicts SIGNOFF OPEN, its
  faults caught); the same decks took 20-30 % more CPU that day than in the run of 407da66.
- 407da66: 4752 s, red (its faults' part); the landing CI of f51e0f8, on its own host: 5464 s, green
  (docs/attempts/ci_time-2.md).

CI's time is set by the sum of its simulations over what this machine's eight busy cores deliver: some 30,600 CPU s
in the run of 407da66, half of them the closed-loop transistor runs, on cores kept 81 % busy; what would bring it
down is the plant's (What 3600 s needs, below).

**Clean-clone run of commit bdc31df** (`CI=true bash .ci/run` in a fresh clone beside a link to shared/, empty
HOME, 8 cores, 24 GB; started 21:43 UTC on 22 December, ended 22:42:51: 3573 s; SIGNOFF_JOBS 13; nothing else ran
on the machine): green. Its runs, from the clone's run folders (`python3 scripts/ci_jobs.py --schedule 8
build/signoff/mdll/spec build/signoff/ring/spec`, run in the clone; the table below is that command's output,
generated):

<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
| run folder | start s | end s | wall s | CPU s |
|---|---|---|---|---|
| spec/loop/ff_nsel_8 | 0 | 2862 | 2862 | 1374 |
| spec/loop/ff_nsel_10 | 0 | 3289 | 3289 | 1740 |
| spec/bands/ss_temp_125 | 0 | 708 | 708 | 518 |
| spec/bands/ss_temp_-40 | 0 | 738 | 738 | 541 |
| spec/bands/tt_temp_-40 | 0 | 1013 | 1013 | 752 |
| spec/bands/tt_temp_125 | 0 | 883 | 883 | 685 |
| spec/bands/ff_temp_-40 | 0 | 1308 | 1308 | 1002 |
| spec/bands/ff_temp_125 | 0 | 1124 | 1124 | 858 |
| spec/loop/tt_nsel_9 | 0 | 2027 | 2027 | 885 |
| spec/loop/tt_nsel_8 | 0 | 2884 | 2884 | 1375 |
| spec/loop/tt_nsel_10 | 0 | 2767 | 2767 | 1288 |
| spec/loop/ss_nsel_10 | 0 | 2916 | 2916 | 1395 |
| spec/loop/ss_nsel_8 | 0 | 2353 | 2353 | 1061 |
| spec/ring/tt_temp_-40 | 0 | 184 | 184 | not printed |
| spec/ring/tt_temp_125 | 0 | 166 | 166 | not printed |
| spec/ring/ss_temp_-40 | 166 | 309 | 143 | not printed |
| spec/ring/ss_temp_125 | 184 | 341 | 157 | not printed |
| spec/ring/ff_temp_-40 | 309 | 549 | 240 | not printed |
| spec/ring/ff_temp_125 | 341 | 539 | 198 | not printed |
| spec/model/tt | 709 | 2415 | 1706 | 2030 |
| spec/model/ss | 739 | 2654 | 1916 | 1745 |
| spec/model/ff | 883 | 3052 | 2169 | 2108 |
| spec/agree/tt | 1014 | 2298 | 1284 | 636 |
| spec/agree/ss | 1125 | 3026 | 1902 | 1672 |
| spec/agree/ff | 1308 | 3491 | 2182 | 2080 |
| spec/duty/tt_sample_1 | 2027 | 2055 | 28 | not printed |
| spec/duty/tt_sample_2 | 2055 | 2098 | 43 | not printed |
| spec/duty/tt_sample_3 | 2099 | 2146 | 47 | not printed |
| spec/duty/tt_sample_4 | 2146 | 2197 | 51 | not printed |
| spec/duty/tt_sample_5 | 2197 | 2234 | 37 | not printed |
| spec/duty/tt_sample_6 | 2234 | 2273 | 39 | not printed |
| spec/duty/tt_sample_7 | 2273 | 2308 | 35 | not printed |
| spec/duty/tt_sample_8 | 2298 | 2335 | 37 | not printed |
| spec/duty/tt_sample_9 | 2308 | 2358 | 50 | not printed |
| spec/duty/tt_sample_10 | 2335 | 2395 | 60 | not printed |
| spec/duty/tt_sample_11 | 2354 | 2420 | 66 | not printed |
| spec/duty/tt_sample_12 | 2358 | 2421 | 63 | not printed |
| spec/duty/tt_sample_13 | 2395 | 2463 | 68 | not printed |
| spec/duty/tt_sample_14 | 2415 | 2487 | 72 | not printed |
| spec/duty/tt_sample_15 | 2420 | 2493 | 73 | not printed |
| spec/duty/tt_sample_16 | 2421 | 2489 | 68 | not printed |
| spec/duty/tt_sample_17 | 2463 | 2531 | 68 | not printed |
| spec/duty/tt_sample_18 | 2488 | 2565 | 77 | not printed |
| spec/duty/tt_sample_19 | 2489 | 2557 | 68 | not printed |
| spec/duty/tt_sample_20 | 2494 | 2560 | 66 | not printed |
| spec/logic/tt | 2531 | 2570 | 39 | 34 |
| spec/flow/tt | 2558 | 3025 | 467 | 546 |

Runs: 47; the last to end: spec/agree/ff at 3491 s (its decks: presets 1309-1973 s, probe 1973-2052 s, agree 2052-3150 s, sweep_c16_0 2902-3081 s, sweep_c16_8 2902-3089 s, sweep_c16_16 3081-3212 s, sweep_c16_24 3089-3228 s, sweep_c0_0 3212-3232 s, sweep_c0_31 3228-3257 s, sweep_c31_0 3232-3258 s, sweep_c31_31 3257-3291 s, dac 3258-3424 s, tspc 3291-3313 s, sweep_c0_9 3424-3446 s, sweep_c31_9 3424-3450 s, start 3450-3489 s).
CPU: 24323 s in the 21 runs that print it (not printed by 26: spec/ring/tt_temp_-40, spec/ring/tt_temp_125, spec/ring/ss_temp_-40, spec/ring/ss_temp_125, spec/ring/ff_temp_-40, spec/ring/ff_temp_125 ...).
An idle machine of 8 cores: at least 3040 s (CPU over the cores 3040 s; the longest run, spec/model/ff, 2108 CPU s), from CPU seconds taken under this run's load.

**Clean-clone run of commit 3cb9dea** (`CI=true bash .ci/run` in a fresh clone beside a link to shared/, empty
HOME, 8 cores, 24 GB; started 16:36:40 UTC on 22 December, ended 18:09:25: 5565 s; the IP's `signoff run` 5523 s,
the drawn ring's beside it): red at the faults part as above. Its runs, from the clone's run folders (`python3
scripts/ci_jobs.py --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec`, run in the clone; the table below
is that command's output, generated). A run's CPU seconds under this load are larger than the same deck's beside
fewer others (the loop at tt, N = 10: 1938 CPU s here; the same deck with attempt 8's resistor, 1004 CPU s beside
seven to nine one-thread runs: docs/attempts/lock_typical-8.md), so the sum over the cores is an upper figure for an
idle machine.

<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
| run folder | start s | end s | wall s | CPU s |
|---|---|---|---|---|
| spec/bands/tt_temp_-40 | 0 | 1803 | 1803 | 1121 |
| spec/bands/tt_temp_125 | 0 | 1672 | 1672 | 1016 |
| spec/bands/ss_temp_125 | 0 | 1404 | 1404 | 780 |
| spec/bands/ss_temp_-40 | 0 | 1459 | 1459 | 824 |
| spec/bands/ff_temp_125 | 0 | 1961 | 1961 | 1256 |
| spec/bands/ff_temp_-40 | 0 | 2248 | 2248 | 1492 |
| spec/loop/tt_nsel_8 | 0 | 4370 | 4370 | 1839 |
| spec/loop/tt_nsel_9 | 0 | 3334 | 3334 | 1270 |
| spec/loop/tt_nsel_10 | 0 | 4500 | 4500 | 1938 |
| spec/loop/ss_nsel_8 | 0 | 4068 | 4068 | 1651 |
| spec/loop/ss_nsel_10 | 0 | 4343 | 4343 | 1798 |
| spec/loop/ff_nsel_8 | 0 | 4833 | 4833 | 2261 |
| spec/loop/ff_nsel_10 | 0 | 5100 | 5100 | 2523 |
| spec/ring/tt_temp_-40 | 21 | 461 | 439 | not printed |
| spec/ring/tt_temp_125 | 21 | 417 | 396 | not printed |
| spec/ring/ss_temp_-40 | 418 | 826 | 409 | not printed |
| spec/ring/ss_temp_125 | 461 | 821 | 360 | not printed |
| spec/ring/ff_temp_-40 | 821 | 1226 | 404 | not printed |
| spec/ring/ff_temp_125 | 827 | 1168 | 341 | not printed |
| spec/model/tt | 1405 | 4200 | 2795 | 3211 |
| spec/model/ss | 1459 | 4507 | 3048 | 2766 |
| spec/model/ff | 1672 | 4921 | 3249 | 3161 |
| spec/agree/tt | 1803 | 4004 | 2201 | 1047 |
| spec/agree/ss | 1961 | 4111 | 2150 | 1033 |
| spec/agree/ff | 2249 | 5458 | 3209 | 2895 |
| spec/duty/tt_sample_1 | 3335 | 3468 | 133 | not printed |
| spec/duty/tt_sample_2 | 3468 | 3561 | 93 | not printed |
| spec/duty/tt_sample_3 | 3561 | 3664 | 102 | not printed |
| spec/duty/tt_sample_4 | 3664 | 3768 | 104 | not printed |
| spec/duty/tt_sample_5 | 3768 | 3852 | 84 | not printed |
| spec/duty/tt_sample_6 | 3853 | 3926 | 73 | not printed |
| spec/duty/tt_sample_7 | 3926 | 3997 | 71 | not printed |
| spec/duty/tt_sample_8 | 3997 | 4075 | 78 | not printed |
| spec/duty/tt_sample_9 | 4004 | 4056 | 52 | not printed |
| spec/duty/tt_sample_10 | 4056 | 4135 | 79 | not printed |
| spec/duty/tt_sample_11 | 4069 | 4149 | 80 | not printed |
| spec/duty/tt_sample_12 | 4075 | 4146 | 71 | not printed |
| spec/duty/tt_sample_13 | 4111 | 4203 | 92 | not printed |
| spec/duty/tt_sample_14 | 4136 | 4231 | 96 | not printed |
| spec/duty/tt_sample_15 | 4146 | 4248 | 102 | not printed |
| spec/duty/tt_sample_16 | 4149 | 4232 | 84 | not printed |
| spec/duty/tt_sample_17 | 4200 | 4281 | 81 | not printed |
| spec/duty/tt_sample_18 | 4203 | 4304 | 101 | not printed |
| spec/duty/tt_sample_19 | 4231 | 4326 | 94 | not printed |
| spec/duty/tt_sample_20 | 4232 | 4316 | 84 | not printed |
| spec/logic/tt | 4248 | 4300 | 52 | 50 |
| spec/flow/tt | 4281 | 4686 | 405 | 578 |

Runs: 47; the last to end: spec/agree/ff at 5458 s (its decks: presets 2250-3489 s, probe 3489-3621 s, agree 3621-5018 s, sweep_c16_0 4753-4921 s, sweep_c16_8 4753-4925 s, sweep_c16_16 4921-5105 s, sweep_c16_24 4925-5141 s, sweep_c0_0 5105-5134 s, sweep_c0_31 5134-5174 s, sweep_c31_0 5142-5184 s, sweep_c31_31 5174-5223 s, dac 5184-5375 s, tspc 5223-5247 s, sweep_c0_9 5375-5407 s, sweep_c31_9 5375-5409 s, start 5409-5456 s).
CPU: 34511 s in the 21 runs that print it (not printed by 26: spec/ring/tt_temp_-40, spec/ring/tt_temp_125, spec/ring/ss_temp_-40, spec/ring/ss_temp_125, spec/ring/ff_temp_-40, spec/ring/ff_temp_125 ...).
An idle machine of 8 cores: at least 4314 s (CPU over the cores 4314 s; the longest run, spec/model/tt, 3211 CPU s), from CPU seconds taken under this run's load.

**Clean-clone run of commit 2016c78** (`CI=true bash .ci/run` in a fresh clone beside a link to shared/, empty HOME,
8 cores; started 06:25 UTC on 22 December, `CI wall time: 2467 s`; the IP's `signoff run` 2429 s, the drawn ring's
beside it): green. signoff/mdll.toml SIGNOFF OPEN (13 of 22 rows met: the three band rows at all six band runs again,
refloss_flag, holdover, cold_start and the logic's and the flow's rows; every failing row on signoff/pending), faults
3 of 3; signoff/ring.toml SIGNOFF PASS (drc, lvs, pex, ring_high at all six runs, the layout fault caught). Beside it
on the machine for its first 38 minutes: up to five one-thread what-if simulations of a scratch worktree (the
injection's attempt 2), so its wall time is an upper figure for this host. Its runs, from the clone's run folders
(`python3 scripts/ci_jobs.py --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec`, run in the clone; the
table below is that command's output, generated):

<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
| run folder | start s | end s | wall s | CPU s |
|---|---|---|---|---|
| spec/ring/tt_temp_125 | 0 | 264 | 264 | not printed |
| spec/loop/tt_nsel_9 | 0 | 2077 | 2077 | 534 |
| spec/loop/tt_nsel_8 | 0 | 2274 | 2274 | 694 |
| spec/loop/tt_nsel_10 | 0 | 2315 | 2315 | 748 |
| spec/bands/ss_temp_-40 | 0 | 1106 | 1106 | 349 |
| spec/model/tt | 0 | 1806 | 1806 | 1154 |
| spec/agree/ss | 0 | 2273 | 2273 | 1046 |
| spec/agree/ff | 0 | 2012 | 2012 | 512 |
| spec/bands/ss_temp_125 | 0 | 1098 | 1098 | 328 |
| spec/bands/ff_temp_125 | 0 | 1521 | 1521 | 541 |
| spec/bands/ff_temp_-40 | 0 | 1659 | 1659 | 635 |
| spec/loop/ss_nsel_8 | 0 | 2195 | 2195 | 624 |
| spec/bands/tt_temp_125 | 0 | 1329 | 1328 | 430 |
| spec/model/ss | 0 | 1772 | 1772 | 740 |
| spec/model/ff | 0 | 2118 | 2118 | 968 |
| spec/bands/tt_temp_-40 | 0 | 1406 | 1405 | 482 |
| spec/loop/ff_nsel_8 | 0 | 2340 | 2340 | 781 |
| spec/loop/ss_nsel_10 | 0 | 2398 | 2397 | 822 |
| spec/agree/tt | 0 | 1855 | 1855 | 435 |
| spec/loop/ff_nsel_10 | 0 | 2408 | 2408 | 844 |
| spec/duty/tt_sample_1 | 0 | 135 | 135 | not printed |
| spec/duty/tt_sample_2 | 0 | 133 | 133 | not printed |
| spec/duty/tt_sample_3 | 0 | 136 | 136 | not printed |
| spec/duty/tt_sample_4 | 0 | 136 | 136 | not printed |
| spec/duty/tt_sample_5 | 0 | 133 | 133 | not printed |
| spec/ring/tt_temp_-40 | 0 | 340 | 340 | not printed |
| spec/duty/tt_sample_6 | 133 | 264 | 130 | not printed |
| spec/duty/tt_sample_7 | 133 | 258 | 124 | not printed |
| spec/duty/tt_sample_8 | 135 | 266 | 131 | not printed |
| spec/duty/tt_sample_9 | 136 | 262 | 126 | not printed |
| spec/duty/tt_sample_10 | 136 | 266 | 130 | not printed |
| spec/duty/tt_sample_11 | 258 | 392 | 134 | not printed |
| spec/duty/tt_sample_12 | 263 | 393 | 130 | not printed |
| spec/duty/tt_sample_13 | 264 | 399 | 135 | not printed |
| spec/ring/ss_temp_-40 | 264 | 549 | 285 | not printed |
| spec/duty/tt_sample_14 | 266 | 389 | 124 | not printed |
| spec/duty/tt_sample_15 | 266 | 399 | 133 | not printed |
| spec/ring/ss_temp_125 | 340 | 581 | 241 | not printed |
| spec/duty/tt_sample_16 | 390 | 532 | 142 | not printed |
| spec/duty/tt_sample_17 | 392 | 543 | 151 | not printed |
| spec/duty/tt_sample_18 | 393 | 533 | 140 | not printed |
| spec/duty/tt_sample_19 | 399 | 546 | 147 | not printed |
| spec/duty/tt_sample_20 | 399 | 548 | 148 | not printed |
| spec/logic/tt | 532 | 615 | 83 | 25 |
| spec/flow/tt | 533 | 1793 | 1260 | 511 |
| spec/ring/ff_temp_-40 | 549 | 850 | 301 | not printed |
| spec/ring/ff_temp_125 | 581 | 848 | 267 | not printed |

Runs: 47; the last to end: spec/loop/ff_nsel_10 at 2408 s (its decks: presets 1-946 s, probe 946-1118 s, loop 1118-2406 s).
CPU: 13202 s in the 21 runs that print it (not printed by 26: spec/ring/tt_temp_125, spec/duty/tt_sample_1, spec/duty/tt_sample_2, spec/duty/tt_sample_3, spec/duty/tt_sample_4, spec/duty/tt_sample_5 ...).
An idle machine of 8 cores: at least 1650 s (CPU over the cores 1650 s; the longest run, spec/model/tt, 1154 CPU s), from CPU seconds taken under this run's load.

**Clean-clone run of commit f0494cc** (`HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone beside a link to
shared/, 8 cores, nothing else on the machine but for a single loop run of a scratch worktree in its first 30
minutes; started 23:22 UTC on 21 December, the log's last line 00:44 UTC: some 4,930 s; the IP's `signoff run` 4862 s):
the first whole run with every bench of the IP on the drawn ring's extraction. **Red**: signoff/mdll.toml SIGNOFF
FAIL, its only items not on signoff/pending the three band rows at ff -40 C, where the band run was refused (the
operating point at DAC code 31 fell back to the pseudo-transient: docs/failures/bands-op-mid-ff.md), an error under
range_low, range_high and band_overlap; every other failing row open on the pending list; faults 3 of 3. The drawn
ring's configuration SIGNOFF PASS (drc, lvs, pex, ring_high at all six runs, the layout fault caught). The three band
rows are pending since (their figures at the other five band runs met). 31,121 CPU s in its 21 command runs (31,373
at 3253da9, on the schematic ring): the drawn ring's extraction does not cost more a run. Over 60 % of their budgets
(3960 s): the loop runs at N = 8 and 10 at every corner (4004-4809 s); the agreement, model, band and every other run
within it. The critical path: the ff, N = 10 loop run (presets 1-1651 s, probe to 1950 s, main run to 4805 s).

<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
| run folder | start s | end s | wall s | CPU s |
|---|---|---|---|---|
| spec/loop/ss_nsel_8 | 0 | 4004 | 4004 | 1627 |
| spec/loop/ss_nsel_10 | 0 | 4282 | 4282 | 1862 |
| spec/loop/ff_nsel_8 | 0 | 4589 | 4589 | 2162 |
| spec/loop/ff_nsel_10 | 0 | 4809 | 4809 | 2393 |
| spec/model/tt | 0 | 3238 | 3238 | 2657 |
| spec/loop/tt_nsel_9 | 0 | 3782 | 3782 | 1385 |
| spec/loop/tt_nsel_10 | 0 | 4292 | 4292 | 1902 |
| spec/bands/tt_temp_125 | 0 | 2378 | 2378 | 1038 |
| spec/bands/tt_temp_-40 | 0 | 2502 | 2502 | 1163 |
| spec/model/ff | 0 | 3812 | 3812 | 2329 |
| spec/loop/tt_nsel_8 | 0 | 4191 | 4191 | 1789 |
| spec/model/ss | 0 | 3161 | 3161 | 1712 |
| spec/bands/ss_temp_-40 | 0 | 2009 | 2009 | 897 |
| spec/agree/ss | 0 | 3314 | 3314 | 1002 |
| spec/agree/tt | 0 | 3464 | 3464 | 1121 |
| spec/bands/ss_temp_125 | 0 | 1999 | 1999 | 845 |
| spec/bands/ff_temp_-40 | 0 | 2994 | 2994 | 1548 |
| spec/bands/ff_temp_125 | 0 | 2783 | 2783 | 1315 |
| spec/agree/ff | 0 | 3772 | 3772 | 1370 |
| spec/duty/tt_sample_1 | 0 | 266 | 266 | not printed |
| spec/duty/tt_sample_4 | 0 | 267 | 267 | not printed |
| spec/duty/tt_sample_2 | 0 | 274 | 274 | not printed |
| spec/duty/tt_sample_5 | 0 | 271 | 271 | not printed |
| spec/duty/tt_sample_3 | 0 | 264 | 264 | not printed |
| spec/ring/tt_temp_-40 | 35 | 657 | 621 | not printed |
| spec/ring/tt_temp_125 | 36 | 618 | 583 | not printed |
| spec/duty/tt_sample_6 | 265 | 542 | 278 | not printed |
| spec/duty/tt_sample_7 | 267 | 533 | 267 | not printed |
| spec/duty/tt_sample_8 | 267 | 523 | 256 | not printed |
| spec/duty/tt_sample_9 | 272 | 531 | 259 | not printed |
| spec/duty/tt_sample_10 | 274 | 538 | 263 | not printed |
| spec/duty/tt_sample_11 | 524 | 810 | 286 | not printed |
| spec/duty/tt_sample_12 | 531 | 811 | 280 | not printed |
| spec/duty/tt_sample_13 | 534 | 814 | 280 | not printed |
| spec/duty/tt_sample_14 | 538 | 826 | 288 | not printed |
| spec/duty/tt_sample_15 | 543 | 822 | 280 | not printed |
| spec/ring/ss_temp_-40 | 618 | 1197 | 579 | not printed |
| spec/ring/ss_temp_125 | 657 | 1194 | 537 | not printed |
| spec/duty/tt_sample_16 | 810 | 1070 | 260 | not printed |
| spec/duty/tt_sample_17 | 812 | 1070 | 258 | not printed |
| spec/duty/tt_sample_18 | 814 | 1072 | 257 | not printed |
| spec/duty/tt_sample_19 | 823 | 1070 | 248 | not printed |
| spec/duty/tt_sample_20 | 826 | 1076 | 250 | not printed |
| spec/logic/tt | 1070 | 1223 | 153 | 69 |
| spec/flow/tt | 1071 | 2966 | 1896 | 932 |
| spec/ring/ff_temp_-40 | 1195 | 1796 | 601 | not printed |
| spec/ring/ff_temp_125 | 1198 | 1679 | 481 | not printed |

Runs: 47; the last to end: spec/loop/ff_nsel_10 at 4809 s (its decks: presets 1-1651 s, probe 1652-1950 s, loop 1951-4805 s).
CPU: 31121 s in the 21 runs that print it (not printed by 26: spec/duty/tt_sample_1, spec/duty/tt_sample_4, spec/duty/tt_sample_2, spec/duty/tt_sample_5, spec/duty/tt_sample_3, spec/ring/tt_temp_-40 ...).
An idle machine of 8 cores: at least 3890 s (CPU over the cores 3890 s; the longest run, spec/model/tt, 2657 CPU s), from CPU seconds taken under this run's load.

**Clean-clone run of commit 3253da9** (the same command; started 17:50 UTC on 21 December; the commits after
16e4d8a renamed words and merged the band bench's slot reading, behaviour unchanged): **green**, 4950 s, the IP's
specification check 4853 s, both verdicts SIGNOFF OPEN, faults 3 of 3 and 1 of 1. 31,373 CPU s in its 21 command runs
(`scripts/ci_jobs.py --schedule 8`; an idle machine's bound 3922 s). Over 60 % of their budgets (3960 s): the loop
runs at tt, N = 8 and 10 (4315, 4399 s), ss (4005, 4157 s) and ff (4803, 4852 s); every other run within it. The
critical path: the ff, N = 10 loop run, presets 2-1812 s, probe to 2092 s, main run to 4850 s.

**Clean-clone run of commit 16e4d8a** (`CI=true bash .ci/run` in a fresh clone beside a link to shared/, empty HOME,
8 cores, nothing else on the machine; started 16:11 UTC on 21 December): **green**, 5559 s (`CI wall time: 5559 s`;
the IP's specification check 5473 s). Both verdicts SIGNOFF OPEN: the IP's specification check 13 of 22 items
(every failing row on signoff/pending, every row printed at every corner it names, with the same figures as the run
of 407da66: lock_final_error_ps 26.7 / 41.8 / 36.5 ps at tt, N = 8 / 9 / 10, ff N = 10 locked in 58 cycles,
min_phase 26.42 % at ss, N = 10, wake 1.3575 us at ss, jitter 24.4803 ps), its faults' part passed (the two circuit
faults caught by their block checks with their reasons printed, the watchdog fault by the logic bench); the drawn
ring's configuration (the redrawn ring of 308a6d9) SIGNOFF OPEN with only lvs open: ring_high met, 1010.5 MHz at ss
-40 C. The same schedule as the run of 407da66 (one priority, SIGNOFF_JOBS 24, budgets and deck time-outs 110
minutes), with the presets' four end points and the band bench's mid-scale deck (a third deck a band run).

The same decks took 20-30 % more CPU than in the run of 407da66 (the loop's main run at tt, N = 10: 1866.0 against
1436.3 CPU s, the same 75,504-point deck; the model bench at tt 2732 against 2262), and the band bench alone at tt
-40 C earlier the same day took 874 CPU s where docs/bands.md has 594 for the same 288.8k iterations: this machine
ran slower that day, so the run's 34,499 CPU s in its 21 command runs (28,741 at 407da66) are not a measure of the
work added. Against 60 % of the budgets (3960 s from a run's start): every loop run (4252-5472 s), the agreement
runs at tt and ff (3982, 4395 s) and the model run at ff (3981 s) over it; the agreement and model runs at ss, the
model at tt, the band runs (2178-3419 s), the flow (2451 s from 1187 s), the logic bench and the duty samples within
it. The critical path: the ff, N = 10 loop run, its presets 2-2088 s, probe to 2395 s, main run to 5470 s.

<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
| run folder | start s | end s | wall s | CPU s |
|---|---|---|---|---|
| spec/bands/ss_temp_125 | 0 | 2178 | 2178 | 882 |
| spec/bands/ss_temp_-40 | 0 | 2236 | 2236 | 982 |
| spec/model/ss | 0 | 3442 | 3442 | 1718 |
| spec/loop/tt_nsel_9 | 0 | 4252 | 4252 | 1537 |
| spec/loop/tt_nsel_10 | 0 | 4993 | 4993 | 2266 |
| spec/agree/ss | 0 | 3634 | 3634 | 995 |
| spec/agree/tt | 0 | 3982 | 3982 | 1258 |
| spec/model/ff | 0 | 3981 | 3981 | 2183 |
| spec/loop/ff_nsel_8 | 0 | 5390 | 5390 | 2663 |
| spec/bands/tt_temp_125 | 0 | 2613 | 2613 | 1132 |
| spec/bands/tt_temp_-40 | 0 | 2808 | 2808 | 1319 |
| spec/loop/tt_nsel_8 | 0 | 4892 | 4892 | 2156 |
| spec/loop/ff_nsel_10 | 0 | 5472 | 5472 | 2756 |
| spec/bands/ff_temp_125 | 0 | 3124 | 3124 | 1425 |
| spec/bands/ff_temp_-40 | 0 | 3419 | 3419 | 1759 |
| spec/agree/ff | 0 | 4395 | 4395 | 1678 |
| spec/model/tt | 0 | 3558 | 3558 | 2732 |
| spec/loop/ss_nsel_10 | 0 | 4655 | 4654 | 1927 |
| spec/loop/ss_nsel_8 | 0 | 4526 | 4526 | 1808 |
| spec/duty/tt_sample_2 | 0 | 320 | 320 | not printed |
| spec/duty/tt_sample_3 | 0 | 311 | 311 | not printed |
| spec/duty/tt_sample_1 | 0 | 330 | 330 | not printed |
| spec/duty/tt_sample_5 | 0 | 315 | 314 | not printed |
| spec/duty/tt_sample_4 | 0 | 324 | 324 | not printed |
| spec/ring/tt_temp_-40 | 26 | 1113 | 1087 | not printed |
| spec/ring/tt_temp_125 | 26 | 958 | 932 | not printed |
| spec/duty/tt_sample_6 | 311 | 617 | 305 | not printed |
| spec/duty/tt_sample_7 | 315 | 599 | 284 | not printed |
| spec/duty/tt_sample_8 | 321 | 616 | 295 | not printed |
| spec/duty/tt_sample_9 | 324 | 624 | 300 | not printed |
| spec/duty/tt_sample_10 | 331 | 621 | 291 | not printed |
| spec/duty/tt_sample_11 | 599 | 895 | 295 | not printed |
| spec/duty/tt_sample_12 | 616 | 917 | 301 | not printed |
| spec/duty/tt_sample_13 | 617 | 916 | 299 | not printed |
| spec/duty/tt_sample_14 | 622 | 914 | 292 | not printed |
| spec/duty/tt_sample_15 | 625 | 910 | 286 | not printed |
| spec/duty/tt_sample_16 | 895 | 1186 | 291 | not printed |
| spec/duty/tt_sample_17 | 911 | 1185 | 274 | not printed |
| spec/duty/tt_sample_18 | 915 | 1205 | 290 | not printed |
| spec/duty/tt_sample_19 | 916 | 1212 | 296 | not printed |
| spec/duty/tt_sample_20 | 918 | 1207 | 289 | not printed |
| spec/ring/ss_temp_-40 | 959 | 1912 | 953 | not printed |
| spec/ring/ss_temp_125 | 1113 | 2027 | 914 | not printed |
| spec/logic/tt | 1185 | 1414 | 229 | 93 |
| spec/flow/tt | 1187 | 3638 | 2451 | 1231 |
| spec/ring/ff_temp_-40 | 1912 | 2750 | 837 | not printed |
| spec/ring/ff_temp_125 | 2028 | 2731 | 704 | not printed |

Runs: 47; the last to end: spec/loop/ff_nsel_10 at 5472 s (its decks: presets 2-2088 s, probe 2088-2395 s, loop 2396-5470 s).
CPU: 34499 s in the 21 runs that print it (not printed by 26: spec/duty/tt_sample_2, spec/duty/tt_sample_3, spec/duty/tt_sample_1, spec/duty/tt_sample_5, spec/duty/tt_sample_4, spec/ring/tt_temp_-40 ...).
An idle machine of 8 cores: at least 4312 s (CPU over the cores 4312 s; the longest run, spec/loop/ff_nsel_10, 2756 CPU s), from CPU seconds taken under this run's load.

**Clean-clone run of commit 407da66** (`CI=true bash .ci/run` in a fresh clone beside a copy of shared/, empty
HOME, 8 cores, nothing else on the machine; started 11:23 UTC on 21 December): **red**, 4752 s (the IP's signoff run
4696 s, from the build's end). The specification check: OPEN (every failing row on signoff/pending, every row
printed at every corner it names); its faults' part FAIL, 1 of 3: the watchdog fault caught (logic_failures: two
cases fail with it, none clean), the two circuit faults' commands failed as they must but signoff did not find their
`says` text, because the benches' CPU line, printed at exit, had become their last line (mended at fad5f30, and both
commands rerun alone in patched copies print their reasons: docs/failures/ci-cpu-line-hid-fault-reason.md). The
drawn ring's configuration beside it: SIGNOFF OPEN (lvs and spec open as listed). One priority for every process,
SIGNOFF_JOBS 24, the model's block simulations two at a time, budgets and deck time-outs 110 minutes.

Each run's start, end, wall and CPU time (scripts/ci_jobs.py --schedule 8 on that clone's build/signoff/mdll/spec
and build/signoff/ring/spec; CPU from each command bench's own line, user + system of the bench and its ngspice;
the duty samples and the drawn ring's runs, decks that signoff runs itself, print none):

<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec -->
| run folder | start s | end s | wall s | CPU s |
|---|---|---|---|---|
| spec/bands/ss_temp_125 | 0 | 1922 | 1922 | 766 |
| spec/bands/ss_temp_-40 | 0 | 1982 | 1982 | 848 |
| spec/loop/ss_nsel_8 | 0 | 3667 | 3667 | 1454 |
| spec/loop/ss_nsel_10 | 0 | 3791 | 3791 | 1577 |
| spec/bands/tt_temp_125 | 0 | 2271 | 2271 | 963 |
| spec/bands/tt_temp_-40 | 0 | 2420 | 2420 | 1108 |
| spec/model/ss | 0 | 2817 | 2817 | 1404 |
| spec/agree/ss | 0 | 2995 | 2995 | 848 |
| spec/loop/tt_nsel_8 | 0 | 3939 | 3939 | 1736 |
| spec/agree/ff | 0 | 3591 | 3591 | 1388 |
| spec/loop/ff_nsel_8 | 0 | 4578 | 4578 | 2373 |
| spec/loop/ff_nsel_10 | 0 | 4654 | 4654 | 2454 |
| spec/bands/ff_temp_-40 | 0 | 2795 | 2795 | 1397 |
| spec/bands/ff_temp_125 | 0 | 2625 | 2625 | 1187 |
| spec/model/tt | 0 | 2882 | 2881 | 2262 |
| spec/agree/tt | 0 | 3305 | 3305 | 1088 |
| spec/model/ff | 0 | 3197 | 3197 | 1771 |
| spec/loop/tt_nsel_9 | 0 | 3482 | 3482 | 1273 |
| spec/loop/tt_nsel_10 | 0 | 4086 | 4086 | 1878 |
| spec/duty/tt_sample_1 | 0 | 277 | 277 | not printed |
| spec/duty/tt_sample_2 | 0 | 279 | 279 | not printed |
| spec/duty/tt_sample_3 | 0 | 268 | 267 | not printed |
| spec/duty/tt_sample_5 | 0 | 273 | 273 | not printed |
| spec/duty/tt_sample_4 | 0 | 265 | 265 | not printed |
| spec/ring/tt_temp_125 | 28 | 915 | 888 | not printed |
| spec/ring/tt_temp_-40 | 28 | 1036 | 1009 | not printed |
| spec/duty/tt_sample_6 | 266 | 541 | 275 | not printed |
| spec/duty/tt_sample_7 | 268 | 533 | 265 | not printed |
| spec/duty/tt_sample_8 | 273 | 529 | 255 | not printed |
| spec/duty/tt_sample_9 | 277 | 533 | 256 | not printed |
| spec/duty/tt_sample_10 | 279 | 549 | 269 | not printed |
| spec/duty/tt_sample_11 | 529 | 793 | 264 | not printed |
| spec/duty/tt_sample_12 | 534 | 802 | 268 | not printed |
| spec/duty/tt_sample_13 | 534 | 798 | 264 | not printed |
| spec/duty/tt_sample_14 | 541 | 815 | 274 | not printed |
| spec/duty/tt_sample_15 | 549 | 814 | 265 | not printed |
| spec/duty/tt_sample_16 | 793 | 1063 | 270 | not printed |
| spec/duty/tt_sample_17 | 798 | 1054 | 256 | not printed |
| spec/duty/tt_sample_18 | 802 | 1052 | 249 | not printed |
| spec/duty/tt_sample_19 | 815 | 1055 | 241 | not printed |
| spec/duty/tt_sample_20 | 815 | 1082 | 266 | not printed |
| spec/ring/ss_temp_-40 | 916 | 1690 | 775 | not printed |
| spec/ring/ss_temp_125 | 1037 | 1778 | 741 | not printed |
| spec/logic/tt | 1052 | 1215 | 163 | 72 |
| spec/flow/tt | 1055 | 2908 | 1853 | 897 |
| spec/ring/ff_temp_-40 | 1690 | 2425 | 735 | not printed |
| spec/ring/ff_temp_125 | 1778 | 2398 | 619 | not printed |

Runs: 47; the last to end: spec/loop/ff_nsel_10 at 4654 s (its decks: presets 2-2172 s, probe 2172-2402 s, loop 2402-4651 s).
CPU: 28741 s in the 21 runs that print it (not printed by 26: spec/duty/tt_sample_1, spec/duty/tt_sample_2, spec/duty/tt_sample_3, spec/duty/tt_sample_5, spec/duty/tt_sample_4, spec/ring/tt_temp_125 ...).
An idle machine of 8 cores: at least 3593 s (CPU over the cores 3593 s; the longest run, spec/loop/ff_nsel_10, 2454 CPU s), from CPU seconds taken under this run's load.


Against 60 % of the budgets (a budget runs from the run's own start; 110 minutes, 60 % of it 3960 s, for the band,
loop, agreement and model benches and the flow): the band runs took 1922-2795 s (29-42 %), the model runs 2817-3197 s
(43-48 %), the agreement runs 2995-3591 s (45-54 %), the flow 1853 s from its start at 1055 s (28 %), the logic bench
163 s (9 % of its 30 minutes), the duty samples 241-279 s each and the drawn ring's runs 619-1009 s (at most 56 % of
the decks' default 30 minutes); the loop runs 3482-4654 s: tt, N = 9 and ss at 53-57 %, tt, N = 8 at 60 %, tt, N = 10
at 62 %, ff, N = 8 and 10 at 69 and 71 %: over. The critical path: the ff, N = 10
loop run, its presets 2-2172 s (2454 CPU s in all, 493 of them in the presets, run at about a fifth of a core while
some 30 processes shared the eight), probe to 2402 s, main run to 4651 s; in its last 860 s fewer than eight
processes were running. An idle machine would take at least 3593 s for these runs (their CPU over the cores, with
the CPU seconds as taken under this run's load; the longest run's 2454 CPU s is the other bound). Under one priority
the longest chains end last, whatever SIGNOFF_JOBS: the time can come down only with fewer CPU seconds in them.

Deck by deck (the same run; scripts/ci_jobs.py, as for the runs before):

<!-- generated by scripts/ci_jobs.py from build/signoff/mdll build/signoff/ring -->
| run folder | wall s | deck | span ns | tmax ps | points | MOSFETs | deck wall s | step figures |
|---|---|---|---|---|---|---|---|---|
| mdll/faults/band_bit4_weight | 2 | (no transient deck) | | | | | | - |
| mdll/faults/dac_filter_cap_small | 7 | (no transient deck) | | | | | | - |
| mdll/faults/watchdog_tight_ignored | 39 | (no transient deck) | | | | | | - |
| mdll/faults/watchdog_tight_ignored/run/spec/logic/tt | 37 | (no transient deck) | | | | | | - |
| mdll/spec/agree/ff | 3591 | agree | 945.4 | 250 | 36424 | 626 | 1202 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| mdll/spec/agree/ff | 3591 | presets | 278 | 9.09 | 18610 | 628 | 2172 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| mdll/spec/agree/ff | 3591 | probe | 112 | 250 | 2684 | 626 | 213 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| mdll/spec/agree/ss | 2995 | agree | 945.5 | 250 | 28381 | 626 | 1555 | presets_steps_per_cycle_min 53, probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| mdll/spec/agree/ss | 2995 | presets | 194 | 9.09 | 11910 | 628 | 1199 | presets_steps_per_cycle_min 53, probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| mdll/spec/agree/ss | 2995 | probe | 112 | 250 | 2496 | 626 | 235 | presets_steps_per_cycle_min 53, probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| mdll/spec/agree/tt | 3305 | agree | 945.4 | 250 | 32150 | 626 | 1344 | presets_steps_per_cycle_min 54, probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| mdll/spec/agree/tt | 3305 | presets | 264 | 9.09 | 16959 | 628 | 1661 | presets_steps_per_cycle_min 54, probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| mdll/spec/agree/tt | 3305 | probe | 112 | 250 | 2550 | 626 | 294 | presets_steps_per_cycle_min 54, probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| mdll/spec/bands/ff_temp_-40 | 2795 | bands_c0 | 766 | 50 | 38205 | 468 | 2690 | steps_per_cycle_min 57 |
| mdll/spec/bands/ff_temp_-40 | 2795 | bands_c31 | 766 | 50 | 42258 | 468 | 2790 | steps_per_cycle_min 57 |
| mdll/spec/bands/ff_temp_125 | 2625 | bands_c0 | 766 | 50 | 31584 | 468 | 2364 | steps_per_cycle_min 56 |
| mdll/spec/bands/ff_temp_125 | 2625 | bands_c31 | 766 | 50 | 39067 | 468 | 2619 | steps_per_cycle_min 56 |
| mdll/spec/bands/ss_temp_-40 | 1982 | bands_c0 | 766 | 50 | 20825 | 468 | 1800 | steps_per_cycle_min 56 |
| mdll/spec/bands/ss_temp_-40 | 1982 | bands_c31 | 766 | 50 | 23149 | 468 | 1976 | steps_per_cycle_min 56 |
| mdll/spec/bands/ss_temp_125 | 1922 | bands_c0 | 766 | 50 | 19232 | 468 | 1550 | steps_per_cycle_min 56 |
| mdll/spec/bands/ss_temp_125 | 1922 | bands_c31 | 766 | 50 | 23678 | 468 | 1911 | steps_per_cycle_min 56 |
| mdll/spec/bands/tt_temp_-40 | 2420 | bands_c0 | 766 | 50 | 28459 | 468 | 2310 | steps_per_cycle_min 56 |
| mdll/spec/bands/tt_temp_-40 | 2420 | bands_c31 | 766 | 50 | 31495 | 468 | 2415 | steps_per_cycle_min 56 |
| mdll/spec/bands/tt_temp_125 | 2271 | bands_c0 | 766 | 50 | 24561 | 468 | 1989 | steps_per_cycle_min 56 |
| mdll/spec/bands/tt_temp_125 | 2271 | bands_c31 | 766 | 50 | 30504 | 468 | 2265 | steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_1 | 277 | run | 0 | - | 3069 | 488 | 277 | probe_steps_per_cycle_min 89, steps_per_cycle_min 58 |
| mdll/spec/duty/tt_sample_10 | 269 | run | 0 | - | 2976 | 488 | 269 | probe_steps_per_cycle_min 74, steps_per_cycle_min 55 |
| mdll/spec/duty/tt_sample_11 | 264 | run | 0 | - | 3006 | 488 | 264 | probe_steps_per_cycle_min 76, steps_per_cycle_min 57 |
| mdll/spec/duty/tt_sample_12 | 268 | run | 0 | - | 3014 | 488 | 268 | probe_steps_per_cycle_min 86, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_13 | 264 | run | 0 | - | 2971 | 488 | 264 | probe_steps_per_cycle_min 70, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_14 | 274 | run | 0 | - | 3072 | 488 | 274 | probe_steps_per_cycle_min 88, steps_per_cycle_min 59 |
| mdll/spec/duty/tt_sample_15 | 265 | run | 0 | - | 3035 | 488 | 265 | probe_steps_per_cycle_min 82, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_16 | 270 | run | 0 | - | 3013 | 488 | 270 | probe_steps_per_cycle_min 76, steps_per_cycle_min 57 |
| mdll/spec/duty/tt_sample_17 | 256 | run | 0 | - | 2956 | 488 | 256 | probe_steps_per_cycle_min 70, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_18 | 249 | run | 0 | - | 3008 | 488 | 249 | probe_steps_per_cycle_min 78, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_19 | 241 | run | 0 | - | 3009 | 488 | 241 | probe_steps_per_cycle_min 79, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_2 | 279 | run | 0 | - | 3086 | 488 | 279 | probe_steps_per_cycle_min 92, steps_per_cycle_min 58 |
| mdll/spec/duty/tt_sample_20 | 266 | run | 0 | - | 3011 | 488 | 266 | probe_steps_per_cycle_min 79, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_3 | 267 | run | 0 | - | 2983 | 488 | 267 | probe_steps_per_cycle_min 75, steps_per_cycle_min 55 |
| mdll/spec/duty/tt_sample_4 | 265 | run | 0 | - | 3061 | 488 | 265 | probe_steps_per_cycle_min 91, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_5 | 273 | run | 0 | - | 3004 | 488 | 273 | probe_steps_per_cycle_min 79, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_6 | 275 | run | 0 | - | 3089 | 488 | 275 | probe_steps_per_cycle_min 99, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_7 | 265 | run | 0 | - | 2993 | 488 | 265 | probe_steps_per_cycle_min 80, steps_per_cycle_min 55 |
| mdll/spec/duty/tt_sample_8 | 255 | run | 0 | - | 2992 | 488 | 255 | probe_steps_per_cycle_min 76, steps_per_cycle_min 56 |
| mdll/spec/duty/tt_sample_9 | 256 | run | 0 | - | 2984 | 488 | 256 | probe_steps_per_cycle_min 78, steps_per_cycle_min 55 |
| mdll/spec/flow/tt | 1853 | (no transient deck) | | | | | | - |
| mdll/spec/logic/tt | 163 | (no transient deck) | | | | | | - |
| mdll/spec/loop/ff_nsel_10 | 4654 | loop | 1538 | 250 | 80175 | 626 | 2249 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| mdll/spec/loop/ff_nsel_10 | 4654 | presets | 278 | 9.09 | 18610 | 628 | 2170 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| mdll/spec/loop/ff_nsel_10 | 4654 | probe | 112 | 250 | 2684 | 626 | 230 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 60, steps_per_cycle_min 60 |
| mdll/spec/loop/ff_nsel_8 | 4578 | loop | 1538 | 250 | 72141 | 626 | 2326 | presets_steps_per_cycle_min 59, probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| mdll/spec/loop/ff_nsel_8 | 4578 | presets | 278 | 9.09 | 16050 | 628 | 2025 | presets_steps_per_cycle_min 59, probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| mdll/spec/loop/ff_nsel_8 | 4578 | probe | 112 | 250 | 2335 | 626 | 222 | presets_steps_per_cycle_min 59, probe_steps_per_cycle_min 65, steps_per_cycle_min 65 |
| mdll/spec/loop/ss_nsel_10 | 3791 | loop | 1538 | 250 | 73303 | 626 | 2355 | presets_steps_per_cycle_min 53, probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| mdll/spec/loop/ss_nsel_10 | 3791 | presets | 194 | 9.09 | 11910 | 628 | 1189 | presets_steps_per_cycle_min 53, probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| mdll/spec/loop/ss_nsel_10 | 3791 | probe | 112 | 250 | 2496 | 626 | 242 | presets_steps_per_cycle_min 53, probe_steps_per_cycle_min 52, steps_per_cycle_min 51 |
| mdll/spec/loop/ss_nsel_8 | 3667 | loop | 1538 | 250 | 57593 | 626 | 2024 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| mdll/spec/loop/ss_nsel_8 | 3667 | presets | 264 | 9.09 | 14741 | 628 | 1442 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| mdll/spec/loop/ss_nsel_8 | 3667 | probe | 112 | 250 | 2081 | 626 | 196 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 53, steps_per_cycle_min 52 |
| mdll/spec/loop/tt_nsel_10 | 4086 | loop | 1538 | 250 | 75504 | 626 | 2117 | presets_steps_per_cycle_min 54, probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| mdll/spec/loop/tt_nsel_10 | 4086 | presets | 264 | 9.09 | 16959 | 628 | 1669 | presets_steps_per_cycle_min 54, probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| mdll/spec/loop/tt_nsel_10 | 4086 | probe | 112 | 250 | 2550 | 626 | 294 | presets_steps_per_cycle_min 54, probe_steps_per_cycle_min 54, steps_per_cycle_min 54 |
| mdll/spec/loop/tt_nsel_8 | 3939 | loop | 1538 | 250 | 64952 | 626 | 2137 | presets_steps_per_cycle_min 58, probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| mdll/spec/loop/tt_nsel_8 | 3939 | presets | 278 | 9.09 | 15812 | 628 | 1566 | presets_steps_per_cycle_min 58, probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| mdll/spec/loop/tt_nsel_8 | 3939 | probe | 112 | 250 | 2191 | 626 | 232 | presets_steps_per_cycle_min 58, probe_steps_per_cycle_min 57, steps_per_cycle_min 57 |
| mdll/spec/loop/tt_nsel_9 | 3482 | loop | 801.5 | 250 | 40030 | 626 | 1665 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| mdll/spec/loop/tt_nsel_9 | 3482 | presets | 264 | 9.09 | 15777 | 628 | 1562 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| mdll/spec/loop/tt_nsel_9 | 3482 | probe | 112 | 250 | 2366 | 626 | 251 | presets_steps_per_cycle_min 55, probe_steps_per_cycle_min 56, steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | dac | 2300 | 500 | 4701 | 628 | 373 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | start | 37 | 10 | 3763 | 628 | 92 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c0_0 | 22 | 10 | 2245 | 628 | 125 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c0_11 | 22 | 10 | 2245 | 628 | 66 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c0_31 | 22 | 10 | 2245 | 628 | 130 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c16_0 | 134 | 10 | 13619 | 628 | 1325 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c16_16 | 134 | 10 | 13619 | 628 | 1065 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c16_24 | 134 | 10 | 13619 | 628 | 1074 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c16_8 | 134 | 10 | 13619 | 628 | 1332 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c31_0 | 22 | 10 | 2245 | 628 | 113 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c31_11 | 22 | 10 | 2245 | 628 | 58 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | sweep_c31_31 | 22 | 10 | 2245 | 628 | 112 | steps_per_cycle_min 55 |
| mdll/spec/model/ff | 3197 | tspc | 115 | 5 | 87849 | 54 | 88 | steps_per_cycle_min 55 |
| mdll/spec/model/ss | 2817 | dac | 2300 | 500 | 4695 | 628 | 189 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | start | 37 | 10 | 3763 | 628 | 116 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c0_0 | 22 | 10 | 2245 | 628 | 122 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c0_30 | 22 | 10 | 2245 | 628 | 89 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c0_31 | 22 | 10 | 2245 | 628 | 137 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c16_0 | 134 | 10 | 13619 | 628 | 1167 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c16_16 | 134 | 10 | 13619 | 628 | 983 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c16_24 | 134 | 10 | 13619 | 628 | 1030 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c16_8 | 134 | 10 | 13619 | 628 | 1154 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c31_0 | 22 | 10 | 2245 | 628 | 121 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c31_30 | 22 | 10 | 2245 | 628 | 90 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | sweep_c31_31 | 22 | 10 | 2245 | 628 | 111 | steps_per_cycle_min 94 |
| mdll/spec/model/ss | 2817 | tspc | 115 | 5 | 87819 | 54 | 112 | steps_per_cycle_min 94 |
| mdll/spec/model/tt | 2881 | dac | 2300 | 500 | 4700 | 628 | 169 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | start | 37 | 10 | 3763 | 628 | 102 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c0_0 | 22 | 10 | 2245 | 628 | 125 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c0_24 | 22 | 10 | 2245 | 628 | 73 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c0_31 | 22 | 10 | 2245 | 628 | 131 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c16_0 | 134 | 10 | 13619 | 628 | 1204 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c16_16 | 134 | 10 | 13619 | 628 | 1050 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c16_24 | 134 | 10 | 13619 | 628 | 1061 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c16_8 | 134 | 10 | 13619 | 628 | 1208 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c31_0 | 22 | 10 | 2245 | 628 | 109 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c31_24 | 22 | 10 | 2245 | 628 | 81 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | sweep_c31_31 | 22 | 10 | 2245 | 628 | 115 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| mdll/spec/model/tt | 2881 | tspc | 115 | 5 | 87843 | 54 | 109 | steps_per_cycle_min 74, jitter_freq_steps_per_cycle_min 58, jitter_isf_steps_per_cycle_min 99 |
| ring/faults/ring_layout_tap_missing | 33 | (no transient deck) | | | | | | - |
| ring/spec/ring/ff_temp_-40 | 735 | run | 48 | 10 | 4816 | 416 | 735 | steps_per_cycle_min 69 |
| ring/spec/ring/ff_temp_125 | 619 | run | 48 | 10 | 4816 | 416 | 619 | steps_per_cycle_min 74 |
| ring/spec/ring/ss_temp_-40 | 775 | run | 48 | 10 | 4816 | 416 | 774 | steps_per_cycle_min 119 |
| ring/spec/ring/ss_temp_125 | 741 | run | 48 | 10 | 4816 | 416 | 741 | steps_per_cycle_min 115 |
| ring/spec/ring/tt_temp_-40 | 1009 | run | 48 | 10 | 4816 | 416 | 1009 | steps_per_cycle_min 89 |
| ring/spec/ring/tt_temp_125 | 888 | run | 48 | 10 | 4816 | 416 | 887 | steps_per_cycle_min 91 |

Sum of the decks' own wall times: 91691 s.


**Clean-clone run of commit 4a6f983** (`CI=true bash .ci/run` in a fresh clone, empty HOME, 8 cores, nothing else
on the machine; started 00:30 UTC on 21 December): green, both verdicts SIGNOFF OPEN, **4446 s** (74 minutes;
`CI wall time: 4446 s`); install, build and tests took about a minute. The IP's specification check: OPEN, 12 of 22
items passed (every failing one on signoff/pending), 4347 s; its faults' part: OPEN, 2 of 3 (both circuit faults
caught by their block checks, watchdog_tight_ignored pending as before), 37 s; the drawn ring's configuration,
beside it with -j 2: SIGNOFF OPEN (lvs and spec open as listed). Every row printed at every corner as in the run of
05d82a5, to the figure (the loop runs' time points to the point), but jitter 24.48 ps against 24.482 (the
estimate's own change, docs/jitter.md); ff N = 10 locked in 57 cycles.

Where its 4347 s went:
- The closed-loop runs, at the normal priority: presets 222-484 CPU s (a run's own `cpu presets` line), probes
  101-158 s of wall; their main runs 1026-2024 CPU s (1030-1430 in the run of 05d82a5: some 27-41 % more CPU for the
  same time points, the price of sharing every core with the band and model benches' twenty processes at the
  lower priority). The loop runs ended 2527-3712 s in (3228-3968 before), the agreement runs 1872-2660 s.
- The band runs (3611-4062 s) and the model runs (4123-4347 s), at the lower priority, then had the machine and
  were the tail: the last 635 s of the check were theirs alone (the model runs' block simulations two at a time, as
  their rule chose at the start).
- The step figures printed: loop 51-65 (ss N = 10 the least), probes 52-65, presets 53-59, agree 51-60, bands
  56-57, model 55-94, duty 55-59, ring (extracted) as printed by its runs.

**A run stopped, of commit a1f53d3** (the cuts without the priorities, the ring's configuration at -j 6): stopped at
61 minutes, with the loop runs' presets ended 35-42 minutes in and their main runs at 40 %: it would have ended near
85-90 minutes (docs/failures/ci-chains-starved.md).

**Clean-clone run of commit 05d82a5**: green, 5322 s (specification check 3969 s, faults 1313 s: the band fault's
six band runs and the capacitor fault's three model runs all at once). Its deck-by-deck table is in this file's
history (git log -p docs/ci.md).

**Earlier runs, for comparison:** the clean-clone run of commit 9b22ffd (the same benches before these changes, the
two configurations one after the other, signoff's default -j): 8824 s, specification check 5920 s, faults 2594 s
(the band fault's six band runs in three rounds). bf8ccba (without the flow, the duty bench and the ring's
configuration): 5183 s.

The run of 4a6f983's deck-by-deck table is in this file's history (git log -p docs/ci.md).

## What 3600 s needs (and 2700 s)

The bound is a clean-clone CI green within 3600 s on 8 cores, every run inside 60 % of its budget; three attempts
are recorded (docs/attempts/ci_time-1.md to -3.md) and the item stays on signoff/pending (ci_time). The CPU seconds
of the clean-clone run of 407da66, from each command bench's own lines (`cpu <deck>` and `bench cpu` in its run
folder's command.log), by part:

| part | runs | CPU s | share |
|---|---|---|---|
| loop, main runs (146 reference cycles each; 80 at N = 9) | 7 | 9,688 | 32 % |
| loop, presets and phase probes | 7 | 3,004 | 10 % |
| agreement, presets and probes | 3 | 1,294 | 4 % |
| agreement, closed loop to its decision (cycles 48-54) | 3 | 2,009 | 7 % |
| band bench (two decks a run) | 6 | 6,269 | 20 % |
| model bench (14 block decks, the model; the jitter estimate at tt) | 3 | 5,437 | 18 % |
| flow, logic bench | 2 | 969 | 3 % |
| duty samples (each 61-66 s alone, docs/ci.md above; none printed under signoff) | 20 | about 1,270 | 4 % |
| the drawn ring's six runs (107 s alone at tt -40 C, below) | 6 | about 640 | 2 % |
| all | 57 | about 30,600 | |

The run took 4752 s, so the eight cores delivered some 6.4 CPU seconds a second over it (81 % busy). At that rate
3600 s holds some 23,200 CPU s (24 % less than today), and on the landing CI's host of f51e0f8 (5464 s for the
same work, 15 % longer) some 20,100 (34 % less); 2700 s some 15,000-17,000 (half). The cuts that keep every figure
within its own accuracy are made (docs/attempts/ci_time-3.md); what is left is set by the plant:

- The closed-loop transistor decks with their presets and probes are 52 % of the CPU. Each main loop run spans 146
  reference cycles at the step rule's 50 points a ring cycle (the pacer holds 51-65), as no run locks and so no span
  can follow a lock. A lock at cycle 30 and a relock in 8 would let standby follow the det_jitter window and the
  reference's loss follow the relock: some 40 of the 146 cycles, about 2,600 CPU s. But with a lock the agreement
  bench goes on past its kick (to 945 ns) and runs the model's block simulations at its corner (1,400-2,300 CPU s
  a corner in the model bench): some 6,000 CPU s more. A loop that locks makes CI longer, not shorter.
- A time point's cost is the devices': each costs 4.4-4.7 Newton iterations set by the ring's edges (docs/bands.md),
  some 72 % of it device evaluation (shared notes, toolchain). The DAC's switch tree is 124 of the loop deck's 626
  MOSFETs (62 transmission gates), all but its root static; the plant's redesign of the DAC's string (an offset
  that puts every tap where one device conducts) would halve it, some 10 % off every deck that holds the DAC (the
  band, loop, model, agreement and duty decks).
- A plant that settles faster: the band slots and the presets' end points wait 15-22 ns after each change for the
  generator, VCTRL and the bias (docs/bands.md), and the model's tune decks keep a fixed 8 ps step (TUNE_TMAX) because the model's
  lock is brittle near a whole DAC code (docs/failures/model-lock-code-fraction.md).
- The drawn ring in every run of the IP (not yet: every run of signoff/mdll.toml simulates the schematic ring) would
  add to every deck. Measured on the extracted deck of the drawn ring's run at tt -40 C of the clean-clone run of
  407da66 (`ngspice -b run.sp` on a copy of its run folder, alone, with `rusage all`): 106.6 s in all, 90.4 s of
  transient analysis, 4815 time points and 15,367 iterations, f_high_mhz 1114.29; its mdll_ring holds 452 MOSFETs
  (Magic extracts every finger as its own device) and 2,215 capacitors. The same deck with the extracted ring's
  parallel fingers merged into one device each (same nets, model, w and l; m = the count, junction areas and
  perimeters averaged with the drain and source swapped where a finger is drawn mirrored; 184 MOSFETs; the netlist
  that scripts/merge_parallel.py writes, device for device): 49.3 s in all, 44.0 s of analysis, the same 4815
  points and 15,368 iterations, f_high_mhz 1114.29. The schematic ring's run of the same deck (`signoff sim signoff/ring.toml ring --corner tt
  --schematic`, f51e0f8): 52 s wall for both temperatures side by side. signoff's `extracted` key takes the
  project's own netlist where it matches the schematic, so the IP's runs on the drawn ring need the merged netlist
  to stay near today's cost. `make layout-check` (layout/ring_drawn.toml, the leaf files without their estimated
  wire loads) now signs off on it: Magic's extraction (`signoff extract layout/ring_drawn.toml mdll_ring -D
  merged=`), merged, as the configuration's `extracted`. Run on a clean worktree of commit 9f94e3a with this
  change: drc, lvs and pex passed, ring_high 834.76 MHz at ss -40 C and 1445.6 at ff -40 C, as on Magic's own
  netlist, its six runs in 129 s of signoff's spec part.
