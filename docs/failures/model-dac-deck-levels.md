# model: the model bench's DAC deck reads no DAC levels and no filter step

**Seen:** the agreement bench's block simulations at tt (the model bench's `dac` deck, schematic, commit
after d962700 with the kick): the operating point at every DAC code gave VCTRL between 4.5 and 5.1 mV, in
no order with the code, and the transient's VCTRL started at 4.5 mV and rose to 0.93 V over some 200 ns
(0.157 V at the code step, 10 ns in). The bench took the rise for the code step (tau 35.6 ns "unloaded")
and scaled it by the loaded levels' span over the operating points' (about 33000): a filter time constant
of 1.15 ms went into params.json with no error.
**Cause:** the DAC's isolation gate is driven by an RC-delayed enable (circuits/mdll_dac.sp: ND on a
215 kOhm, 1.5 pF node, NAND with EN); the deck's operating point (ring stopped, RUN = 0) lands with the
gate isolating, so the filter capacitor sits near 0 V and only charges once the transient runs. The deck
was written before the isolation delay was added.
**Fix:** the model bench now stops (BenchError) when the operating points' levels do not rise with the
code, and when VCTRL moves by more than 2 mV over the 5 ns before the code step, instead of writing a
parameter set from them. Open: a DAC deck that reads the levels from a settled transient (or an .ic on the
delay node), so that the model gets its DAC parameters again.
