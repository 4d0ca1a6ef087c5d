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
