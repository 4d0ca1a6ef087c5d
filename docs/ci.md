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

No clean-clone run of this configuration has finished yet.
