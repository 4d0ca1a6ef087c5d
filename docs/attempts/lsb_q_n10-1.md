# lsb_q_n10, attempt 1: the DAC's span a fixed share of the ring's current, a faster V-to-I (five band bits)

Aim: one DAC LSB at the quantizer at N = 10 near 1 GHz (the band bench's lsb_q_n10_ps) at most 30 ps at every
corner; the DAC's span at least the step to the next band + 5 % in every band (span_margin_pct >= 0); range_low,
range_high and band_overlap met at all six band runs; the generator's na pole (the V-to-I's diode node) at most
8 ns (21 ns on the code-step bench before, docs/codestep.md). Before: lsb_q_n10_ps 37.6-137.2 ps over the six
runs, span_share 7.8-35.6 % (docs/bands.md, "The six band runs at commit 5d18224").

Every figure below is from the band bench on the drawn ring's extraction (`make extracted` of this tree's
layout/ring.py at each step), with the schematics of the DAC, bias and the ring's loads:

    signoff sim signoff/mdll.toml bands --corner CORNER --at temp=TEMP -j 1 --out build/signoff/b_TAG_CORNER_TEMP

one run at a time on the shared machine, stages and mux as on main (mdll_mux.sp, mdll_stage.sp untouched). The
current shares and operating points marked "generator deck" come from short ngspice decks that are not in the
project (mdll_bias, mdll_dac and the schematic mdll_ring at each corner, one operating point a code and band,
I_gen read as the VCP1 diode's drain current); the poles from the same decks with an AC source in series with
the ring's VCTRL pin on the extracted ring (the -3 dB point of V(na)/VCTRL, tau = 1 / (2 pi f)).

## What sets the span and the LSB

The DAC's span in a band, as a share of the frequency, is g x (the DAC's share of I_gen), g = d ln f / d ln I
of the ring in that band. Two things spread it over the corners on main:
- the DAC's share of I_gen: VBP (the DAC's string, vref and the V-to-I's sources) came from the bias unit I_u,
  which rises with temperature while the fixed part I_rep (the drive replica) falls: 19-22 % at -40 C against
  40-43 % at 125 C at band 0 (generator deck, main's circuits), 2.2x;
- g itself: 0.42 at ff -40 C to 0.57 at ss 125 C at band 0, 0.35-0.40 at band 31 (the band bench's spans over the
  generator deck's shares; the ring is lightly starved, and the less it is starved the less its frequency moves
  with the current).
The LSB at the quantizer is 9 x the larger half-span's mean period step; at ss band 31 the ring compresses the
upper half (f at codes 0 / 16 / 31: 888 / 971 / 1018 MHz at ss 125 C), so the lower half's step is some 1.3x the
mean.

## Steps

| step | change (from main) | run | f_low | f_high | overlap (bands) | lsb_q_n10_ps | outcome |
|---|---|---|---|---|---|---|---|
| wip | the interrupted run's tree: VBP = (2 I_u + I_rep)/10 a unit, V-to-I sources w=4 (4x), band legs w=0.9, the B3-and-B4 legs removed | ss 125 | - | - | - | - | bench failed: band 16 code 0 still drifting (+2.24 % between its windows): side b's copies carried 4x the current, VCQ left them short of headroom |
| B | wip + the diodes 4 fingers (w=2 l=1 m=4) and R_L a quarter (3 x l=50.75) | ss 125 | 277.59 | **963.82** | 7.435 (30, 31) | 57.35 | range_high missed: the mid-code DAC part that main had by accident (VCTRL(16) - vref = +30 mV and side b's copies short of drain voltage: +25 % of I_rep at band 31, ss 125 C) gone |
| B | | ff -40 | 707.96 | 1812.98 | **4.180** (29, 30) | 27.57 | band_overlap missed: the span share 6.6-8.8 % at ff -40 C against 12.2-15.4 % at ss 125 C (the bias mix still grows 1.3x with temperature) |
| F | VBP from the drive replica alone (unit = I_rep/8); every V-to-I nfet l=0.5 (diodes w=1 m=4, K0 25 copies, band legs 0.75 on side a and 0.56 on side b a band, the B3-and-B4 legs back at 4 x w=2 and 4 x w=1.5) | ff -40 | 703.34 | 1898.09 | 5.094 (23, 24) | 33.22 | met; the B3-and-B4 legs' 25 % narrower side b jumped the fixed part at band 24: step 23-24 5.56 % |
| F | | ss 125 | 275.08 | 1004.35 | 8.481 (23, 24) | 60.05 | met, f_high 0.4 % over |
| F | | tt -40 | 462.08 | 1443.32 | **4.966** (23, 24) | 42.74 | band_overlap missed at the same jump |
| F | | ss -40 | - | - | - | - | bench failed its own DC check: VCTRL 31 mV over the DAC's tap at code 0 (the ring's DC load: V(na) 0.72 V against VCTRL 0.38 V through R_L = 163 kOhm) |
| K | F with unit = I_rep/7 (the DAC's levels 0.41-0.71 V at ss -40 C: at I_rep/5 its switch tree cut the levels over about 0.8 V there), R_L 3 x l=58, side b's band legs w=0.5, the B3-and-B4 legs alike on both sides | all six | 292.93 (ss -40) .. 706.65 (ff -40) | 1017.57 (ss 125) .. 1905.10 (ff -40) | 5.555 (ff -40, 15/16) .. 7.606 | 30.18 (ff -40) .. 54.23 (ss 125) | every row met; the LSB 30.18 (ff -40) to 54.23 ps (ss 125): band 31 at ss 125 C at code 16 971.39 MHz |
| N | K with a bias-unit share in the fixed part (nfet w=0.84 l=1 on VBN, 0.42 I_u: 5-6 % of I_rep at -40 C, 12-13 % at 125 C) and K0 27 | ss 125, ff -40, ss -40, tt -40, tt 125 | 296.34 (ss 125) .. 719.77 (ff -40) | 1042.11 (ss 125) .. 1928.24 | 5.185 (tt -40, 29/30) .. 5.961 | 29.10 (ff -40) .. 45.76 (ss 125) | met, band 31 at ss 125 C, code 16: 1004.25 MHz; the top overlaps at -40 C down to 5.19-5.43 % (the DAC's share a little lower there) |
| **N3** | N with K0 28 and the B3-and-B4 legs 5 x w=2 (10 copies) | all six | see below | | | | every row met; this tree |

N3's six runs (the table in docs/bands.md, "The six band runs of the plant's span"):

| corner | temp (C) | lsb_q_n10_ps (band) | main's | span_share min..max % | main's | span_margin_pct | overlap_pct | f_high_mhz | f_b31_c16_mhz |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 43.07 (24) | 59.91 | 8.04..11.75 | 8.69..16.82 | 0.92 | 5.710 | 1472.63 | 1416.39 |
| tt | 125 | 47.01 (26) | 125.93 | 9.34..13.02 | 20.71..31.21 | 1.72 | 6.358 | 1347.64 | 1297.39 |
| ss | -40 | 46.79 (31) | 78.15 | 8.97..13.45 | 10.49..20.11 | 1.74 | 6.427 | 1088.33 | 1040.19 |
| ss | 125 | 48.42 (31) | 137.24 | 10.21..14.36 | 23.72..35.62 | 1.71 | 6.280 | 1042.37 | 1001.68 |
| ff | -40 | 29.90 (14) | 37.63 | 7.40..10.81 | 7.81..14.96 | 0.75 | 5.554 | 1926.81 | 1861.27 |
| ff | 125 | 35.60 (18) | 105.01 | 8.69..12.02 | 19.68..29.00 | 1.45 | 6.157 | 1685.14 | 1629.33 |

The DAC's share of I_gen in N3 (generator deck): 18.5-19.6 % at band 0 and 34.8-37.7 % at band 31 over tt/ss/ff
at -40 and 125 C (main: 18.8-43.3 % and 42.5-84.5 %). I_gen at mid code: 1.02-1.11 I_rep at band 0 and 1.22-1.30
I_rep at band 31 (side b's narrower band legs and xmu's 0.42 I_u), against main's 1.02-1.25 at band 31 that grew
with temperature by accident. ring_high (signoff/ring.toml, the drawn ring alone): 1046.02 MHz at ss 125 C, the
least of its six values 1046.0-1941.8 (`signoff run signoff/ring.toml -j 2`, SIGNOFF PASS).

The na pole (extracted, N3; bands 0 and 31, codes 0 and 16): tau 1.7-3.8 ns at -40 C, 2.7-3.6 ns at tt 27 C,
3.0-6.5 ns at 125 C (the longest at ss 125 C, band 31, code 0); the whole chain to VCN 2.4-7.7 ns. On main's
schematic the same measure read 12.8 ns at tt 27 C (band 31, code 16), against 1.5 ns for K's schematic (3.1 ns
extracted, K and N3 alike).

## Outcome

Not met: lsb_q_n10_ps is 29.90-48.42 ps (at most 30; met at ff -40 C only). Every band row is met at all six runs
(band_overlap 5.554 % at least, ff -40 C, bands 15/16), the span covers the step + 5 % in every band at every run
(span_margin_pct 0.75-1.74), band 31 at code 16 is at least 1000 MHz at ss at both temperatures (1040.19 and
1001.68 MHz: band31_mid_scale met, by 0.17 % at 125 C), and the na pole is at most 6.5 ns. The LSB fell 1.26x
(ff -40 C) to 2.8x (ss 125 C) from main's, since the span no longer grows with temperature through the bias;
what is left is the ring's own g (1.4x from ff -40 C to ss 125 C) and the steps of five binary bits.

Where the 30 ps is lost, by run: the band nearest 1 GHz needs span' >= its step + 5 % of the next band, the
binding bands are elsewhere (15/16 at -40 C, 30/31 at 125 C and at ss), and one K law serves every corner:
- ss (band 31 is the 1 GHz band): the top step is 6.9-7.0 %, so band 30's span' must be some 12 %, and band 31
  has band 30's K; with the upper half compressed (f at codes 0 / 16 / 31: 922 / 1002 / 1042 MHz at ss 125 C),
  47-48 ps.
- tt (bands 24 and 26): inside the B3-and-B4 legs' bands, whose extra 10 copies serve the top bands' steps:
  43-47 ps.
- ff (bands 14 and 18): 29.90 and 35.60 ps.

Why ss stays over 45 ps with five bits: at ss the overlap binds at the top bands (6.28-6.43 %, bands 30/31,
against a top step of 6.9-7.0 %), and band 31, the band nearest 1 GHz there, has band 30's K. A fixed part that
rises with the band (side b's band legs at the 0.42 minimum: +7 % at band 31, mid code, on the generator deck)
lowers every share with the mid-code current and takes the top overlaps at -40 C toward 5 % (N's 5.19 % at tt
-40 C with a smaller one); lowering the hot share further runs into ss 125 C's top overlap (estimates from the
generator deck's shares and the band runs' g, not run). Some 45 ps at ss is the floor of this K law until the top
step is halved.

Next (in this order):
1. A sixth bank bit B5 (one unit, the present bits shifted up): every step halves at the same range, so the top
   band's span' need falls from some 12 % to some 8.5-9 % at ss; K's law then flatter (about 22-38 copies over 64
   bands by the same shares). End to end: band bank and layout, mdll_ring and mdll_core ports, the band search
   and registers, the wrapper's vectors, the benches, tests and docs (design/blocks.md allows it).
2. The ring's g spread (1.4x): the DAC's share made to fall with temperature against g (a VBP unit of I_rep
   less a share of I_u lowered the hot share 0.8x on the generator deck, but it took range_high at ss 125 C's
   margin with it, as the fixed part at band 31 scales with the unit too); or the stages' own speed at ss (the
   mux and stages), which would let band 31's span shrink.
3. The upper-half compression at the top band (the ring's f against I): an expanding V-to-I at the top codes.
