# Band bench: the ring's range at every corner (schematic)

Figures from the transistor schematics of circuits/ (estimated wire loads and junction areas; no extracted
layout, no model). Each row is one run of

    signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP --out build/signoff/h_CORNER_TEMP

at commit 77d3897 (benches/bands.py: the ring with its band bank and generator, the DAC, the bias and the ring's
loads; every band 0..31 at DAC codes 0 and 31; REF held low; one operating point a code). The specification's
rows: range_low (f_low_mhz, at most 800), range_high (f_high_mhz, at least 1000), band_overlap (overlap_pct, at
least 5), each at tt, ss and ff and at -40 and 125 C. span_margin_pct is the bench's own figure: the least over
the bands of the DAC's span in the band less the step to the next band less 5%. The wall time is one run's, with
three runs side by side on the shared machine.

| corner | temp (C) | f_low_mhz (at most 800) | f_high_mhz (at least 1000) | overlap_pct (at least 5) | least between bands | span_margin_pct | mean period step per LSB, ps (least..most band) | settling drift % | operating points | wall s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 469.8 | 1546 | 6.431 | 0, 1 | 1.554 | 3.111..5.449 | -0.043% | 0 of 2 by plain Newton, 2 by ngspice's gmin stepping | 413.35 |
| tt | 125 | 428.5 | 1484 | 13.94 | 30, 31 | 9.887 | 4.483..11.77 | -0.144% | 2 of 2 by plain Newton, 0 by ngspice's gmin stepping | 457.97 |
| ss | -40 | 292 | 1145 | 8.259 | 0, 1 | 3.43 | 5.546..10.63 | -0.057% | 2 of 2 by plain Newton, 0 by ngspice's gmin stepping | 407.10 |
| ss | 125 | 281.6 | 1170 | 17.25 | 30, 31 | 13.66 | 7.027..21.19 | -0.198% | 2 of 2 by plain Newton, 0 by ngspice's gmin stepping | 451.40 |
| ff | -40 | 720.3 | 2026 | 5.598 | 0, 1 | 0.6965 | 2.07..3.217 | -0.040% | 0 of 2 by plain Newton, 2 by ngspice's gmin stepping | 440.05 |
| ff | 125 | 625.5 | 1857 | 12.71 | 30, 31 | 8.423 | 3.156..7.36 | -0.128% | 2 of 2 by plain Newton, 0 by ngspice's gmin stepping | 461.18 |

Also run at tt 27 C (`--at temp=27`, not a condition of the rows; same commit): f_low_mhz 445.0, f_high_mhz 1506.1,
overlap_pct 10.65, 395 s. The mean period step per DAC LSB there (code 0 to 31, over the band whose range is
centred nearest the frequency): 6.59 ps near 800 MHz (band 20, 743-876 MHz), 5.94 ps near 900 MHz (band 23,
834-986 MHz), 6.32 ps near 1000 MHz (band 25, 899-1091 MHz): 1.5-1.7x the loop's 2-4 ps target. In every run
each band's frequency at code 31 is above that at code 0; the code-by-code steps are not measured by this bench
(benches/ring.sp sweeps bands 18, 21 and 24 at every even code).

The tuning curves of each run are in docs/plots/bands_CORNER_TEMPC.png (copies of the run's bands.png).

What the table shows:
- The range covers 800-1000 MHz at every corner with margin: the slowest band at code 0 is at most 720 MHz
  (ff -40 C), the fastest band at code 31 at least 1143 MHz (ss -40 C).
- The least overlap is at the slow end (bands 0/1) when cold and at the fast end (bands 30/31) when hot.
- The DAC's span in a band grows with temperature (8.5-16% at tt -40 C, 18.5-26% at tt 125 C; 7.5-32% over all six runs, against band steps of
  1.8-8.2%): the DAC's
  level and the V-to-I follow the bias unit, which rises with temperature, while the drive replica falls. The
  period step per DAC LSB is therefore 3-5 ps at tt -40 C but 4.5-12 ps at tt 125 C, more than the loop's
  2-4 ps target (see the report of benches/ring.sp at tt 27 C for the steps near 800, 900 and 1000 MHz).
- Operating points: plain Newton where it converges; at -40 C it does not on the DAC at some corners, and the
  bench then takes ngspice's gmin stepping, checked against the DAC's tap (docs/failures/bands-op-dac-cold.md).

## The step rule and CPU time (the pacer)

