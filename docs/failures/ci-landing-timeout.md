# CI did not finish within its 7200 s (commit c7a0bb7)

*Commits named here that main's history does not hold (5fd45e6, 0ebd5d1, 2efc978, 9b22ffd, c7a0bb7) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

What happened: the CI run of commit c7a0bb7 (main with the flow bench, the duty bench and the ring's
configuration after the IP's) was stopped at CI's limit of 7200 s while `signoff run signoff/mdll.toml` was
still running; the last green clean-clone run (commit c2fe6d3) had taken 6578 s, the specification's runs 4481
s and the faults' 2018 s, before those three parts were added.

Cause, read from the run folders of the clean-clone run of commit 0ebd5d1 (spec/*/*, by their files' times):
signoff starts the runs in the order of the rows (bands, loop, model, agree, duty, logic, flow), eight at a
time, so the specification's part is bound by its total simulation time, some 600 core-minutes, most of it the
seven loop runs and the three agreement runs. Of the faults' part, which starts after it, the longest run was
the model bench at tt under the capacitor fault: the jitter estimate (16.5 minutes there) ran only after the
block simulations (18 minutes), one after the other, while the other fault runs had ended and most cores stood
idle. The flow (13 to 19 minutes, last in the row order), the duty bench's 20 samples and the ring's own
configuration (4 minutes, after the IP's) added some 15 minutes to the 110 minutes of before.

Fix: the model bench starts the jitter estimate beside its block simulations at tt, and the model and the
agreement benches run four block simulations at a time in place of two where the machine has the idle cores for
them when the bench starts (benches/modelbench.py block_jobs, benches/mdllbench.py idle_cores: the cores less
the 1-minute load average). The band bench runs its two DAC codes as two decks side by side (one ngspice thread
each; 19-21 minutes a run in one deck under CI's load, the bench's first runs, ahead of five of the seven loop
runs). Every deck is simulated alone either way, to the same figures; only the wall time differs. The clean-clone
run of commit 2efc978 (before the band bench's change, with other simulations beside it for part of the time)
took its bands 17-21 minutes, its model run at tt 36 minutes (the jitter estimate after the block
simulations on the busy machine) and its agreement runs their whole 30 minutes. The flow's REF domain now meets setup with
register stages (docs/flow.md), so its repair steps have less to do. Tried and not taken: ngspice's trtol kept
at 7 with the XSPICE devices, with and without a T/25 step in the loop deck (docs/loop.md), and the tune sweeps
at a 20 ps step, which stopped with "Timestep too small" at a band switch.

The same clean-clone run of 2efc978 then lost three of its seven loop runs (tt N = 10, ff N = 8 and 10) to the
loop bench's budget of 60 minutes: the machine carried trial runs of the band and model benches beside CI for
part of the time (some 11-13 processes on 8 cores), and those runs took over an hour, so refloss_flag and
holdover were unmeasured there and the run failed. Fix: nothing heavy beside CI, and the loop bench's budget
75 minutes (its main run's own time-out 70), against its 40-48 minutes under CI's own load.

## The landing run of commit 4ee5784 (not in the repository), and what the machine gives under load

**Seen:** CI's run of commit 4ee5784 (not in the repository; with every change above) also stopped at its 7200 s, in the faults'
part of `signoff run signoff/mdll.toml` (the specification's part had printed its report), so the drawn
ring's configuration never ran.

**Cause:** the machine's eight cores give far less than eight runs' worth of simulation when all are busy.
The phase probe's deck of the loop bench (tt, N = 10, 112 ns of the closed loop; benches/loop.py phase_probe)
took 54 s alone, 62.6 s each with four copies at once and 88-94 s each with eight (ngspice, one thread each,
on an otherwise idle machine): eight busy cores do the work of about 4.8 idle ones. The loop bench at tt,
N = 10 took 25.5 minutes alone (presets 4.1, phase probe 1.5, main run 19.7; `signoff sim signoff/mdll.toml
loop --corner tt --at nsel=10` at 4ee5784 (not in the repository), the same figures as docs/loop.md's run) against 40-48 under CI's
load. CI's time is therefore set by the sum of its simulations, not by the longest one, and the agreement
bench spent three runs of its whole 30 minutes on a result known before its kick: the transistor loop not
locked.

**Fix:** the agreement bench's transistor run pauses a quarter period after the kicked cycle opens and stops
there when the loop did not lock before the kick (benches/mdllbench.py run_ngspice_with_checkpoint; docs/model.md,
The checkpoint): at tt it took 15.0 minutes and 27 CPU minutes beside one loop run, and printed the model's
settling and the reason the transistors' is not measured, where CI's runs had been stopped at 30 minutes with
no figure.

## The clean-clone run of commit 5fd45e6 (the checkpoint alone)

**Seen** (`CI=true bash .ci/run` on a clean clone, empty HOME, 8 cores, nothing else on the machine): the
specification's check ended OPEN (12 of 22 items passed, each failing one on signoff/pending) after 4936 s, but all three agreement
runs were again stopped at their 30 minutes. From the run folders' times: the band runs 13.5-16 minutes (12
decks and two loop runs on 8 cores); the loop runs 49 minutes (tt, N = 8 and 9, their presets 10 and probe 3
minutes beside the band runs) to 59 and 64 (ff, N = 8 and 10: presets 11.5 minutes, main runs 44 and 49);
the model runs 17 (tt, with the jitter estimate), 15 (ss) and 25 (ff) minutes; the agreement runs started
only as the first loop runs ended (08:59-09:02, 49-52 minutes in), and their block simulations, two at a
time on the loaded machine, took 18-25 minutes before the transistor run could take its presets from the
tune sweeps: the ff run's transistor deck started 27 minutes after the bench, and the bench's 30 minutes ran
out. The faults' part had not ended 14 minutes later, when the run was stopped to make room for the next.

**Fix:** the agreement bench runs its transistors first, from the loop bench's own presets (its open-loop
runs, 4 minutes alone), and the model bench's block simulations only once the loop has locked before the kick
(beside the rest of the transistor run); with no lock it ends at its checkpoint, some 15 minutes alone. Its
budget is 45 minutes, for the run with a lock on a loaded machine.

## The clean-clone run of commit 9b22ffd (the transistors first)

**Seen:** the specification's check OPEN in 5920 s (12 of 22 items passed; model_agreement now failed as
measured, not by a time-out: its three runs took 24-35 minutes), against 4936 s for the same simulations in the
run of 5fd45e6: the band runs took 19-22 minutes here against 13.5-16 there, so the machine's speed varies by
some 25% from run to run. The faults' part then ran each fault's conditions two at a time: the band fault's
six band runs in three rounds, tt, ss, ff (11:24, 11:41, about 11:55 by the run folders' times), the
capacitor fault's three model runs in two, so the faults' part is bound by three band-bench runs one after
the other (some 15 minutes each with four ngspice on the machine), not by its total simulation time.

**Next:** the band bench's wall time a run is the lever for the faults' part: more, shorter decks where the
machine has the idle cores (as the model bench's block_jobs does), which needs each deck's first band settled as
the others are (its ring starts from RUN, not from a band change); then the loop bench's spans driven by its
checkpoint, and its presets' survey in one transient.
