# injection_phase_reset, attempt 4: attempt 3's buffered mux on the new generator (not taken: band rows missed)

Aim: attempt 3's ring (docs/attempts/injection_phase_reset-3.md, its commit e2d324b), which met the injection's
design targets at tt and ss and nearly at ff but whose band bench did not settle at ss with the former generator
(GEN_K = 10/3: docs/failures/bands-settling-buffered-mux.md), on this tree's generator (the V-to-I nfets at
l = 0.5, R_L 3 x l=58, docs/attempts/lsb_q_n10-1.md) and DAC (circuits/mdll_dac.sp, unchanged): ring SIGNOFF
PASS, range_low, range_high and band_overlap met at all six band runs with every deck settled, then the injection
bench at tt, ss and ff.

## What was taken onto this tree

From e2d324b against its base 15291e2 (circuits and layout): circuits/mdll_mux.sp whole (both data inputs
buffered and starved alike, refx and fbx; the select latch's clear on refx and its set path x 2; the skewed
time-out chain; the feedback's pull-up two stacks on 32 starve units), circuits/mdll_stage.sp (stages 2 and 3
nfet w=7.5 / pfet w=15, 32 starve units), the core's REF driver a clkbuf_16 (circuits/mdll_core.sp), and
layout/ring.py's drawing of all of it (the raised rows, the four-finger stages, the buffers and the latch's
sizes). Not taken: GEN_K (the V-to-I diodes w = 0.6, the VCQ pair 40 units); this tree's generator keeps its own
named sizes (layout/ring.py DIODE_M, K0, LEG_WA, LEG_WB, TOP_WA, TOP_WB, TOP_M, LEG_Q, RL_L), of which two
changed (below). The DAC is as on main.

## Steps and figures

Every figure is of the drawn ring's extraction (`make extracted`, this tree's layout/ring.py), the other cells
schematics.

1. **The variant as taken, the generator as on main** (K0 28, side a's band legs w=0.75): `make extracted`, then
   `signoff run signoff/ring.toml -j 2` (wall 221 s): drc, lvs, pex, faults passed; **ring_high missed**:
   918.226 MHz at ss 125 C (at least 1000); 989.127 at ss -40 C, 1311.4 / 1157.46 at tt -40 / 125 C, 1693.08 /
   1402.23 at ff -40 / 125 C. Main's drawn ring: 1046.02 MHz at ss 125 C (docs/attempts/lsb_q_n10-1.md).
2. **What-ifs on edited copies of that extraction** (the ring bench's own deck build/signoff/ring/spec/ring/
   ss_temp_125/run.sp with its cells.spice edited, `ngspice -b`, 43-54 s each, four at a time): band 31 at code
   31, ss 125 C:

   | what-if | f_high_mhz | i_ring_ua |
   |---|---|---|
   | as drawn (step 1) | 918.23 | 1655.6 |
   | K0 36 (xma, xmb m=36) | 921.99 | 1675.2 |
   | R_L 3 x l=44 | 918.45 | 1651.8 |
   | side a's band legs w=1.0 | 948.17 | 1729.7 |
   | side a's band legs w=1.5 | 1007.02 | 1892.3 |
   | side a's band legs w=1.75 | 1025.24 | 1964.5 |
   | side a's legs w=1.5, K0 34 | 1008.28 | 1904.4 |
   | side a's legs w=1.75, K0 34 | 1026.16 | 1980.6 |
   | side a's B3-and-B4 legs w=4 (side b's w=2) | 975.60 | 1802.3 |
   | the diodes 2 fingers (DIODE_M 2) | 963.74 | 1852.2 |
   | the VCN mirror (xlb) 56 / 80 units | 962.85 / 1022.53 | 1750.4 / 1914.3 |
   | side a's legs w=1.5, at ss -40 C | 1078.79 | 2003.2 |

   The top band is nearly unstarved with the 32-unit stages: a 22 % larger starve current (the VCN mirror 56)
   gives +4.9 %, and the DAC part at code 31 moves it least (K0, R_L). What lifts it is the fixed part that grows
   with the band (side a's legs wider than side b's 0.5).
3. **K0 34, side a's band legs w=1.6** (two named sizes, layout/ring.py and circuits/mdll_ring.sp; commit
   67e4743, header 2ef8d6e): `make extracted`, `signoff run signoff/ring.toml -j 2` (wall 216.65 s): **SIGNOFF
   PASS**, ring_high 1016.6 MHz at ss 125 C (1088.88 at ss -40, 1427.08 / 1268.79 tt, 1827.67 / 1527.72 ff).
   Again on the tree that holds this record (headers and docs changed only): SIGNOFF PASS, the same
   ring_high, wall 181.91 s. `make unit`: 467 passed.
