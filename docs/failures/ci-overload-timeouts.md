# CI: bench time-outs when the ring's configuration ran beside the IP's

*Commits named here that main's history does not hold (0ebd5d1) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

**Seen:** `.ci/run` on a clean clone of commit 0ebd5d1 (8 cores, empty HOME), with make signoff starting
`signoff run signoff/ring.toml` beside `signoff run signoff/mdll.toml` and an OpenROAD flow run (two threads, a
flow bench tried on another copy) on the same machine for its first 20 minutes: the band bench took 27 to 30
minutes a corner (11 to 14 in the CI run of c2fe6d3), its ngspice run at ff -40 C stopped at the bench's own
30-minute limit, and the loop bench at tt, N = 10 had not finished after signoff's 60 minutes. signoff's verdict
for mdll was SIGNOFF ERROR (spec: range_low, range_high, band_overlap, refloss_flag, holdover, min_phase and
power gave no value at those runs); ring's was SIGNOFF OPEN, as planned.
**Cause:** some 18 simulations and tool runs on 8 cores: both configurations schedule up to 8 jobs each, and
the benches' limits are wall-clock minutes, so running them side by side slowed every run of the IP's past its
limit.
**Fix:** make signoff runs the two configurations one after the other again (the IP's first), so that each gets
the whole machine; no other run shares the machine with CI.
