# The loop bench's pacer A on the drawn ring: 49 time points in a short injected cycle

What failed: `signoff sim signoff/mdll.toml loop --corner ss --at nsel=10 --out build/signoff/lead_loop_ss10` on a
worktree of commit a647119 (the drawn ring, extracted, its select latch sized for its wiring) failed the bench's
step rule at its end: steps_per_cycle_min 49 against 50 ("the step rules are broken"), so its figures were not
judged (the run printed min_phase_pct 19.086, refloss_cycles 3.734, holdover_pct 1.985, not locked; 1256 CPU s in
its main run, 72,986 time points).

Cause, from the run's own record (loop.txt: the ring's rising edges and the time points between them): the
cycle with 49 points is an injected cycle of 878.1 ps at 426 ns, the reference taking the mux some 120 ps early
on the unlocked loop; the other cycles under 52 points are 918-967 ps long. Pacer A's step, 0.102 / (5.5 f_nom),
gives some 54 points a nominal 1.0 ns cycle, so a cycle 12 % short gets 47-49 (the error control adds a few at
the edges). The ring itself was not faster than the nominal frequency (its code-31 frequency in that band is
1093 MHz, but the loop's code stayed near 14-17).

Fix: PACE_A 6.2 (benches/loop.py): some 61 points a nominal cycle, 50 in a cycle 18 % short; the agreement bench's
closed-loop deck uses the same pacer. The step rule (50) is unchanged. The fix was not rerun before the
clean-clone CI, which runs the loop bench at every corner and N.