4. **The band runs** (`signoff sim signoff/mdll.toml bands --corner C --at temp=T -j 1 --out
   build/signoff/bands_C_T`, two at a time):

   | corner | temp (C) | f_low_mhz (at most 800) | f_high_mhz (at least 1000) | overlap_pct (at least 5; bands) | span_margin_pct | span_share_min_pct (band) | f_b31_c16_mhz | lsb_q_n10_ps | settling drift (band, code) | wall, CPU |
   |---|---|---|---|---|---|---|---|---|---|---|
   | tt | -40 | 570.60 | 1423.32 | **2.776 (30, 31)** | -2.13 | 5.66 (31) | 1396.45 | 24.59 | -0.119% (1, 0) | 401 s, 762 s |
   | tt | 125 | 521.04 | 1266.31 | **3.333 (30, 31)** | -1.57 | 5.90 (31) | 1240.99 | 27.90 | -0.191% (0, 0) | 371 s, 670 s |
   | ss | -40 | 374.03 | 1086.97 | **2.756 (30, 31)** | -2.13 | 6.44 (31) | 1063.67 | 24.01 | -0.377% (2, 0) | 265 s, 507 s |
   | ss | 125 | 362.58 | 1016.67 | **3.531 (30, 31)** | -1.34 | 6.72 (31) | 993.36 | 25.52 | -0.256% (0, 0) | 300 s, 564 s |
   | ff | -40 | **835.53** | 1820.18 | **3.188 (30, 31)** | -1.73 | 5.48 (31) | 1787.63 | 27.88 | +0.129% (4, 0) | 527 s, 1039 s |
   | ff | 125 | 713.00 | 1522.96 | **3.542 (29, 30)** | -1.37 | 5.60 (31) | 1494.00 | 27.64 | +0.166% (4, 0) | 394 s, 752 s |

   Wall: /usr/bin/time of each command (two runs at a time on the shared machine); CPU: the bench's
   bench_cpu.txt. Settling drift: the largest difference between a band's two 4 ns windows (limit 0.5 %).
   Every operating point was checked against the DAC's tap by the bench. Main's runs (docs/bands.md, the
   plant's span): f_low 718.32 MHz at ff -40 C, f_high 1042.37 MHz at ss 125 C, overlap 5.554 % at ff -40 C.

## Reading

- Every deck settled: the second 4 ns window against the first within the bench's 0.5 % at every run (worst
  -0.377 %, ss -40 C band 2), where the former generator's ss runs drifted -1.2 % and stopped on a failed pacer
  (docs/failures/bands-settling-buffered-mux.md). The new generator's fast na node removes that cause on this
  ring.
- The band rows fail at the top bands and, at ff -40 C, at band 0. The overlap is least between bands 30 and 31
  at every run, and the DAC's span share is least at band 31 (5.48-6.72 % over the six runs; main's least 7.40-10.21 % was at
  band 0, its top bands 10.8-14.4 %), so that the spans of bands 27-31 no longer cover their steps
  (span_margin_pct -2.13 .. -1.34 over the six runs). Two causes, not separated by these runs: the fixed part that lifts the top
  band (side a's legs w=1.6: 1.1 diode fingers' standing current a band against main's 0.25) does not move with
  the code, so it dilutes the DAC's share of the current most at band 31; and the stages' 32 starve units
  (main's 16) at the same current per unit leave the ring lightly starved, its frequency moving less with its
  current (the what-ifs above: +22 % current, +4.9 % at the top). Band 0 at code 0 at ff -40 C runs 835.53 MHz
  (main's 718.32; at most 800): band 0 has no leg, so this is the stages' light starving with K0 34. Attempt 3
  paid for both with GEN_K = 10/3 (band 0 at code 0 at ff -40 C 706.1 MHz there), a DAC gain that this
  generator takes only from R_L (bounded by the VCTRL pin's DC load: R_L = 163 kOhm failed the bench's DC check
  at ss -40 C, docs/attempts/lsb_q_n10-1.md step F) or from fewer diode fingers (every copy's current grows, the
  fixed part's growth with it, and the VCQ pair's headroom shrinks).
- range_high is met at all six (least 1016.67 MHz at ss 125 C); band_overlap is missed at all six (2.756-3.542 %),
  range_low at ff -40 C. ss 125 C's band 31 at code 16 is 993.36 MHz (band31_mid_scale, at least 1000; main's
  1001.68): missed as well.
- lsb_q_n10_ps is met at every run (24.01-27.90 ps; at most 30; main's 29.90-48.42): the smaller span share
  near 1 GHz, not a gain.

## Outcome

Not taken. Step 1 failed (ring_high), the one retry (K0 34, side a's legs w=1.6) met it, and the band rows then
failed: band_overlap at all six runs (2.756-3.542 %), range_low at ff -40 C (835.53 MHz); range_high met at all
six. The injection bench was not run (step 3 waits on the bands). The tree's commits hold the variant and the two sizes for the record; main keeps its ring.
Next, in order: a DAC gain of about 2 at the same fixed part (the diodes 2 fingers with side a's legs back near
w=1.05, so that the fixed part's growth stays 1.1 copies of main's finger a band, and the VCQ pair's headroom
read at ss -40 C), or the stages back to fewer starve units with the speed taken from the top band's fixed part;
each needs the six band runs and the ring's sign-off before the injection bench.
docs/failures/bands-buffered-mux-light-starve.md.
