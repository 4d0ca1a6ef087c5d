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
**Later** (the model bench at tt, commit 56527a5 and the decks that start from the settled operating point):
the start run, band 25 at code 16, starts at VCTRL = 0.800 V with the generator settled, and its periods
run 1105.6, 1115.7, 1120.5, 1122.4, 1124.1 ps up to a settled 1126.3 ps: a drift of -3.2 % decaying in
2.1 ns. The two-window fit still could not take it: the second window is settled to within the sweep's own
error, so its sign is the sweep's (the sweep read band 25 1.2 % fast with 2 ns of settling after a band
change: "0.0078 then 0.0124"). **Fix:** the drift is fitted period by period (`fit.start_drift_periods`:
each period's deviation from the start run's own settled period, over its last reference period, a
log-linear least-squares fit while it stays over 0.1 %), and the sweeps settle 6 ns after a band change, 8
bands a deck from the operating point (band 25 then reads 0.4 % fast against the start run's settled
period). The model bench no longer needs `drift_optional`.
