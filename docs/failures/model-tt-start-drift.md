# model: the ring's start-up drift at tt no longer fits a decay

**Seen:** the agreement bench's block simulations (`signoff sim signoff/mdll.toml agree --corner tt`, the
model bench's extraction, schematic, commit after d962700 with the kick): the start run, band 13 at code
16, gave mean periods 5.4 % and then 9.0 % over the sweep's steady period over its first two reference
periods after RUN, so `fit.start_drift` stopped with "the start-up drift does not decay (0.0540 then
0.0903)". With the design of commit 5511758 the same windows fell (6.2 % then 0.3 %); at ff they rose then
too (docs/failures/model-ff-start-drift.md).
**Cause:** the same as at ff: the start run begins with RUN = 0, so after RUN rises the ring's current
generator settles over some 8 ns and VCTRL, loaded by the ring's control input, over the DAC's 40 ns
filter (docs/failures/ring-start-settling.md); since the ring now starts through the reference (RUN at
REF's falling edge, the first edge on REF's rise) the slow part dominates both windows. One decaying
exponential over two windows can't hold it.
**Fix:** open for the model bench (a longer start run and a fit with two time constants); the model bench
still stops there. The agreement bench, whose figure is read microseconds after the start, calls the
extraction with `drift_optional`: a drift that does not fit is left out of the model (amplitude 0) and the
log says so; the first edge after RUN is still measured.
