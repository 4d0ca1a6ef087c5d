# The agreement bench's unpaced decks under the step rule at ss

**Seen:** counted afterwards from the records of CI's run of commit 05d82a5 (measure.steps_per_cycle on
spec/agree/ss's probe.txt from RUN's rise, and on agree_before_kick.txt from the first injection to its pause):
48 time points in the probe's fewest ring cycle and 49 in the closed loop's, under the rule of 50 (tt 51 and 51,
ff 57 and 57). The bench printed no step figure, so nothing failed.

**Cause:** both decks ran at a fixed largest step of T/50 (20 ps at N = 10), which puts about 50 points in a ring
cycle of the nominal 1 ns and fewer in a shorter one: at ss the free-running ring on its preset code (23, above
its lock code 22.66) ran cycles down to 966 ps in the probe, and the closed loop's shortest cycles were 914 ps
(tt: 978 and 923 ps, where the error control's own steps at the edges kept 51).

**Fix:** the decks are paced as the loop bench's (benches/agree.py, commit ce929f4): the largest step
loop.PACED_TMAX with pacer A wherever the ring runs, some 55 points in a nominal ring cycle, and the bench
counts `probe_steps_per_cycle_min` and `steps_per_cycle_min` from its own time points and fails below 50. At tt
the paced run printed 54 and 54 (docs/model.md, The transistor run paced). ss has not been run with the paced
bench; the loop bench's paced decks there printed 51 and 52 in CI's run of 05d82a5.
