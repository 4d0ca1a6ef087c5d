# ci_time, attempt 1: the band and model benches stepping aside for the closed-loop runs

*Commits named here that main's history does not hold are those of submissions that did not land; their work is on
main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

The bound: a clean-clone `.ci/run` green within 3600 s on 8 cores, every run inside 60 % of its budget (docs/ci.md).

What was tried: the band and model benches at nice 10 (mdllbench.step_aside) beside the closed-loop runs at nice 0,
so that the longest chains (the loop and agreement runs) got the cores first; the model bench's block simulations
four or two at a time as the one-minute load average left cores idle; budgets of 90, 100, 90, 90 and 60 minutes
(band, loop, agreement, model, flow) and a deck time-out of 85 minutes.

What it gave:
- Clean-clone run of commit 4a6f983 (8 cores, nothing else running): green, 4446 s.
- Clean-clone run of commit 2cc74c2 on a host some 35 % slower (the design review's): red, 5504 s. The band and model
  benches got almost no CPU until the closed-loop runs ended 56-85 minutes in, and four of the six band runs hit
  their decks' 85-minute time-out (docs/failures/ci-priority-starved.md).

Why it can't reach the bound: a priority moves CPU between runs, not out of them; the sum of CPU seconds was the same,
and the niced runs were starved on the slower host. Removed at commit 106261b (one priority for every process, no
choice from the load: tests/test_schedule.py).
