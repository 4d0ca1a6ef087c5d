# CI: the closed-loop runs starved under an equal share of the cores

**Seen:** the clean-clone CI of commit a1f53d3 (`CI=true bash .ci/run`, empty HOME, 8 cores; the faults moved to
their block checks, the agreement bench paced, the presets' bisection, the jitter estimate halved). Every
specification run started at once (signoff -j 24), 46 ngspice at the peak. The seven loop runs' presets, which
took 132-388 CPU s in scratch runs of their own, ended 35 to 42 minutes in (in the run of 05d82a5, with three decks of 18 points, some
25 minutes); their main runs had reached 600-620 ns of 1538 at 61 minutes, when the run was stopped, everything
else done: it would have ended near 85-90 minutes, no faster than the 5322 s of 05d82a5 although its faults' part
had fallen from 1313 s to a few minutes. Memory: 0.35 GB free of 23.5 GB ten minutes in (the three model benches
at four block simulations each, as the machine looked idle to idle_cores when they started, and the drawn ring's
six runs beside at 0.64 GB each).

**Cause:** Linux gives every runnable process an equal share. With some 45 simulations at once, each closed-loop
run (presets, probe and main run one after another: CI's longest chain) got about a sixth of a core until the
others ended, and then ran its 1000-1500 CPU s main run with the rest of the machine idle around it. The work's
sum over the cores bounds CI's time only when the longest chains are not left for last.

**Fix:** the band and model benches, whose runs are many shorter simulations side by side, lower their own CPU
priority (mdllbench.step_aside, nice 10), so the closed-loop runs get the cores first and those benches what the
chains leave; the drawn ring's configuration runs beside with -j 2 (two ring runs at a time, 1.3 GB instead of
3.8 GB). Priority and parallelism change only the wall time: every deck is simulated alone, to the same result.
**Outcome** (the clean-clone run of the fix, commit 4a6f983, 4446 s: docs/ci.md, The runs): the closed-loop runs
ended 2527-3712 s in, their presets by 16 minutes, but their main runs took 27-41 % more CPU for the same time
points beside the twenty lower-priority processes, and the band and model runs became the tail (the check 4347 s
against 3969 s in the run of 05d82a5). The sum of the work, not its order, sets the time (docs/ci.md, What stands
between this and 2700 s).
