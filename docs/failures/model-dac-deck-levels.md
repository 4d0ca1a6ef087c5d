# model: the model bench's DAC deck reads no DAC levels and no filter step

**Seen:** the agreement bench's block simulations at tt (the model bench's `dac` deck, schematic, commit
after d962700 with the kick): the operating point at every DAC code gave VCTRL between 4.5 and 5.1 mV, in
no order with the code, and the transient's VCTRL started at 4.5 mV and rose to 0.93 V over some 200 ns
(0.157 V at the code step, 10 ns in). The bench took the rise for the code step (tau 35.6 ns "unloaded")
and scaled it by the loaded levels' span over the operating points' (about 33000): a filter time constant
of 1.15 ms went into params.json with no error.
**Cause:** the deck's operating point did not converge: with the counter's reset released (RSTB = 1) and the
ring stopped, the counter's dynamic nodes have no DC state, so Newton, gmin stepping and source stepping all
failed (the log says so) and ngspice fell back to the pseudo-transient of OP_CONTROL (benches/mdllbench.py:
100 ns in 1 ns steps from 0 V). 100 ns is inside the DAC's hold timer (circuits/mdll_dac.sp: the
RC-delayed enable ND, 215 kOhm and 1.5 pF, closes the isolation gate some 200 ns after EN rises), so the
"operating point" came out with ND at 0.81 V, the isolation gate open, the filter capacitor near 0 V and the
string not settled: VCTRL 10 mV at code 16 (printed by a probe deck at tt). The other open-loop decks had
been given the counter held in reset over the operating point (commit 198085e); the DAC deck had not.
**Fix:** the DAC deck holds the counter in reset all through (the ring is stopped in it, so the counter has
no clock) and keeps EN high at every operating point: Newton (with dynamic gmin stepping at some codes)
converges at every code at tt, ND sits at VDD, the isolation gate conducts, and VCTRL is the code's
settled level (0.800 V at code 16, 0.552 to 1.024 V over the codes, loaded by the stopped ring's control
input, which EN now connects). The model bench now also stops when a DAC operating point falls back to the
pseudo-transient (its log's "Transient op started"), besides its checks that the levels rise with the code
and that VCTRL is still before the code step.
**Also seen** (the model bench at tt on the ring whose generator and VCTRL input EN gates, commit 56527a5):
every block deck of the model bench fell back to the pseudo-transient the same way, each with the counter's
reset released over its operating point: the tune sweeps (which also held RUN = 1 over it, from the time RUN
gated the generator) started with VCTRL at 46 mV and read the bands while it rose (bands 0-5 at 430, 439,
454, 468, 413, 410 MHz, out of order), and the start run started at 14 mV, so its drift read 5.3 % then
5.8 % (no decay). **Fix:** every block deck starts from the stopped core's operating point with EN high and
the counter held in reset (released at 0.5 ns in the sweeps and the start run, RUN rising at 1 ns), and the
bench fails any deck whose log shows the pseudo-transient; the sweeps then start at VCTRL = 0.800 V (code 16)
and read the bands in order.
