# Band bench: the ring's range at every corner

Since commit 036cd14 every run of signoff/mdll.toml simulates the drawn ring's extraction (mdll_ring on its layout,
Magic's extraction with its parallel fingers merged, build/extracted/mdll_ring.merged.spice): the band rows with the
plant's span (this tree's generator and bias) are in "The six band runs of the plant's span" just below, those on
the drawing of commit a647119 with main's generator in "The six band runs at commit 5d18224" after it, the earlier
drawings' in "The drawn ring: the signed-off configuration". The table after that is the schematic's, from before
that move.

## The six band runs of the clean-clone CI run of bdc31df (the DAC's serpentine two-level matrix)

`CI=true bash .ci/run` on a fresh clone of commit bdc31df (the plant of 8455de0 with the DAC's two switch levels,
docs/attempts/ci_time-5.md; drawn ring extracted, the other blocks schematics), the six band runs among 13 runs at a
time (docs/ci.md, The runs):

| corner | f_low MHz | f_high MHz | overlap % | span_margin % | f_b31_c16 MHz | span share % | lsb_q_n10 ps | top step % | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 472.53 | 1472.7 | 5.769 | 0.981 | 1416.3 | 8.04-11.84 | 43.58 | 5.68 | 752 |
| tt 125 | 440.85 | 1347.6 | 6.338 | 1.700 | 1297.3 | 9.36-13.01 | 46.90 | 5.71 | 685 |
| ss -40 | 298.41 | 1088.0 | 6.342 | 1.696 | 1040.1 | 8.98-13.41 | 46.46 | 7.03 | 541 |
| ss 125 | 295.40 | 1042.3 | 6.315 | 1.750 | 1001.5 | 10.22-14.40 | 48.62 | 6.88 | 518 |
| ff -40 | 718.24 | 1927.3 | 5.577 | 0.770 | 1861.2 | 7.40-10.89 | 29.93 | 4.60 | 1002 |
| ff 125 | 632.42 | 1685.2 | 6.192 | 1.490 | 1629.2 | 8.71-12.04 | 35.70 | 4.82 | 858 |

range_low, range_high and band_overlap are met at all six; the least overlap, ff -40 C, is 5.577 % (5.716 on the
one-gate-a-tap decoder below): the DAC's top levels at ff sit some 4 mV lower behind the small column gates
(docs/codestep.md, The serpentine two-level DAC). One LSB at the quantizer at N = 10 is 29.9-48.6 ps (30.1-50.1);
band 31 at mid-scale is 1001.55 MHz at ss 125 C. The band runs took 518-1002 CPU s under CI's load (780-1492 in the
clean-clone run of 3cb9dea).

## The six band runs of commit 8455de0 (the plant's span with the two-pole DAC)

`signoff sim signoff/mdll.toml bands --corner C --at temp=T -j 1` at commit 8455de0 (the plant's generator and bias
above with the DAC of docs/codestep.md, The DAC alone: one gate a tap, two-pole filter), all six started together
beside three other simulations, drawn ring extracted, the other blocks their schematics:

| corner | f_low MHz | f_high MHz | overlap % | span_margin % | f_b31_c16 MHz | span share % | lsb_q_n10 ps | top step % | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 472.35 | 1472.0 | 5.965 | 1.180 | 1416.0 | 8.14-11.89 | 43.70 | 5.66 | 827 |
| tt 125 | 440.54 | 1347.4 | 6.411 | 1.776 | 1296.8 | 9.44-13.11 | 47.41 | 5.70 | 752 |
| ss -40 | 298.19 | 1088.7 | 6.357 | 1.697 | 1039.3 | 9.02-13.45 | 45.89 | 7.03 | 596 |
| ss 125 | 295.07 | 1042.0 | 6.614 | 2.068 | 1000.7 | 10.31-14.62 | 50.14 | 6.86 | 554 |
| ff -40 | 718.06 | 1929.7 | 5.716 | 0.913 | 1861.3 | 7.51-11.11 | 30.12 | 4.58 | 1024 |
| ff 125 | 632.11 | 1685.9 | 6.324 | 1.628 | 1629.0 | 8.77-12.20 | 36.15 | 4.82 | 899 |

range_low, range_high and band_overlap are met at all six, every deck settled; band 31 at mid-scale (f_b31_c16)
is at least 1000 MHz at ss at both temperatures (1000.7 MHz at 125 C: a 0.07 % margin); one LSB at the quantizer
at N = 10 is 30.1-50.1 ps against the 30 ps target (signoff/pending, lsb_q_n10).

## The six band runs of the plant's span (branch plant)

Each row is one run of

    signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP -j 1 --out build/signoff/b_N3_CORNER_TEMP

