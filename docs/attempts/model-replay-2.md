# The replay's alternation at N = 10 (attempt 2: the quantizer's flip in the loop)

**Target:** as attempt 1 (the record 'The replay's alternation at N = 10', attempt 1): the model, started as the loop bench starts,
reproduces the tt loop runs of commit de206cc at N = 8 and 10 within 25 % (first zero crossing, first overshoot,
the alternation's size).

**What was tried:** the quantizer's flip measured in the closed loop instead of taken from the injection bench.
The loop bench now records v(early); its run at tt, N = 8 at commit 8d47505 (`signoff sim signoff/mdll.toml loop
--corner tt --at nsel=8 --out build/signoff/loop2_tt_n8`, commit 8d47505, 502 s wall, the same injected-cycle
errors as de206cc's run in every cycle) gives each injected cycle's EARLY. model/fit.py `loop_flip` places each
cycle on the injection table by its error less its free cycles' mean error and finds the threshold that the
fewest EARLY values contradict: x = -14.3 ps (3 of 73 cycles against it), against the injection bench's -9.73 ps
(its free-running ring, one window). The same at N = 10 (`--at nsel=10 --out build/signoff/loop2_tt_n10`, commit
8d47505, 720 s wall, the same errors as de206cc's run; its EARLY differs from the one derived from de206cc's
record in 18 of 139 cycles) gives x = -28.0 ps (4 of 73). The measured plant takes the loop's flip at each N,
interpolated over N (tests/cases/plant_measured_tt.json, `make plant-measured`).

**What it gave** (`make model-replay`, model against transistors):

| figure | N = 8, flip -9.73 ps | N = 8, flip -14.3 ps | N = 8 transistors | N = 10, flip -9.73 ps | N = 10, flip -14.3 ps | N = 10, flip -28.0 ps | N = 10 transistors |
|---|---|---|---|---|---|---|---|
| first zero crossing | 245.3 ns | 245.3 ns | 254.4 ns | 232.6 ns | 232.6 ns | 232.6 ns | 229.9 ns |
| first overshoot | -71.0 ps | -83.1 ps | -83.0 ps | -93.7 ps | -93.7 ps | -129.0 ps | -123.0 ps |
| alternation | 3.5 ps | 2.1 ps | 2.5 ps | 1.5 ps | 5.7 ps | 8.5 ps | 16.4 ps |
| final code (20 cycles) | 13.25 | 12.95 | 12.80 | 14.85 | 14.60 | 14.25 | 14.45 |
| DAC code the transistors' in cycles | 0-26 (48 of 72) | 0-27 (54 of 72) | | 0-25 (46 of 72) | 0-25 (45 of 72) | 0-47 (61 of 72) | |

So N = 8 meets all three (0.1-16 %) and N = 10 the first two (1.2 and 4.9 %); N = 10 still misses the
alternation (48 %): the model's starts some 14 cycles later than the transistors' (cycle 58 against 44). At the loop's flip the
table's injected error is some -14 ps at N = 8 and -43 ps at N = 10 (e(-14.3 ps), e(-28.0 ps)): the transistors' last 10 cycles before standby at N = 8 sit
at -3.6 to -32.8 ps, and no loop on this injection can hold the 10 ps of the design targets there
(The time-step model, What lock needs on the plant). What stays: the injection table at N = 8 and across the
flip at finer steps, and why the loop's flip lies 5-18 ps below the injection bench's (the bench injects once
from a free-running ring; the loop every reference period).

Why the N = 10 alternation is hard to hit: in the N = 10 run with v(early) the transistors' EARLY stays 1 over
cycles 47-63 while the error alternates by +-20-30 ps, so the alternation is not the quantizer's; the DAC code
toggles 14/15 nearly every cycle there (the delta-sigma's dither at period 2), and the injection map passes a
period-2 phase step with a gain of 1 / (1 + S), S its slope (-0.9 from the table near the flip: some 10; -0.95:
20). The size of the alternation is then set by the slope to a few per cent, finer than the committed table's 14
points resolve (de/dx 1.85-2.13 between -50.8 and +1.0 ps); an e(x) 5 % and 10 % steeper gave 2.1 and 35.5 ps at
N = 10 (attempt 1). Over cycles 47-57 the model's error alternates by some +-5-10 ps about the same mean.
