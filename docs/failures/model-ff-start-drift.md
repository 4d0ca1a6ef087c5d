# model: the ring's start-up drift at ff does not fit a decay

**Seen:** `signoff sim signoff/mdll.toml model --corner ff` (commit 5511758, schematic): the bench stopped
with "the start-up drift does not decay (0.0280 then 0.0455)" after its tune sweeps and the start run. The
ring, started from its stopped phase in the band nearest 900 MHz at code 16, ran 2.8 % slow over its first
reference period and 4.6 % slow over its second, against the sweep's period (the ring started from an
operating point with RUN = 1). At tt and ss the same two windows fall (6.2 % then 0.3 % at tt).
**Cause:** not yet found. The start run's operating point has RUN = 0 (the ring's VCTRL input switch
open), so after RUN rises the ring's control input loads VCTRL through the DAC's filter (tau about 40 ns)
and the period drifts over tens of ns as well as over the generator's few ns; at ff the two parts may
have opposite signs. A fit over a single exponential and two windows can't hold both.
**Fix:** open: a longer start run (three or more reference periods) and a fit with a free steady period
and two time constants, tested against known answers; until then the model bench gives no figure at ff.
