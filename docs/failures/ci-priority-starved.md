# CI red on a slower host: the band runs starved behind a priority and timed out

**Seen:** a clean-clone `CI=true bash .ci/run` of commit 2cc74c2 at design review (8 cores, empty HOME, a host of
the developers' kind some 35 % slower than theirs): `signoff run signoff/mdll.toml` ended SIGNOFF FAIL after 5397 s
(the whole CI 5504 s): four of the six band runs (tt and ff, -40 and 125 C) timed out in `bands_c0.sp` after the
deck's own 85 minutes (mdllbench.DECK_MINUTES), at bands 20-30 of 31, so range_low, range_high and band_overlap had
no value at four corners. The make recipe then stopped at the failing `signoff run ... | tee` (pipefail), so the
drawn ring's log, both verdicts and signoff/pending were not printed.

**Cause:** the band and model benches ran at nice 10 (mdllbench.step_aside) beside ten closed-loop runs at nice 0
on eight cores, so they got almost no CPU until the closed-loop runs ended, 56-85 minutes in on that host (42-62
on the developers'), and then had minutes left of an 85-minute time-out that was also shorter than the band
bench's 90-minute budget. The model bench took 4 or 2 block simulations at a time from the one-minute load average
(mdllbench.idle_cores), so its schedule moved from run to run. A green CI on one host could be red on the next.

**Fix (commits 106261b, bd7c144, 0f0d94d):** one priority for every process and no choice from the load (the model's
block simulations two at a time always; tests/test_schedule.py fails on a bench that reads the load or lowers its
priority); every deck's own time-out 110 minutes, never under a bench's budget (tested against signoff/mdll.toml);
the band, loop, agreement, model and flow budgets 110 minutes (0f0d94d: 100, then 110); make signoff prints both logs, both verdicts and
signoff/pending before it exits. docs/ci.md, How the work is scheduled.