on this tree (branch plant; the generator and bias of docs/attempts/lsb_q_n10-1.md, step N3), one run at a time on
the shared machine beside other simulations, on the drawn ring's extraction (`make extracted` of this tree's
layout/ring.py; the mux, stages and band bank as main's, the generator redrawn) with the schematics of the DAC,
bias, the counter's clock buffer, quantizer and output buffer (signoff: "met on the schematic", as every band row).
What changed in the plant: VBP is a seventh of a drive replica's current (circuits/mdll_bias.sp), so the DAC's
string, vref and the V-to-I's sources follow the ring's fixed part and not the bias unit; the V-to-I's nfets are
l=0.5 (the na pole 1.7-6.6 ns, extracted) with one-unit sources and R_L 3.5x shorter than main's (3 x l=58);
K(band) = 28 + 0.75 band + 10 B3 B4 copies on side a, side b's band legs two thirds of side a's (a fixed part that
grows with the band), and 0.42 I_u from VBN in the fixed part (circuits/mdll_ring.sp). Columns as in the table
below, with span_margin_pct (the least over the bands of the DAC's span less the step to the next band less 5 %);
wall s: /usr/bin/time of the whole command.

| corner | temp (C) | f_low_mhz | f_high_mhz | overlap_pct (bands) | f_b31_c16_mhz | span_share_min_pct (band) | span_share_max_pct (band) | lsb_q_n10_ps (band: f at codes 0 / 16 / 31; half-span) | top_step_pct | steps_per_cycle_min (band, code) | settling drift (band, code) | operating points | span_margin_pct | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 472.56 | 1472.63 | 5.710 (15, 16) | 1416.39 | 8.04 (0) | 11.75 (24) | 43.07 (band 24: 931.67 / 1003.23 / 1047.98 MHz; 0-16) | 5.673 | 56 (28, 0) | +0.028% (16, 0) | code decks: 0/2/0; mid-scale decks: 0/2/0 | 0.92 | 172 |
| tt | 125 | 440.92 | 1347.64 | 6.358 (30, 31) | 1297.39 | 9.34 (0) | 13.02 (24) | 47.01 (band 26: 925.66 / 1003.28 / 1051.14 MHz; 0-16) | 5.704 | 56 (30, 0) | -0.147% (0, 0) | code decks: 0/2/0; mid-scale decks: 0/2/0 | 1.72 | 154 |
| ss | -40 | 298.44 | 1088.33 | 6.427 (30, 31) | 1040.19 | 8.97 (0) | 13.45 (24) | 46.79 (band 31: 957.35 / 1040.19 / 1088.33 MHz; 0-16) | 7.013 | 56 (26, 0) | -0.053% (0, 0) | code decks: 2/0/0; mid-scale decks: 1/0/0 | 1.74 | 124 |
| ss | 125 | 295.46 | 1042.37 | 6.280 (30, 31) | 1001.68 | 10.21 (0) | 14.36 (24) | 48.42 (band 31: 922.17 / 1001.68 / 1042.37 MHz; 0-16) | 6.881 | 56 (28, 0) | -0.223% (0, 0) | code decks: 0/2/0; mid-scale decks: 0/1/0 | 1.71 | 114 |
| ff | -40 | 718.32 | 1926.81 | 5.554 (15, 16) | 1861.27 | 7.40 (0) | 10.81 (24) | 29.90 (band 14: 967.63 / 1020.10 / 1055.90 MHz; 0-16) | 4.595 | 56 (24, 31) | -0.018% (10, 0) | code decks: 0/2/0; mid-scale decks: 0/2/0 | 0.75 | 231 |
| ff | 125 | 632.48 | 1685.14 | 6.157 (30, 31) | 1629.33 | 8.69 (0) | 12.02 (24) | 35.60 (band 18: 943.06 / 1002.92 / 1042.65 MHz; 0-16) | 4.825 | 57 (26, 0) | -0.105% (0, 0) | code decks: 0/2/0; mid-scale decks: 0/2/0 | 1.45 | 194 |

All three band rows are met at all six runs: range_low binds at ff -40 C (718.32 MHz, at most 800), range_high at
ss 125 C (1042.37 MHz, at least 1000), band_overlap at ff -40 C (5.554 %, bands 15 and 16, at least 5; 5.71 % at tt
-40 C, the same bands). f_b31_c16_mhz at ss: 1040.19 MHz at -40 C and 1001.68 MHz at 125 C, both at least 1000
(band31_mid_scale). One LSB at the quantizer (lsb_q_n10_ps, at most 30) is 29.90-48.42 ps against main's
37.63-137.24: met at ff -40 C only; the DAC's span covers the step to the next band + 5 % in every band at every
run (span_margin_pct 0.75-1.74). The span share grows 1.2-1.4x from -40 to 125 C (main's 1.9-2.4x): what is left is
the ring's own sensitivity of frequency to current, higher when it is slow and hot (docs/attempts/lsb_q_n10-1.md).
The tuning curves: each run's bands.png in its run folder (build/signoff/b_N3_CORNER_TEMP/spec/bands/), not copied
here; the plots in docs/plots/bands_*.png are main's runs of commit 5d18224.

## The six band runs at commit 5d18224 (main's generator and bias, before the plant's span)

Each row is one run of

    signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP -j 1 --out build/signoff/bands_CORNER_TEMP

at commit 5d18224, one run at a time on the shared machine (its two decks side by side, then the mid-scale decks),
on the drawn ring's extraction (`make extracted` of layout/ring.py as at a647119: extraction H of the table in "The
drawn ring" below, md5 b9e2eec3) with the schematics of the DAC, bias, the counter's clock buffer, quantizer and
output buffer (signoff: "met on the schematic", as every band row). The bench's operating point is now the
transient's own, with the stopped state's .ic held (docs/failures/bands-op-mid-ff.md: the separate `op` before
solved the ring and its latches free and fell to the pseudo-transient at ff -40 C), and a breakpoint 4 ns before
every band's read restarts the step (docs/failures/bands-pacer-lost.md). The mid-scale deck runs at every corner
again. The rows' limits: range_low (f_low_mhz) at most 800 MHz, range_high (f_high_mhz) at least 1000 MHz,
band_overlap (overlap_pct) at least 5 %; f_b31_c16_mhz at least 1000 MHz at ss (signoff/pending, band31_mid_scale).

The plant's figures, new in this bench (no locked row names them):
- span_share_min_pct, span_share_max_pct: the least and the largest over the bands of the DAC's span in a band,
  f(code 31) - f(code 0), as a share of **the band's mid frequency** (f(code 0) + f(code 31)) / 2 (the bench has
  code 16 in two bands only), with the band.
- lsb_q_n10_ps: one DAC LSB at the quantizer at N = 10 near 1 GHz: 9 times the period step of one code, in the
  band whose mid frequency is nearest 1 GHz. That band has codes 0 and 31 in the code decks; a fourth deck
  (bands_mid1g, one slot at code 16 with that band's bits static, as the mid-scale deck; not run where that band
  is band 31, which bands_mid already has: ss) adds code 16. The step is the larger of the two half-spans' mean
  step a code, (T(0) - T(16)) / 16 and (T(16) - T(31)) / 15: the largest over the codes only as far as three codes
  resolve it (a single code's step inside a half-span is not measured; the DAC's settled levels are equal
  steps of its string, so the half-span means are the per-code steps up to the ring's curvature inside each half). The column gives the band,
  its frequencies at codes 0 / 16 / 31 and the half-span that set it.
- top_step_pct: the top band's step, band 31 over band 30 at code 0.

Operating points: (plain Newton / gmin stepping / source stepping) of the code decks and of the mid-scale decks;
none fell back to the pseudo-transient. Wall: /usr/bin/time of the whole command; CPU: the bench's own line.

| corner | temp (C) | f_low_mhz | f_high_mhz | overlap_pct (bands) | f_b31_c16_mhz | span_share_min_pct (band) | span_share_max_pct (band) | lsb_q_n10_ps (band: f at codes 0 / 16 / 31; half-span) | top_step_pct | steps_per_cycle_min (band, code) | settling drift (band, code) | operating points | wall s | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 463.94 | 1424.19 | 7.303 (0, 1) | 1342.38 | 8.69 (0) | 16.82 (28) | 59.91 (band 26: 933.23 / 1036.22 / 1101.98 MHz; 0-16) | 5.745 | 56 (30, 0) | -0.049% (31, 0) | code decks: 0/2/0; mid-scale decks: 0/2/0 | 168 | 305.4 s |
| tt | 125 | 400.91 | 1383.45 | 21.102 (0, 1) | 1280.32 | 20.71 (0) | 31.21 (24) | 125.93 (band 27: 837.84 / 1031.27 / 1129.64 MHz; 0-16) | 6.537 | 55 (24, 31) | -0.231% (27, 0) | code decks: 2/0/0; mid-scale decks: 2/0/0 | 152 | 265.9 s |
| ss | -40 | 292.76 | 1061.53 | 9.035 (0, 1) | 987.93 | 10.49 (0) | 20.11 (30) | 78.15 (band 31: 868.69 / 987.93 / 1061.53 MHz; 0-16) | 7.094 | 56 (28, 0) | -0.075% (25, 0) | code decks: 2/0/0; mid-scale decks: 1/0/0 | 125 | 213.6 s |
| ss | 125 | 267.26 | 1087.33 | 24.579 (0, 1) | 995.12 | 23.72 (0) | 35.62 (24) | 137.24 (band 31: 800.71 / 995.12 / 1087.33 MHz; 0-16) | 7.851 | 55 (31, 0) | -0.349% (15, 0) | code decks: 2/0/0; mid-scale decks: 1/0/0 | 121 | 205.2 s |
| ff | -40 | 704.37 | 1870.11 | 6.537 (0, 1) | 1775.26 | 7.81 (0) | 14.96 (28) | 37.63 (band 15: 942.35 / 1005.75 / 1052.32 MHz; 0-16) | 4.648 | 56 (24, 31) | -0.046% (31, 0) | code decks: 0/2/0; mid-scale decks: 0/2/0 | 211 | 385.6 s |
| ff | 125 | 572.83 | 1731.00 | 20.023 (0, 1) | 1615.00 | 19.68 (0) | 29.00 (24) | 105.01 (band 20: 867.28 / 1034.83 / 1126.76 MHz; 0-16) | 5.468 | 56 (31, 0) | -0.209% (27, 0) | code decks: 2/0/0; mid-scale decks: 2/0/0 | 188 | 331.5 s |

All three band rows are met at all six runs (signoff's own lines: "met on the schematic"): range_low binds at ff
-40 C (704.365 MHz, at most 800), range_high at ss -40 C (1061.53 MHz, at least 1000), band_overlap at ff -40 C
(6.53736 %, bands 0 and 1, at least 5). f_b31_c16_mhz at ss: 987.93 and 995.12 MHz at -40 and 125 C (under 1000:
band31_mid_scale, as before the change: the mid-scale deck's figure is the same to the digit as the bench's at
a647119). What the plant's figures say: the DAC's span is 7.8-15.0 % of a band's mid frequency at ff -40 C and
23.7-35.6 % at ss 125 C; one LSB at the quantizer at N = 10 near 1 GHz is 37.6 ps at ff -40 C, 59.9 ps at tt -40 C
and 126-137 ps at 125 C, in every run from the lower half-span (codes 0-16), where the ring's period moves most a
code; the top band's step is 4.6-7.9 %.
The first run at ff -40 C (commit 526575b, without the breakpoints) failed the step rule in band 24 at code 0 (45
points a cycle); the same deck with the breakpoints: docs/failures/bands-pacer-lost.md. The runs at commit 526575b
at the other five corners (no breakpoints) gave f_low_mhz and f_high_mhz within 0.01 % of these and overlap_pct
within 0.008 points (tt -40 C 7.2954 against 7.30286 %, ss 125 C 24.571 against 24.5786 %).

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
change. (On the drawn ring the odd bands and band 16 settle 3 ns more: "The drawn ring: the signed-off
configuration" below.) The bench counts the time points in every ring cycle that a read window touches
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

## Tried and not taken: band changes placed by the deck's script (CPU time)

The band bench keeps its fixed 22 ns slots. A working copy of it (local commits of a branch, not merged; the
bench's code on record is unchanged) gave every band its own length instead. Band 0 was as before (windows 10-14 and 14-18 ns
after RUN's rise at 1 ns, band 1 from 22 ns). Every later change was placed by the deck's own script at a pause
of the transient: the band bits stay plain PWL sources into the same kit buffers, and at the pause each bit
that changes gets a new PWL (its old level up to the change, a 200 ps ramp to the new one), so the operating
point and the edges are those of the fixed PWL (the first try, the bits as B-sources, lost the operating
point's gmin stepping at tt -40 C and fell back to the pseudo-transient, which the bench refuses). The two
windows are three periods of the band before long (1-4 ns), their centres 4 ns apart as before, the read
centred 16 ns after the change as before (band 24's 60 ns later); the next change follows 1.5 periods after
the read (at most 4 ns; it was 4 ns), and the bench checks that each window's next rising edge comes before
it. The script prints each band's change, period and windows, and the bench checks them against band_plan.
A drift guard in the script reads a band again 3 ns later (once) when one ring period at the start of each
window differs by more than 0.3 %; it moved no read in the runs below. The step rule and the pacer are
unchanged; trap integration; the 0.5 % check compares the two windows 4 ns apart as before.

Runs: `signoff sim signoff/mdll.toml bands --corner CORNER --at temp=-40 --out build/signoff/bandwork_NAME`,
CPU s from /usr/bin/time (user + system of the whole command), on the shared machine (load average 4-25: the
CPU seconds per transient Newton iteration were 3.2-3.5 ms in every run, so the iterations, which do not
depend on the load, are the fair measure). "before": the bench of 05d82a5 (working tree of 8aefdff, unchanged),
bandwork_base_*; "after": the working copy at its local commit f9b4307 (not in the repository), bandwork_v3_*. Run at tt and ff -40 C only;
ss and 125 C were not run with the changed bench.

| corner | CPU s before | CPU s after | transient iterations before / after (both decks) | wall s before / after |
|---|---|---|---|---|
| tt -40 | 959 | 855 (-11 %) | 288.8k / 262.0k (-9 %) | 956 / 476 |
| ff -40 | 1254 | 1048 (-16 %) | 384.0k / 330.7k (-14 %) | 1181 / 577 |

| corner | f_low_mhz | f_high_mhz | overlap_pct | span_margin_pct | lsb_period_ps | lsb_period_min_ps | settling drift % | steps_per_cycle_min |
|---|---|---|---|---|---|---|---|---|
| tt -40 | 463.97 / 463.97 | 1376.39 / 1373.15 | 6.87576 / 6.90884 | 1.99554 / 2.02701 | 5.84576 / 5.80447 | 4.15506 / 4.09299 | -0.053 / -0.057 | 56 / 56 |
| ff -40 | 697.545 / 697.545 | 1799.12 / 1800.63 | 6.29624 / 6.2917 | 1.39528 / 1.39094 | 3.75216 / 3.75103 | 2.92649 / 2.93406 | -0.053 / -0.056 | 57 / 57 |

Each band's frequency, after against before: ff -40 C within -0.03..+0.08 % at code 0 and -0.10..+0.09 % at
code 31 (overlaps within 0.12 points, period steps per LSB within 0.04 ps); tt -40 C within -0.11..+0.09 % at
code 0 and bands 0-15 of code 31 within 0.06 %, but bands 16-31 of code 31 0.20-0.30 % low (f_high_mhz -0.24 %,
lsb_period_min_ps -1.5 %, overlaps within 0.33 points). That step at band 16 is the ring's phase at the band-16
change (0.37 of a cycle after a rising edge, 0.73 before): the same deck with that change half a period later
read bands 16-18 -0.03 % (docs/failures/bands-dwell-memory.md). VCTRL is unchanged (0.4469 / 0.8306 V at tt,
0.4792 / 0.8928 V at ff).

The band fault (tests/faults/band_bit4_weight.patch applied to a copy of the tree at f9b4307 (not in the repository), tt -40 C,
bandwork_fault_v3_tt_m40): overlap_pct -17.2782 (bands 15, 16: band_overlap missed; before -17.1241),
steps_per_cycle_min 56, 269k iterations (300k before), exit non-zero.

This is short of the 40 % aimed at. What stands in the way, measured:
- **The settling is a time, not a count of ring cycles.** From the waveforms of the clean-clone run of 05d82a5
  (all six runs): a band's frequency settles with the generator's time constants, about 3 ns at -40 C and
  about 10 ns at 125 C (at 125 C, code 0, it still falls by about 0.05 %/ns 16 ns after a change); band 24 at
  -40 C is still 0.2-0.9 % off its read 14 ns after its change. Settling counted in ring cycles would cut the fast
  bands' settling below what they need.
- **Shorter bands move the frequencies** (docs/failures/bands-dwell-memory.md). Tried, commit f5d30cc (not in the repository; read
  10 ns after each change at -40 C, the rest as above): 660 s at tt (-31 %, 201k iterations) and 876 s at ff
  (-30 %, 253k); tt -40 C every band within 0.1 %, but ff -40 C code 0 from band 8 up high, growing to +0.51 %
  at band 31 (lsb_period_ps 3.66 against 3.75, lsb_period_min_ps 2.82 against 2.93). Tried, commit c441329 (not in the repository)
  (read 8 ns after each change, two-period windows, the drift guard): 618 s at tt (-36 %, 185k); code 0 up to
  +0.44 %, code 31 down to -0.32 % (lsb_period_min_ps 3.97 against 4.16), the guard moving 20 of 64 reads.
  Neither kept the figures within the step's own error, so that copy kept the read at 16 ns.
- **Where a band changes in the ring's cycle moves its frequency** by up to 0.2 % for the bands that follow
  (tt -40 C, code 31, band 16): any bench that moves the changes moves the figures by that much.
- Not tried: more decks side by side (bands 16-31 in decks of their own): it shortens only the wall time, and
  a deck starting at band 16 starts from another operating point and without the bands before it, which the
  frequencies remember.

Not taken: the 11-16 % of CPU it saves (about 90 s of CI's wall time) came with figures moved by up to 0.3 %
(more than the step's own error at tt -40 C code 31), and ss and 125 C were not run with it.

## Tried and not taken: cuts of the step, of the tolerances and ngspice's device bypass (CPU time)

The bench is unchanged (benches/bands.py of 106261b). What was measured before any cut, and what each cut did.

Runs: `signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP --out build/signoff/h4_NAME`: the
unchanged bench (h4_base_*) in a worktree of commit 106261b; each changed one in a worktree of a later commit of
main (7fd333f for h4_ref80_tt_m40, a674551 for the bypass runs; benches/bands.py, the circuits and the band deck
as at 106261b: each run's decks differ from h4_base_tt_m40's only by the change named, compared line by line, and
the netlists and model header are the same files) with that one change to benches/bands.py (none of them is in
the bench). CPU s: /usr/bin/time's user + system of the whole command (both decks
side by side, and the Python), one run at a time on the shared machine (load average 3-9 from other jobs, so
some +-15 % on CPU seconds); iterations, time points and matrix-load seconds are ngspice's own (each deck's
rusage, both decks added). Schematic, estimated wire loads; no model, no extracted layout.

The unchanged bench:

| corner | CPU s | wall | transient iterations | time points (rejected) | matrix load s | f_low_mhz | f_high_mhz | overlap_pct (bands) | span_margin_pct | lsb_period_ps (min) | steps_per_cycle_min | settling drift % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 594 | 5:12 | 288.8k | 65.7k (5.8k) | 435 | 463.97 | 1376.39 | 6.87576 (0, 1) | 1.99554 | 5.84576 (4.15506) | 56 | -0.053 (band 30, code 0) |
| ff -40 | 1082 | 9:28 | 384.0k | 88.6k (8.2k) | 816 | 697.545 | 1799.12 | 6.29624 (0, 1) | 1.39528 | 3.75216 (2.92649) | 57 | -0.053 (band 31, code 0) |
| ss 125 | 668 | 6:04 | 185.6k | 46.0k (3.1k) | 507 | 266.847 | 1050.06 | 24.04 (0, 1) | 19.4918 | 25.3036 (11.5222) | 56 | -0.365 (band 28, code 0) |

Every figure is the one on record for the pacer (the "after" column above), to the printed digit; the
iterations are those on record too (288k, 384k, 185k).

**The figures' own accuracy** (tt -40 C): the same bench with the step made finer throughout (FINE_POINTS 80
instead of 54 and COARSE 1.0 instead of 0.6: 80 points a cycle of the bound in the settling and the spare too;
83 the fewest in a read cycle; 420.2k iterations, 1079 CPU s; h4_ref80_tt_m40) against the unchanged bench: each
band's frequency within -0.117..+0.063 % at code 0 and -0.021..+0.161 % at code 31 (bands 28-31 the most, read
0.08-0.12 % lower at code 0 and 0.12-0.16 % higher at code 31); f_low_mhz +0.017 % (464.05), f_high_mhz +0.161 %
(1378.60), overlap_pct -0.004 points (6.87176, bands 0, 1 as before), the overlap of any adjacent pair within
0.28 points (bands 30, 31), span_margin_pct -0.004 points, lsb_period_ps +0.35 %, lsb_period_min_ps +1.6 %,
settling drift -0.058 %. So a band's frequency from this bench is good to about 0.16 % and an adjacent pair's
overlap to about 0.3 points: more than the step alone gives by the 4-band deck above (its 1377.06, 1377.79 and
1379.69 MHz at 32, 36 and 60 points a cycle fit f = f_inf (1 - 2.73 / N^2) within 0.05 MHz: 0.08 % at the 58
points a cycle of the fine step), likely because a finer step also moves the ring's phase at each band change,
which the later bands remember (docs/failures/bands-dwell-memory.md). A cut had to keep each figure within that of the
unchanged bench at the same corner, keep steps_per_cycle_min at 50 or more and the settling check as it is.

**Each band's settling, from the unchanged runs' own waveforms**: the time after its change from which the ring's
frequency over 3 cycles stays within 0.1 % of the band's read (bands other than 24):

| corner | code 0: least / median / most (ns) | code 31 | band 24 (code 0, 31) |
|---|---|---|---|
| tt -40 | 5.8 / 8.2 / 10.8 (2 of 31 bands by 6 ns, 14 by 8 ns) | 1.8 / 4.4 / 9.1 (27 by 6 ns) | 66, 67 |
| ff -40 | 4.3 / 5.6 / 9.7 (22 by 6 ns) | 1.5 / 3.4 / 8.9 (28 by 6 ns) | 67, 68 |
| ss 125 | 14.0 / 15.1 / 17.0, and bands 2, 3, 8, 26 and 27 not within 0.1 % by the end of their read | 9.7 / 11.6 / 14.1 | 60, 67 |

A band change steps the generator's current (the K(band) legs into VCP1 and VCQ, and at band 24 the extra leg
through its two series switches), and VCP1's 2.7 pF of long-channel gates settle through its diode's 1/gm with
some 3 ns at -40 C and 10 ns at 125 C (docs/failures/bands-settling.md): at ss 125 C code 0 the frequency still
falls by 0.2-0.37 % between the two windows, 16 ns after the change. A shorter slot would read those bands
earlier on their settling and move them by that much, besides the dwell memory: it was not tried again.

**Where the CPU goes** (decks of the bench cut to its first 4 or 8 bands: its deck() with BANDS cut and the stop
4 ns after the last window, on the model header and netlists of h4_base_tt_m40's run folder, `ngspice -b` with
signoff's start-up file, one code):
device evaluation is about three quarters of the analysis time, and the transient takes 4.4-4.7 Newton
iterations a time point, which the ring's edges set, not the step:

| change (bands, code) | time points | iterations | note |
|---|---|---|---|
| none (0-7, 31) | 6373 | 29734 | |
| MARGIN 1.3 instead of 2.5 (0-7, 31): the fine step from 1.3 periods before the first window to 1.3 after the second | 6009 (-5.7 %) | 29524 (-0.7 %) | the fine step's points take fewer iterations each |
| none (0-3, 31) | 3310 | 15485 | 253 rejected |
| COARSE 0.2 and a 100 ps cap: a coarser step where nothing is read (0-3, 31) | 2971 (-10 %) | 16372 (+5.7 %) | 400 rejected |
| a 20 ps cap (0-3, 31) | 4528 | 17537 (+13 %) | 21 rejected |
| a 20 ps cap, the pacer's phase frozen (PACER_STEP 1e-3) | 4442 | 17289 | the pacer's sines cost no Newton iterations |
| a 10 ps cap (0-3, 31) | 8845 | 28994 (+87 %) | |
| abstol 1e-10 and vntol 1e-5; rshunt 1e12; gmin 1e-10 (0-3, 31) | 3293; 3300; 3336 | 15381; 15720; 15738 | no node holds the Newton iterations back |
| reltol 2.5e-4 and trtol 28 (0-7, 0) | 5977 against 5949 | 31808 against 31159 | the truncation control scales with trtol x reltol: the same step; each band within -0.035..+0.010 % |

So no step cut saves CPU: the iterations are flat around the bench's step (one point in six fewer saves 0.7 % of
them) and rise when the step grows. The CPU is set by the ring cycles simulated (the schedule, which the dwell
memory and the settling hold) and by the devices evaluated in each iteration.

**ngspice's device bypass** (`.option bypass=1`: a MOSFET whose voltages and currents moved by less than reltol
of their size, plus vntol or abstol, since its last evaluation is not evaluated again; some half of the deck's 468
MOSFETs do not move while the ring runs: the DAC at its fixed code, 159, the bias, the static logic buffers).
Full runs at tt -40 C, figures against the unchanged bench's (largest per-band difference; the pair whose overlap
moved most):

| change | CPU s | iterations | matrix load s | f_low_mhz | f_high_mhz | overlap_pct | each band | any pair's overlap | steps_per_cycle_min | settling drift % |
|---|---|---|---|---|---|---|---|---|---|---|
| none (h4_base_tt_m40) | 594 | 288.8k | 435 | 463.97 | 1376.39 | 6.87576 | - | - | 56 | -0.053 |
| bypass=1 (h4_bypass_tt_m40) | 464 (-22 %) | 288.4k | 305 | 463.88 | 1378.15 | 6.90799 | -0.039..+0.291 % (band 31, code 0; code 0 mostly +0.1..+0.28 %) | 0.20 (bands 20, 21) | 56 | -0.155 (band 26, code 0) |
| bypass=1 reltol=1e-4 trtol=70 abstol=1e-13 (h4_cut_tt_m40) | 686 (+15 %) | 300.7k | 477 | 464.129 | 1377.99 | 6.87552 | -0.031..+0.176 % (band 30, code 31) | 0.19 (30, 31) | 56 | -0.066 |
| bypass=1 reltol=1e-4 trtol=70 (h4_cut2_tt_m40) | 613 (+3 %) | 300.2k | 419 | 464.161 | 1378.46 | 6.88141 | -0.022..+0.256 % (band 30, code 0) | 0.22 (29, 30) | 56 | -0.085 |
| bypass=1 reltol=1e-4 trtol=70 vntol=1e-4 (h4_cut3_tt_m40) | 600 (+1 %) | 286.4k | 404 | 463.951 | 1376.63 | 6.81351 | -0.193..+0.313 % (band 31, code 0) | 0.39 (26, 27) | 56 | -0.207 (band 28, code 0) |

At ngspice's reltol (1e-3) the bypass saves a fifth of the CPU because it also holds ring and generator devices
that are still moving (by up to reltol of their voltage, 1.8 mV at the rail): the bands then read high, by up to
0.29 % (code 0) against an accuracy of 0.16 %, and the settling drift triples. With reltol 1e-4 (trtol 70 so
that the step is the same) it holds moving devices for a tenth of that, but then saves nothing: with abstol at
1e-13 as well the matrix load an iteration did not fall at all (1.59 against 1.51 ms; the off devices' leakage
moves by more than 1e-13 A, which their current test then refuses); with abstol at 1e-12 it fell by only 7 %
while the iterations rose by 4 %; a looser vntol (1e-4) saved no CPU either and moved the bands by up to 0.31 %
(drift -0.21 %). Even the tighter settings moved the bands by up to 0.18-0.26 %, more than the finer step did. On decks cut to bands
0-7 (code 0, two decks side by side) the same options had given 25-39 % less CPU, with the bands within
+0.11 %; the full runs did not, so only full runs count. docs/failures/bands-bypass-holds-moving-devices.md.

Not run: any changed bench at ff -40 C or ss 125 C (none kept the figures at tt -40 C); a deck without the static
logic buffers (DC levels on the DAC's code pins, EN and SEL instead of the logic's kit cells: some 50 of the 468
MOSFETs, a tenth of the device evaluation, and the bench would no longer drive the IP's inputs as the logic does).
The band bench costs CI what it did: 594, 1082 and 668 CPU s for the runs above at tt -40, ff -40 and ss 125 C.

## The drawn ring: the signed-off configuration

Since commit 036cd14 every run of signoff/mdll.toml simulates the drawn ring: mdll_ring has its `layout` and
`extracted = "$merged"`, Magic's extraction of layout/ring.py with its parallel fingers merged
(build/extracted/mdll_ring.merged.spice, `make extracted`); the ring's leaf files have no estimated wire loads. The
other blocks of the band deck (DAC, bias, the counter's clock buffer, quantizer, output buffer) are schematics, as
signoff's last line says. Each row below is one run of

    signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP --out build/signoff/h2_bands_NAME

on the working tree of main at d0bfccc to d0d6bd7 (no band bench file changed between them; the ring is the
extraction's, below), with benches/bands.py as now
(the odd bands and band 16 3 ns more settling, "Settling after a band change" below). Each run simulated the
extraction that build/extracted held when it started; the ring was being changed the same day, so the runs are on
eight extractions, each from the extracted layout:

| extraction | written (UTC, 21 December) | md5 | drawing |
|---|---|---|---|
| A | 20:30:23 | 8731b6dc | layout/ring.py of 036cd14 |
| B | 20:57:01 | 50349ab2 | the bank's bits 0 and 1 on larger MIM units (committed as 0161d9b) |
| C | 21:16:07 | 4f19e847 | B and the stages' inverter pfets at l=0.15 (committed as c4155f1) |
| D | 21:32:03 | b50ef586 | C and the working tree's uncommitted edits of the mux (circuits/mdll_mux.sp, layout/ring.py) as they stood then, HEAD d0d6bd7 |
| E | 21:39:49 | 70703f03 | C and those edits as they stood then |
| F | 21:50:08 | 1a0dd862 | C and those edits as they stood then |
| G | 21:58:28 | 82e107f9 | C and those edits as they stood then |
| H | 21:59:05 | b9e2eec3 | C and those edits as they stood then |

The runs went ss and ff on B, tt on C, then ss, ff and tt again on the later ones. The mux's uncommitted edits
changed from one extraction to the next (band 31 at code 31 at tt -40 C: 1548.35 MHz on C, 1411.32 on G), so the
rows on D-H are not of one ring, and every corner wants one more run on the drawing that is committed next.
One temperature a run, its three decks side by side (one ngspice thread each: two cores' worth for the two code
decks, the mid-scale deck's some 30 s besides), on the shared machine (load average 6-10 from other jobs). CPU s:
the bench's own line (user + system of the bench and its ngspice, bench_cpu.txt in the run folder); wall:
/usr/bin/time of the whole command; iterations: the two code decks' transient Newton iterations (ngspice's rusage),
which do not depend on the load. The rows' limits: range_low (f_low_mhz) at most 800, range_high (f_high_mhz) at
least 1000, band_overlap (overlap_pct) at least 5, and f_b31_c16_mhz at least 1000 at ss (signoff/pending,
band31_mid_scale).

| corner | temp (C) | extraction | f_low_mhz | f_high_mhz | overlap_pct (bands) | f_b31_c16_mhz | span_margin_pct | lsb_period_ps (min) | steps_per_cycle_min (band, code) | settling drift (band, code) | operating points by plain Newton | CPU s | wall | iterations | run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | B | 279.632 | 1004.97 | 8.42702 (0, 1) | 943.572 | 3.58299 | 11.105 (6.36608) | 55 (31, 0) | +0.084 % (12, 31) | 2 of 3 | 433.0 | 3 min 48 s | 182.6k | h2_bands_ss_m40 |
| ss | -40 | D | 302.669 | 1123.78 | 8.94192 (0, 1) | 1052.21 | 4.10995 | 10.7944 (6.08146) | 55 (31, 0) | -0.093 % (9, 0) | 3 of 3 | 462.5 | 3 min 55 s | 205.8k | h2_bands_c_ss_m40 |
| ss | 125 | A | 256.521 | 1038.78 | 23.908 (0, 1) | 948.778 | 19.3394 | 26.0799 (11.1251) | 55 (24, 31) | -0.311 % (13, 0) | 0 of 3 | 445.0 | 4 min 1 s | 169.2k | h2_bands_ss_125 |
| ss | 125 | B | 255.947 | 1037.26 | 23.7781 (0, 1) | 948.438 | 19.2357 | 26.1835 (11.1718) | 55 (31, 0) | -0.324 % (13, 0) | 0 of 3 | 419.2 | 3 min 52 s | 168.9k | h2_bands_ss_125b |
| ss | 125 | D | 281.258 | 1161.25 | 24.1579 (0, 1) | 1067.7 | 19.6176 | 24.1356 (9.25964) | 55 (29, 0) | -0.314 % (0, 0) | 0 of 3 | 570.6 | 5 min 4 s | 193.0k | h2_bands_c_ss_125 |
| ff | -40 | B | 651.778 | 1731.19 | 6.36522 (0, 1) | 1643.96 | 1.46244 | 3.85807 (2.86603) | 56 (24, 31) | -0.043 % (31, 0) | 0 of 3 | 737.5 | 6 min 15 s | 331.7k | h2_bands_ff_m40 |
| ff | -40 | E | 718.279 | 1910.69 | 6.43889 (0, 1) | 1815.42 | 1.53794 | 3.5583 (2.58664) | 56 (24, 31) | -0.043 % (31, 0) | 0 of 3 | 937.9 | 7 min 55 s | 376.8k | h2_bands_c_ff_m40 |
| ff | 125 | B | 535.322 | 1606.95 | 19.327 (0, 1) | 1491.69 | 14.6206 | 10.7137 (5.81743) | 56 (31, 0) | -0.203 % (27, 0) | 1 of 3 | 842.4 | 7 min 41 s | 279.3k | h2_bands_ff_125 |
| ff | 125 | F | 584.272 | 1764.6 | 19.7597 (0, 1) | 1648.63 | 15.0586 | 10.0189 (4.84844) | 56 (30, 0) | -0.203 % (27, 0) | 0 of 3 | 851.1 | 7 min 44 s | 316.3k | h2_bands_c_ff_125 |
| tt | -40 | C | 490.198 | 1548.35 | 7.09959 (0, 1) | 1467.27 | 2.22143 | 5.57935 (3.42608) | 56 (28, 0) | -0.044 % (31, 0) | 0 of 3 | 698.6 | 6 min 9 s | 274.7k | h2_bands_tt_m40 |
| tt | -40 | G | 462.528 | 1411.32 | 7.3008 (0, 1) | 1332.35 | 2.42264 | 6.03251 (4.05705) | 56 (29, 0) | -0.049 % (31, 0) | 0 of 3 | 741.2 | 6 min 17 s | 275.5k | h2_bands_d_tt_m40 |
| tt | 125 | C | 434.499 | 1515.23 | 20.2877 (0, 1) | 1410.57 | 15.6329 | 13.7006 (5.78174) | 55 (24, 31) | -0.251 % (21, 0) | 0 of 3 | 741.8 | 6 min 42 s | 242.8k | h2_bands_tt_125 |
| tt | 125 | H | 400.906 | 1383.45 | 21.1119 (0, 1) | 1280.32 | 16.4594 | 15.32 (7.08069) | 55 (24, 31) | -0.231 % (27, 0) | 0 of 3 | 646.5 | 5 min 45 s | 242.6k | h2_bands_d_tt_125 |

Each of the three band rows is met on the drawn ring at every corner run: range_low binds at ff -40 C (718.279 MHz
on extraction E, 651.778 on B, against at most 800), range_high at ss -40 C (1123.78 MHz on D, 1004.97 on B,
against at least 1000), band_overlap at ff -40 C (6.43889 % on E, 6.36522 on B, bands 0 and 1, against at least
5). f_b31_c16_mhz at ss: 943.572 and 948.438 MHz at -40 and 125 C on B (under 1000: band31_mid_scale missed
there), 1052.21 and 1067.7 MHz on D (met). Every run passed the bench's own checks: the step rule (55 points a
cycle at least), the settling within 0.5 % (worst -0.324 %, ss 125 C, band 13, code 0, on B), the operating points
checked against the DAC's tap.

The schematic's figures beside them: the clean-clone CI run of 3253da9 (`CI=true bash .ci/run`, the whole
`signoff run`, the schematic ring with its estimated wire loads, the bench with 22 ns slots throughout; its CPU
and wall under CI's load, 24 runs at once on 8 cores, so not comparable with the rows above; the iterations are):

| corner | temp (C) | f_low_mhz | f_high_mhz | overlap_pct | f_b31_c16_mhz | settling drift (band, code) | CPU s | wall s | iterations |
|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 293.765 | 1023.44 | 8.47565 | 957.357 | -0.075 % (29, 0) | 892 | 1986 | 211.8k |
| ss | 125 | 266.847 | 1050.06 | 24.04 | 957.237 | -0.365 % (28, 0) | 801 | 1911 | 185.6k |
| ff | -40 | 697.545 | 1799.12 | 6.29624 | 1706.4 | -0.053 % (31, 0) | 1607 | 3013 | 384.0k |
| ff | 125 | 567.954 | 1646.11 | 19.4766 | 1528.03 | -0.238 % (27, 0) | 1313 | 2757 | 311.3k |
| tt | -40 | 463.97 | 1376.39 | 6.87576 | 1298.64 | -0.053 % (30, 0) | 1204 | 2512 | 288.8k |
| tt | 125 | 397.581 | 1325.31 | 20.6242 | 1220.15 | -0.258 % (27, 0) | 1029 | 2340 | 243.1k |

On extraction B (the stages' pfets at l=0.2, as the schematic) the drawn ring ran at 0.96-0.99 of the schematic
at band 31, code 31 (0.98 at ss -40 C, 0.99 at ss 125 C, 0.96 at ff -40 C, 0.98 at ff 125 C) and 0.93-0.96 at band
0, code 0 (0.95, 0.96, 0.93, 0.94), f_b31_c16_mhz 0.96-0.99, its overlaps within 0.3 points of the schematic's,
and its code decks took 9-14 % fewer iterations in their 6.7 % longer transients (fewer ring cycles). With the
l=0.15 pfets (C and later) the ring is faster: on D f_high_mhz 1161.25 against 1037.26 at ss 125 C, f_b31_c16_mhz
1067.7 against 948.438; range_low at ff -40 C 718.279 MHz on E against 651.778 on B. The CPU of a band run on the
drawn ring against the schematic at the same load was not measured here (the trial below: some 10 % more, in
fewer iterations that cost more: 4.6 ms an iteration against 3.0).

### Settling after a band change (ss 125 C)

The unchanged bench (10 ns of settling for every band but 24) failed its own check on the drawn ring at ss 125 C:
`signoff sim signoff/mdll.toml bands --corner ss --at temp=125 --out build/signoff/h2_bands_ss125` (extraction A,
working tree of d0bfccc), band 11 at code 0 -0.556 % against the bound's 0.5 % (590.8 user + 3.1 system CPU s of
the whole command, 5 min 15 s wall). Each band's settling from that run, as measured above for the schematic (the
time after its change from which the ring's frequency over 3 cycles stays within 0.1 % of the band's read), and
the drift the check reads (the second window against the first):

| run | code 0: settling least / median / most (ns) | code 0 drift, odd bands | code 0 drift, even bands (not 24) | code 31: settling (ns); drift odd, even | band 24 (code 0, 31) |
|---|---|---|---|---|---|
| schematic, CI of 3253da9 (22 ns slots) | 15.1 / 16.0 / 17.8 | -0.18 .. -0.30 % | -0.19 .. -0.37 % | 10.6-14.7; -0.05 .. -0.09, 0.00 .. -0.08 % | 60.7, 67.6 ns |
| drawn, A, the unchanged bench (h2_bands_ss125) | 14.6 / 16.4 / 18.0 | -0.35 .. -0.56 % | -0.11 .. -0.33 % | 4.3-17.4; -0.08 .. -0.18, +0.04 .. -0.09 % | 63.7, 67.9 ns |
| drawn, A, the bench as now (h2_bands_ss_125) | 14.9 / 18.5 / 20.8 | -0.21 .. -0.31 % | -0.10 .. -0.28 % | 4.4-19.6; -0.06 .. -0.11, +0.05 .. -0.09 % | 66.5, 67.5 ns |
| drawn, D, the bench as now (h2_bands_c_ss_125) | 14.1 / 17.9 / 20.9 | -0.23 .. -0.30 % | -0.13 .. -0.31 % | 4.0-18.9; -0.05 .. -0.10, +0.02 .. -0.11 % | 70.8, 67.5 ns |

(With the 3 ns more, an odd band's read is 3 ns later, so its settling to within 0.1 % of that read is later too.)
On the drawn ring the odd bands settle slowly and the even ones fast: at code 0, bands 1-23, odd -0.43 to -0.56 %,
even -0.11 to -0.16 %; the schematic has no such split. B0's wire couples 13.4 fF into the ring's current generator
(1.8 fF into VCQ, most of the rest into the K legs' drains; B1-B4 0.12-0.35 fF each into VCQ), so B0's rising edge
(an odd band) kicks the generator the way its own step goes, and VCP1 and then VCN (the starve line) settle from
that with the generator's time constants: 5 ns after an odd change VCN is 2.9-4.7 mV above its settled level, and
still 0.44-1.46 mV in the middle of the first window (0.02-0.86 mV after an even change). With B0's capacitors to
the generator moved to ground (a copy of the code-0 deck cut after band 12) every band 0-12 read -0.24 to -0.34 %,
odd and even alike. The measurements, the test and the cause: docs/failures/bands-drawn-ring-settling-125c.md.

The bench gives the odd bands and band 16 (every bit toggles there) 3 ns more before their windows (benches/bands.py,
EXTRA; each such slot 25 ns; the windows, their 4 ns spare, the 0.5 % bound, the step rule and every check as
before; tests/test_bands_steps.py holds the schedule). The odd bands alone first (build/signoff/h2_bands_ss, ss -40
and 125 C side by side, extraction A): band 16 then read -0.446 % at ss 125 C (-0.332 % in the unchanged bench: its
change fell elsewhere in the ring's cycle, docs/failures/bands-dwell-memory.md), so band 16 got the 3 ns too. The
code decks run 817 ns instead of 766 (+6.7 %): at ss 125 C on A 169.2k transient iterations against 160.6k
(+5.3 %). Routing B0 away from the generator (a layout change of the ring, not made) would take the kick away.

### Before the move (trials, not the signed-off configuration)

Two trials ran the band bench on the drawn ring before commit 036cd14, in scratch worktrees with the leaf files
without their cw_* lines and mdll.toml's mdll_ring on the layout and its merged extraction. At tt -40 C on the
drawing of cf5610c (worktree of 9f94e3a): f_low_mhz 416.47, f_high_mhz 1107.7, overlap_pct 6.3960,
steps_per_cycle_min 55, 211.0k iterations, 964 bench CPU s and 8 min 24 s against the schematic's 463.97, 1376.4,
6.8758, 56, 288.8k, 874 CPU s and 7 min 31 s beside it (worktree of bac9a2f): the extraction's time points cost
more (4.6 ms an iteration against 3.0, its 2,215 capacitors) in fewer iterations. On the redrawn ring (308a6d9;
worktree of 6947c70), `--corner ss`: at -40 C f_low_mhz 280.29, f_high_mhz 1004.9, overlap_pct 8.5505,
f_b31_c16_mhz 943.9, settling within 0.127 %; at 125 C band 11 at code 0 0.545 % apart in its two windows, the
failure mended above.

## The drawn bank's bit weights

The band bank drawn inside mdll_ring is extracted flat with the ring, so benches/bank.py measures it through the
ring's own nodes n1 (the bank's NA) and n2 (NB) whenever the netlist is the extraction (every run of
signoff/mdll.toml and signoff/ring.toml; `make bench-bank`, `make bench-bank-drawn`): the extracted ring in standby
(EN low: the generator off, so that no stage drives n1 or n2 against the AC probes at VDD / 2), the mux's latches
released by a .nodeset and the run latch read at every code, its bias and DAC copies connected as in the core, the
bits from DC sources, each node's capacitance at 1 GHz at the codes 0, 1, 2, 4, 8, 16 and 31. With `--schematic`
the same bench measures the schematic's mdll_band alone.

With equal units (1.65 um) the drawn bank is not binary: switched out, each bit's bottom plate keeps a load besides
its units' (its switch's drain strip and via stack, the riser to the plate, the plate's edge, the gate tracks it
crosses: about 1.1-1.2 fF at bit 0 against 0.33 fF a unit at bit 4 in the extraction, and bit 0's own switch has
twice the drain junction a unit of bits 1-4's shared drains), a larger share of a small bit, so bit 0 removed
5.38 fF and bit 4 some 6.2 fF a unit; each bit weighed 2.02-2.14 times the bit below it. The change: bits 0 and 1
on larger units (bit 0 1.71 x 1.71 um, bit 1 1.67 x 1.67 um), in circuits/mdll_band.sp and layout/ring.py alike
(drc, lvs and pex pass: `make layout-check ONLY=drc,lvs,pex`). Runs: `make extracted && signoff sim
signoff/ring.toml bank --corner tt --out build/signoff/h1_bank_tt` (tt 27 C, 11 s wall, 6.9 s CPU), on the extracted
ring (Magic's extraction, fingers merged); the schematic rows with `signoff sim signoff/mdll.toml bank --corner tt
--schematic`. "036cd14" is that commit's drawing, "036cd14 + sized" the working tree of 036cd14 with the change,
both measured with the bench as now (its .nodeset included):

| netlist | node | C at code 0 | unit (bit 0) | bit 1 | bit 2 | bit 3 | bit 4 | residual (code 31) | worst error |
|---|---|---|---|---|---|---|---|---|---|
| extracted, 036cd14 | n1 (NA) | 271.87 fF | 5.385 fF | 2.140 | 4.456 | 9.082 | 18.326 | 82.01 fF | |
| extracted, 036cd14 | n2 (NB) | 238.57 fF | 5.378 fF | 2.159 | 4.475 | 9.131 | 18.394 | 48.10 fF | 15.0 % (bit 4, n2) |
| extracted, 036cd14 + sized | n1 (NA) | 272.64 fF | 5.808 fF | 2.033 | 4.140 | 8.420 | 17.035 | 81.76 fF | |
| extracted, 036cd14 + sized | n2 (NB) | 239.33 fF | 5.802 fF | 2.050 | 4.148 | 8.463 | 17.049 | 48.14 fF | 6.6 % (bit 4, n2) |
| schematic alone, 036cd14 | NA = NB | 200.27 fF | 5.929 fF | 2.006 | 4.017 | 8.039 | 16.079 | 15.66 fF | 0.49 % (bit 4) |
| schematic alone, 036cd14 + sized | NA = NB | 200.99 fF | 6.359 fF | 1.915 | 3.745 | 7.495 | 14.992 | 15.66 fF | 6.4 % (bit 2) |

At the other corners (the same commands with `--corner ss` (125 C) and `--corner ff` (-40 C)): the drawn bank of
036cd14 13.2 % and 17.9 % off, with the change 6.2 % and 8.6 % (bit 4 in both); the schematic alone with the change
5.3 % and 7.0 %. The sizes are a compromise between the drawn bank and the schematic alone, which has none of the
wiring: sized for the drawn bank alone (bit 0 1.75 um, bit 1 1.68 um) the drawn bank was within 2.0, 2.2 and 3.0 %
at tt, ss and ff, and the schematic alone 10.5, 9.1 and 11.4 % off, over the bench's 10 %. The step from band 15
to band 16 (bit 4's weight less the sum of bits 0-3) is 1.39 units on n2 at tt with the change (1 by design, 1.63
on 036cd14's drawing). The fastest band keeps its speed: ring_high 1010.2 and 1045.8 MHz at ss -40 and 125 C
(`signoff sim signoff/ring.toml ring --corner ss -j 1 --out build/signoff/h1_ring_ss`, 1 min 43 s; 1010.5 and
1046.2 with equal units, docs/layout.md).
Not run with the change: the band bench (its overlap row) on the drawn ring. The planted fault band_bit4_weight
(bit 4 drawn with 8 units) reads bit 4 at 7.84 units on n1 at tt (51.0 % off). On the plant of commit 8455de0 its
2 x 4 plate moved the generator's tracks and the layout script refused the patched drawing ("track s2.vn crosses
n1's strip"), so the fault's build failed and CI's faults part with it (the clean-clone CI run of 3cb9dea); the
patch now draws bit 4 as a 4 x 2 plate (its columns kept), and the band-bank bench on the patched copy reads bit 4
at 7.85 units on na against 16 (50.9 % off; `signoff sim signoff/mdll.toml bank --corner tt` after `make -B layout
extracted`, 14 s), LVS matching.

Earlier drawings (the bench without its .nodeset): bit 4 at 21.7 units on n1 on the drawing of commit cf5610c,
18.4 on that of commit 308a6d9 (its figures within 0.2 % of 036cd14's). A first deck with the ring enabled and the
probes fighting the stopped ring's outputs read n1's bits 1 and 2 as negative
(docs/failures/bank-drawn-probes-fight-the-ring.md); one without the .nodeset found the mux's run latch set at one
code at ss 125 C (docs/failures/bank-drawn-run-latch-bistable.md); the equal units:
docs/failures/bank-drawn-not-binary.md.

## Band 31 at the DAC's mid-scale (f_b31_c16_mhz)

range_high reads band 31 at code 31, the DAC's top. The ring's fastest band must also reach the specification's
1000 MHz with the DAC's upper half-span still on top, whatever span the loop's plant sets, so the bench prints
band 31 at code 16 as a figure too: a third deck beside the two code decks (bands_mid), its operating point at
code 16 with band 31's bits static, one slot read as band 0's slot of the code decks (10 ns from RUN's rise, then
two 4 ns windows within 0.5 % of each other), the pacer's bound 2 GHz, the step rule held on its windows too.
Run: `signoff sim signoff/mdll.toml bands --corner tt --at temp=-40` on a worktree of commit 4902d9a with the
change (the schematic): f_b31_c16_mhz 1298.6; every other figure as the unchanged bench's above to the digit
(f_low_mhz 463.97, f_high_mhz 1376.4, overlap_pct 6.8758, steps_per_cycle_min 56); the mid deck's 2,294 time
points took 21.4 s of ngspice's analysis against 377.8 s for the code-0 deck (bench CPU 818 s). On the schematic at
every corner (the clean-clone CI run of 3253da9): 957.357 and 957.237 MHz at ss -40 and 125 C, under the 1000 MHz
that band31_mid_scale asks. On the drawn ring, extracted (every run of signoff/mdll.toml since 036cd14; the runs
of "The drawn ring: the signed-off configuration" above): 943.572 and 948.438 MHz at ss -40 and 125 C with the
stages' pfets at l=0.2 (extraction B), 1052.21 and 1067.7 MHz with them at l=0.15 and the working tree's mux edits
(extraction D): met there; 1815.42 MHz at ff -40 C (extraction E), the fastest, under the mid deck's 2 GHz bound.

At commit 8455de0 (the six band runs of that commit, at the top of this page) band 31 at code 16 is 1039.3 and
1000.7 MHz at ss -40 and 125 C on the drawn ring, extracted: met at both, with a margin of 0.07 % at 125 C; the
item left signoff/pending with that run (after three recorded attempts, docs/attempts/band31_mid_scale-1.md to -3.md,
it was met by the plant's generator of docs/attempts/lsb_q_n10-1.md).
