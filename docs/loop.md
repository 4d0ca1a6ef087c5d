# The loop bench's run time

The closed-loop transistor bench (benches/loop.py) spends almost all of its time in ngspice stepping at its
largest time step, T/50 (20 ps at 1.0 GHz): at tt, N = 10, the phase probe's 332 ns took 14,806 time points
and the main run's 1.72 us 89,925, some 15 to 22 ms a point with three Newton iterations each (`rusage all` on a
60 ns copy of the probe deck: 31.7 s of its 44.7 s in device loading, about 630 kit transistors and 125
res_high_po resistors in the deck). Wall times below are one bench run alone on the 8-core machine with other
simulations beside it.

| variant (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=10`, schematic) | wall | last-10-cycle error | min_phase | refloss | holdover | standby |
|---|---|---|---|---|---|---|
| commit bf8ccba (bias-settle strap 20 from the start) | 45.4 min (presets 7.3, probe 4.8, main 33) | 38.17 ps | 39.29 % | 3.687 | 0.858 % | 189.55 uW |
| largest step T/25 in the probe and the main run (a copy of bf8ccba) | probe 2.7 min; main over 35 min, stopped | | | | | |
| strap 2 until the ring has started, 20 for the wake (commit 66fb522) | 36.1 min (probe 1 min) | 37.35 ps | 39.13 % | 3.687 | 0.858 % | 189.50 uW |
| ngspice's `set xtrtol=7` in the main run (trtol kept at its default of 7 with the XSPICE devices; a copy of c7a0bb7) | 41.5 min (main 32) | 40.23 ps | 38.60 % | 3.687 | 0.876 % | 189.53 uW |
| `set xtrtol=7` and the largest step T/25 in the main run (a copy of c7a0bb7) | 28.2 min (main 19) | 33.65 ps | 34.76 % | 3.681 | 0.512 % | 189.71 uW |

T/25 did not pay: with XSPICE devices in the deck ngspice lowers trtol to 1, and at the larger step its
truncation-error control took over (58% of the probe's points, but the main run no faster), so T/50 stays.
Keeping trtol at 7 (`set xtrtol=7`) at T/50 gave no time back either: the main run stays at its largest step
nearly everywhere. With T/25 as well the main run took 19 minutes instead of 28 to 32, but its figures moved
(min_phase by 4.4 points, holdover from 0.86 to 0.51 %): at T/25 the step is too coarse for the edges that
min_phase reads, so T/50 and ngspice's own trtol stay (both runs on the machine beside other simulations).
The deck starts from an operating point with the bias settled, so the first RUN waits 2 reference cycles, not
the 20 the wake needs after a standby (the logic reads its bias-settle strap only in BIAS and WAKE: the strap
moves from 2 to 20 six and a half cycles after the reset's release, while the loop is in START or later). Every
figure of the run moves by less than 1 ps or 0.2 %, and the bench takes 9 minutes less.

## Alone and under CI's load; ngspice's device bypass

At commit 4ee5784, `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10` alone on the idle 8-core
machine took 25.5 minutes (presets 4.1, phase probe 1.5, main run 19.7), with the figures of the 66fb522 row
above to the digit (37.35 ps, 39.13 %, 3.687, 0.858 %, 189.50 uW). In the clean-clone CI run of commit 5fd45e6
the same run took 49 minutes and the ff runs 59 and 64 (docs/failures/ci-landing-timeout.md): eight busy
cores do the work of about 4.8 idle ones on this machine (the phase probe's deck: 54 s alone, 62.6 s with
four copies at once, 88-94 s with eight).

Tried and not taken: ngspice's device bypass (`.option bypass=1`) on the phase probe's deck ran 19% faster
(69 against 86 s, the two side by side), but moved the free-running ring's period by 1-2 ps a cycle (79 ps
of phase after 45 cycles, one cycle 4.5 ps shorter than its neighbours): an error of the size of the
quantities the loop rows read, so the deck keeps ngspice's default.

The figures of every loop run in that CI run (commit 5fd45e6, schematic; signoff's spec/values.csv and each
run's log):

| run | presets (band, lock code, preset code) | lock | last-10-cycle error before standby | relock | min_phase | refloss | holdover | standby | power over the 20 cycles before standby |
|---|---|---|---|---|---|---|---|---|---|
| tt, N = 8 | 21, 17.01, 18 | not locked | 19.87 ps | not measured | 41.14 % | 3.701 | 0.983 % | 157.9 uW | 2.71 mW |
| tt, N = 9 | 24, 16.31, 17 | not locked | 43.35 ps | not measured | 30.56 % | 3.638 | 0.769 % | 186.5 uW | 2.96 mW |
| tt, N = 10 | 27, 13.76, 14 | not locked | 37.35 ps | not measured | 39.13 % | 3.687 | 0.858 % | 189.5 uW | 2.96 mW |
| ss, N = 8 | 28, 16.40, 17 | not locked | 67.02 ps | 12 cycles | 45.02 % | 3.174 | 0.902 % | 206.6 uW | 2.41 mW |
| ss, N = 10 | 31, 22.66, 23 | not locked | 31.31 ps | 13 cycles | 25.88 % | 3.195 | 0.818 % | 221.6 uW | 2.64 mW |
| ff, N = 8 | 5, 16.89, 17 | not locked | 35.67 ps | not measured | 43.85 % | 3.688 | 0.500 % | 118.9 uW | 3.33 mW |
| ff, N = 10 | 15, 18.38, 19 | 57 cycles (at most 50) | (locked) | not measured | 43.18 % | 3.659 | 0.324 % | 145.6 uW | 3.56 mW |

The ff, N = 10 run is the first in which the transistor loop met the lock criterion (15 ps for 10 cycles), at
57 cycles; its deterministic jitter and power are not printed because the 20 cycles before standby begin
before cycle 57.
