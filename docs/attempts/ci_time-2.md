# ci_time, attempt 2: one priority, every long chain started at once, budgets as long as CI allows

The bound: a clean-clone `.ci/run` green within 3600 s on 8 cores, every run inside 60 % of its budget (docs/ci.md).

What was tried (commits 106261b to fad5f30): every process at one priority; no parallelism, order or span chosen from
the machine's load (the model's block simulations two at a time always); SIGNOFF_JOBS three times the cores (24 on
8), so that all 19 long runs (band, loop, model, agreement) start at the first second in the locked rows' order,
and the short runs (duty samples, logic, flow) fill the cores as runs end; the drawn ring's configuration beside it
at -j 2; budgets and deck time-outs of 110 minutes; the faults' circuit checks on block benches of seconds; the
loop presets by bisection, the agreement bench paced and stopped at its decision, the jitter estimate and the duty
spans shortened (each cut measured on one bench at one corner: docs/ci.md, What each bench spends, and what was cut).

What it gave:
- Clean-clone run of commit 407da66 (8 cores, nothing else running): 4752 s, its specification check OPEN; red only
  in the faults' part, on the benches' CPU line (mended at fad5f30: docs/failures/ci-cpu-line-hid-fault-reason.md).
  The loop runs at ff, N = 8 and 10 ended 4578 and 4654 s in (69 and 71 % of their budgets), tt, N = 10 at 62 %.
- The landing CI of commit f51e0f8 (the same schedule with the mend; its own host): green, 5464 s.

Why it can't reach the bound: under one priority the sum of the runs' CPU seconds sets the time (28,741 CPU s in
the 21 command runs of 407da66, about 30,600 with the duty samples and the drawn ring's runs: 3,825 s on 8 cores
perfectly packed), and the schedule already keeps the cores 81 % busy over the whole run (docs/ci.md, What 3600 s
needs).
