# code-step bench: the transient's step collapsed at a reference edge

**Seen:** the first code-step deck at tt (`signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10`, band 26,
the step 14 to 15 at 52 ns) stopped at 127 ns: "Timestep too small; time = 1.27e-07, timestep = 2.5e-23: trouble
with node v_d4#branch", with the largest step at T/50 = 20.00 ps. The same stop came with the unchanged code bits
as DC sources.
**Cause:** 127 ns is a breakpoint of the reference source (its rise at 2 + 12 x 10 + 5 ns) and a whole multiple of
the 20 ps largest step: the solver's own time, summed step by step, landed within 1e-23 s of the breakpoint and the
next step collapsed. The node named is only where the last Newton iteration failed.
**Fix:** the largest step is T/53 at the target frequency (18.87 ps at 1 GHz), not a divisor of the reference
period: every run at tt, ss and ff then ran through.
