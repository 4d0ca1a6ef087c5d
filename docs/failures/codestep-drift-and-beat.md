# code-step bench: the ring's start-up drift and the reference's beat read as part of the step

**Seen:** on the first complete code-step runs at tt (band 26, N = 10, one deck per step; the ring's period a centred
mean over ten cycles), the one-LSB step 14 to 15 read its 63 % point at 51.7 ns and the step back 49.5 ns. Before
the step (at 52 ns) the ten-cycle mean still fell by about 1 ps over 30 ns (1008.6 ps at 20 ns, 1007.8 at 50 ns; the
step is 7 ps), and after it the mean wandered by +-0.3 ps with a period of some 150 ns. Taking the same deck with
no step away (a "still" run) removed the drift and moved the two points to 59.3 and 50.7 ns: still 9 ns apart for
steps whose VCTRL, na and VCP1 points agreed within 0.3 ns.
**Cause:** two things the step does not cause. (1) The ring's own start-up: RUN starts it at 1 ns from the operating
point, and its period settles for some 100 ns. (2) Each REF edge moves the one ring period it falls in by a few ps
(through the mux's REF input and the quantizer's clock); the ring's ten cycles (10.07 ns) beat against the 10 ns
reference, so the REF edge walks through the ring's cycle every 15 reference periods and the ten-cycle mean
wanders with it. The single periods show it: 1003.3 ps five times and 1010.5 five times (the counter's pattern),
with one period in every ten moved to 999.6-1012.3 ps.
**Fix:** every series is the stepped run's less the still run's (same deck, same start code, no step): zero before
the step to the solver's precision (1 fs on the period). And the reference stops after the step's edge (and the
falling edge half a period later) in both runs, so no REF edge perturbs the periods the step response is read from.
