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
4. **The band runs** (`signoff sim signoff/mdll.toml bands --corner C --at temp=T -j 1 --out
   build/signoff/bands_C_T`, two at a time):

BANDS_TABLE

## Reading

- Every deck settled: the second 4 ns window against the first within the bench's 0.5 % at every run (the worst
  in the table), where the former generator's ss runs drifted -1.2 % and stopped on a failed pacer
  (docs/failures/bands-settling-buffered-mux.md). The new generator's fast na node removes that cause on this
  ring.
- The band rows fail on the ring's starving, not on the settling. The stages' 32 starve units (main's 16) at the
  same current per unit leave the ring lightly starved: the DAC's span share falls (span_share_min 5.48 % at ff
  -40 C, 6.72 % at ss 125 C, against main's 7.40 and 10.21 %), so the top bands' spans no longer cover their
  steps (overlap least between bands 30 and 31: 3.19 % at ff -40 C, 3.53 % at ss 125 C; span_margin_pct -1.73,
  -1.34), and band 0 at code 0 at ff -40 C runs 835.53 MHz (main's 718.32; at most 800). Attempt 3 paid for the
  same with GEN_K = 10/3 (band 0 at code 0 at ff -40 C 706.1 MHz there), a DAC gain that this generator takes
  only from R_L (the VCTRL pin's DC load: R_L = 163 kOhm already failed the bench's DC check at ss -40 C,
  lsb_q_n10-1.md step F) or from fewer diode fingers (every copy's current and the fixed part's growth with
  it, and the VCQ pair's headroom).
- ss 125 C's band 31 at code 16 is 993.36 MHz (band31_mid_scale, at least 1000; main 1001.68).
- lsb_q_n10_ps improves (25.52 ps at ss 125 C, 27.88 at ff -40 C; at most 30): the smaller span share.

## Outcome

Not taken. Step 1 failed (ring_high), the one retry (K0 34, side a's legs w=1.6) met it, and the band rows then
failed at the first two runs (range_low and band_overlap at ff -40 C, band_overlap at ss 125 C); the injection
bench was not run. The tree's commits hold the variant and the two sizes for the record; main keeps its ring.
Next, in order: a DAC gain of about 2 at the same fixed part (the diodes 2 fingers with side a's legs back near
w=1.05, so that the fixed part's growth stays 1.1 copies of main's finger a band, and the VCQ pair's headroom
read at ss -40 C), or the stages back to fewer starve units with the speed taken from the top band's fixed part;
each needs the six band runs and the ring's sign-off before the injection bench.
docs/failures/bands-buffered-mux-light-starve.md.