The bench reads each band's frequency where the project's step rule asks for at least 50 time points a ring
cycle. With the old fixed 20 ps largest step it had 36 (tt -40 C), 28 (ff -40 C) and 47 (ss 125 C) in band 31
at code 31, and 100-185 in the slow bands, which needed none of them. The step now follows each band
(benches/bands.py): a pacer, three B-sources sin(2 pi (phi + k/3)) each across its own 1 pF and connected to
nothing else, holds ngspice's step near 1/(54 f) from 2.5 periods before a band's first window to 2.5 after its
second, and near 1/(32 f) in the settling; f is a bound on the band's frequency, 1.12 times the band before's,
measured in the same run at each band change (the transient stops there, the deck's script alters the pacer's
DC sources and resumes); band 0's is 1 GHz. Slots, windows and settling are as before (22 ns a band: 10 ns to
settle, two 4 ns windows, 4 ns spare; band 24 60 ns more), so the figures are read at the same times after each
change. The bench counts the time points in every ring cycle that a read window touches
(measure.points_per_cycle, over the run's own wrdata points), prints the least as steps_per_cycle_min and fails
below 50.

Measured on a toy deck (the pacer alone, trtol 7 as in this deck, no XSPICE device): a mean step of 0.128 / fp.
With sin and cos 41% of the steps were rejected (30-42% on a 4-band cut of the band deck); with three phases 3%
(9% on the band deck, where the ring's edges add their own). On the 4-band deck (bands 28-31, code 31, tt
-40 C) band 31 read 1377.06, 1377.79 and 1379.69 MHz at 32, 36 and 60 points a cycle: the step's own error is
0.1-0.3% at the old step's 28-42 points a cycle, and that is the size of the differences below. Tried and
dropped: a pilot deck to learn the frequencies first (165 CPU s a code, a quarter of the old run: the ring's
edges cost Newton iterations at any step); a settling step of 0.3 instead of 0.6 of the fine one (the same
iterations at 50 points a cycle, 281k against 280k); one fine rate through the whole slot (316k iterations
against this bench's 289k at tt -40 C).

Each row: `signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP --out build/signoff/bandwork_NAME`,
working tree of cf5610c. CPU s: /usr/bin/time's user + system of the whole command (both decks side by side, and
the Python), on the shared machine with 10-20 other one-thread simulations running (load average 5-22), so
about +-10%; the transient's Newton iterations (ngspice's rusage) do not depend on the load. "before" is the
unchanged bench (20 ps), "after" the pacer. Figures before / after. Run folders: build/signoff/bandwork_base_*
and bandwork_base2_tt_m40 (before), bandwork_after_* (after; run from copies of this working tree, the fault's
with tests/faults/band_bit4_weight.patch applied).

| corner | CPU s before | CPU s after | f_low_mhz | f_high_mhz | overlap_pct | span_margin_pct | lsb_period_ps (min) | settling drift % | steps_per_cycle_min | transient Newton iterations after (both decks) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 1214 | 989 (-19%) | 463.972 / 463.97 | 1374.55 / 1376.39 | 6.83207 / 6.87576 | 1.95326 / 1.99554 | 5.86079 (4.17566) / 5.84576 (4.15506) | -0.053 / -0.053 | 36 / 56 | 288k |
| tt -40, the unchanged bench re-run beside the pacer's | 1081 | 989 (-9%) | 463.972 / 463.97 | 1374.55 / 1376.39 | 6.83207 / 6.87576 | 1.95326 / 1.99554 | 5.86079 (4.17566) / 5.84576 (4.15506) | -0.053 / -0.053 | 36 / 56 | 288k |
| ff -40 | 1357 | 1255 (-8%) | 697.473 / 697.545 | 1793.4 / 1799.12 | 6.26138 / 6.29624 | 1.36216 / 1.39528 | 3.71118 (2.8841) / 3.75216 (2.92649) | -0.052 / -0.053 | 28 / 57 | 384k |
| ss 125 | 1107 | 651 (-41%) | 266.848 / 266.847 | 1049.2 / 1050.06 | 23.994 / 24.04 | 19.4544 / 19.4918 | 25.2935 (11.5536) / 25.3036 (11.5222) | -0.377 / -0.365 | 47 / 56 | 185k |
| tt -40, the fault band_bit4_weight (a copy of the tree with the patch) | - | 1043 | 559.654 | 1387.31 | **-17.1241** (bands 15, 16: band_overlap missed) | - | - | -0.054 | 56 | 300k |

Every figure agrees with the unchanged bench's within the old step's own error: f_low_mhz within 0.01%,
f_high_mhz +0.13% (tt), +0.32% (ff, where the old step gave 28 points a cycle), +0.08% (ss); overlap_pct
+0.04 to +0.05 points; each band's frequency within 0.19% (tt), 0.32% (ff), 0.13% (ss), the fast bands read
higher and the slower ones up to 0.13% lower (-0.09% tt, -0.04% ff, -0.13% ss), as the points a cycle moved (the unchanged bench run twice gives
identical figures: the differences are the step's, not noise). The CPU seconds of the first "before" runs were
taken with load averages of 17-19, the "after" runs with 5-11: the re-run of the unchanged bench beside the
pacer's tt run (1081 s against 989 s, -9%) is the fair pair. Scaled by that pair's load factor (1081 / 1214 =
0.89), ff -40 C, where every band is fast and the old step broke the rule most, costs about 4% more (1208 against
1255 s) and ss 125 C about 34% less (985 against 651 s). The fault run exits non-zero as
signoff marks band_overlap missed; its steps_per_cycle_min is 56 (the bands that fall back get a finer step).
