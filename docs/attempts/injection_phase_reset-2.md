# injection_phase_reset, attempt 2: what-ifs on the drawn ring's extraction (no circuit change taken)

Aim: from the matched, buffered mux inputs of attempt 1 (injection_phase_reset, attempt 1: W5b and W7), a variant
that keeps the injection's design targets at tt, N = 10 (The injection's transfer, The phase map at the flip: the
slope 1 - de/dx within -0.3..+0.3 within 30 ps of the quantizer's flip, |e| at most 10 ps at the flip, references
from -0.15 T to +0.4 T injected with no runt or stretched cycle, the three cycles after within 5 ps of the free
ring's) and gives back what W5b and W7 cost: band 31 at code 31 at least 1000 MHz at ss -40 and 125 C with a few %
margin (range_high), band 0 at code 0 at most 800 MHz at ff -40 and 125 C (range_low), and the DAC's span in a band
above the step to the next band plus 5 % (band_overlap).

## How it was measured

As in attempt 1: every what-if is an edited copy of the injection bench's own cells.spice (the drawn ring's merged
extraction with the other cells' schematics, from `signoff sim signoff/mdll.toml injection --corner tt --at
nsel=10` at commit de206cc), edited on the extraction's own device lines (a gate moved to a rail or to another
net, m scaled) with the added inverters of attempt 1 (kit devices, junction areas from their widths, no wiring).
Where a buffer inverter was resized below, its junction areas (ad, as) were set from the new width and its
perimeters kept (a fraction of a fF), except in W9b and W9d, which keep W7's areas as well (a few fF more on the
buffer's nodes); the added inverters of Jg .. Jgc4 have both from their widths. So these are estimates of a drawing not yet made.

Two scratch drivers (under build/, not committed), both on the benches of commit 2940919:
- the speed points: one open-loop transient of the core per (band, code) (mdllbench.open_loop_deck, the band
  bench's start: RUN from the stopped phase, injection off), the frequency the mean over the ring's rising edges
  from 22 to 30 ns; the ss header of the injection bench's ss run (1.71 V; the temperature set to 125 or -40 C),
  the ff one's (1.89 V; -40 or 125 C), the tt one's (1.8 V, 27 C). Not the band bench: no settling check, one
  window, 3-10 cycles. The span of a band is f(code 31) - f(code 0) over its mid frequency, the step to the next
  band f(band k + 1, code 0) / f(band k, code 0) - 1, both from these points;
- the injection points: the injection bench's own deck(), free_running_window(), classify(), flip_point() and
  phase_slopes() on the edited netlist, tt, N = 10, a free run then 7-9 reference positions (one transient each,
  two or three decks at once), at the presets the bench's own search (loop.find_presets) found on W9 (band 26, code
  16) or on W8k24s15u3 (band 26, code 15). The flip is bracketed by the two points where EARLY changes, x_flip the
  bench's interpolation between them, e at the flip interpolated there: with brackets of 15-50 ps these two
  figures are coarse (the bench's finer sweep across the flip was not run).

W9c and the J variants (Je .. Jgc4) also change the core's reference driver, a cell outside mdll_ring: the core's deck includes a copy
of circuits/mdll_core.sp whose xrefbuf is a kit clkbuf_16 instead of the clkbuf_4 (the scratch driver swaps the
include; circuits/ is unchanged).

## The what-ifs

Edits (each names the variant it starts from):

| | edit |
|---|---|
| W5b, W7 | attempt 1's (both mux inputs unstarved, each data input behind two inverters; W5b's REF buffer n 1 / p 2, n 4 / p 8 and FB buffer n 0.5 / p 1, n 2 / p 4; W7's REF buffer n 4 / p 1, n 12 / p 24 and FB buffer n 2 / p 4, n 8 / p 16) |
| K24 | W5b, the generator's copies of both V-to-I diodes (xma, xmb and the band legs xka*, xkb*, xkat, xkbt) and the legs' switches m x 2.4, the VCQ diode and its copy m x 2.4: K(band) x 2.4 |
| S15 | W7, stages 2 and 3 (inverters and starve devices) m x 1.5 |
| B7R | W7, the band bank's 31 n1 plates on RING (each tuned stage drives one half of the bank; the unstarved mux none) |
| B7R15 | B7R and S15 |
| W8 | W7, the mux's feedback stacks starved again (their starve gates back on VCP / VCN; the reference's stacks stay unstarved): the mux is a tuned stage again in the free ring |
| W8t8 | W8, the band 24-31 legs (xkat, xkbt and their two series switches) m x 8, the VCQ pair m x 2 |
| W8k17, W8k24 | W8, K(band) x 1.7 and x 2.4 (as K24) |
| W8u3 | W8, stage 3 unstarved (its starve gates on the rails) |
| W8s20 | W8, stages 2 and 3 m x 2 |
| W8k13s15 | W8, K x 1.3, stages m x 1.5 |
| W8k24s15 | W8k24, stages m x 1.5 |
| W8k30s15 | W8, K x 3, stages m x 1.5 |
| W8k24s17 | W8k24, stages m x 1.7 |
| W8k24s15u3 | W8k24s15, stage 3 unstarved |
| C3 | W8k24, stage 3 alone m x 2 and unstarved (stage 2 as drawn) |
| PU2 | W8k24s15u3, the mux's feedback pull-up (data and select pfets) m x 2 |
| TAP | W8k24, the feedback's buffer one inverter n 8 / p 16 from n2 into the feedback's data gates (stage 3 outside the loop, unstarved, driving RING only) |
| W9 | PU2, the reference's stacks starved as well (both mux inputs starved and buffered) |
| W9b | W9, the REF buffer's first inverter n 2 / p 2 |
| W9d | W9, the REF buffer n 1 / p 2, n 4 / p 8 (W5b's) |
| W9c | W9d, the core's REF driver a clkbuf_16 |
| Ib | PU2 (reference stacks unstarved), the REF buffer n 1 / p 2, n 4 / p 8 |
| Ic | PU2, the REF buffer n 0.5 / p 1, n 2 / p 4 |
| Je | Ic, the core's REF driver a clkbuf_16 |
| Jf | Je, the REF buffer's second inverter n 1 / p 2 |
| Jg | Je, two more inverters after the REF buffer (n 1 / p 2, then n 4 / p 8) into the reference's data gates: four in all |
| Jh | Jg, two more again (six in all) |
| Jgu | Jg, the mux's feedback pull-up unstarved again (its starve gate on VSS; the pull-down stays starved) |
| Jgc | Jg, the select latch's clear (R = FB AND (REF OR TO)) taking the buffered reference, the four-inverter chain's output, instead of REF: its two REF gates moved to that net |
| Jgc2 | Jgc, the chain's third inverter n 0.5 / p 1 |
| Jgc3 | Jgc2, the chain's fourth inverter n 2 / p 4 |
| Jgc4 | Jgc, the chain's third inverter n 0.7 / p 1.4 |
| W9e | W9c (both inputs starved, the REF buffer n 1 / p 2, n 4 / p 8, the clkbuf_16), the select latch's clear on the REF buffer's output |
| W9f | W9e, the REF buffer's first inverter n 0.7 / p 1.4 |
### Speed and span (open-loop points, MHz)

| | band 31 code 31, ss 125 C | band 31 code 31, ss -40 C | band 0 code 0, ff -40 C | band 0 code 0, ff 125 C | tt: the span in a band, the step to the next | ss 125 / ff -40 |
|---|---|---|---|---|---|---|
| drawing (attempt 1) | 1093.7 | 1064.4 | 704.5 | | band 26: 16.5 % over codes 0..16 (the bench's survey) | 1.55 |
| W5b | 863.9 (attempt 1) | 878.1 (attempt 1) | 748.9 (attempt 1) | | band 29: 961.0 .. 1046.2, 8.5 %, step 3.6 %; band 30: 995.1 .. 1084.4, 8.6 %, step 3.5 % | 1.15 |
| W7 | 965.5 (attempt 1) | 976.8 (attempt 1) | 798.1 | | band 26: 939.7 .. 1037.2, 9.9 %, step 3.2 %; band 30: 1087.9 .. 1200.0, 9.8 %, step 3.8 % | 1.21 |
| K24 | 889.5 | | | | band 29: 841.1 .. 1072.5, 24.2 %, step 4.0 % | |
| S15 | 1055.2 | 1069.5 | **938.3** | | | 1.12 |
| B7R | 902.7 | | 735.8 | | | 1.23 |
| B7R15 | 1002.6 | | **932.4** | | | 1.08 |
| W8 | 876.4 (code 16: 799.6) | 866.6 (code 16: 814.0) | 645.7 | 513.2 | band 26: 736.7 .. 917.8, 21.9 %, step 3.7 %; band 30: 870.5 .. 1074.0, 20.9 %, step 4.4 % | 1.36 |
| W8t8 | 928.7 | | (band 0 unchanged) | | | |
| W8k17 | 918.7 | | 623.5 | | | 1.47 |
| W8k24 | 943.7 | 922.6 | 599.1 | | | 1.58 |
| W8u3 | 920.8 | | 675.8 | | | 1.36 |
| W8s20 | 989.8 | | **815.8** | | | 1.21 |
| W8k13s15 | 975.1 | | | | | |
| W8k24s15 | 1022.8 (code 16: 928.6) | 992.0 (code 16: 898.6) | 695.8 | 511.9 | band 26: 655.9 .. 1090.5, 49.8 %, step 3.3 %; band 30: 759.4 .. 1249.5, 48.8 %, step 4.2 % | 1.47 |
| W8k30s15 | | 1009.1 | | | | |
| W8k24s17 | | 1006.7 | 725.5 (band 0: 725.5 .. 860.8, 17.0 %, step to band 1 1.1 %) | | | |
| W8k24s15u3 | | 1025.1 | 729.9 (band 0: 729.9 .. 853.1, 15.6 %, step 1.1 %) | | | |
| C3 | | 981.0 | | | | |
| **PU2** | **1032.8** (code 16: 936.5) | **1040.7** | **719.6** (band 0: 719.6 .. 877.2, 19.7 %, step to band 1 1.0 %) | **548.7** | band 26: 712.3 .. 1129.1, 45.3 %, step 3.5 %; band 30: 835.1 .. 1281.8, 42.2 %, step 4.5 % | 1.44 |
| TAP | | 1399.3 | **1102.7** | | | 1.27 (ss -40) |
| W9 | | 1038.5 | | | | |
| **W9f** (the core's clkbuf_4 in these decks) | **1032.7** | **1038.3** | **713.9** | **541.0** | as PU2 (the same loop devices) | 1.45 |
| **Jgc4** (the core's clkbuf_4 in these open-loop decks) | **1032.9** | **1040.4** | **719.5** | **548.7** | as PU2 (the loop's devices are PU2's; only the reference's network differs) | 1.44 |
| limit | at least 1000 | at least 1000 | at most 800 | at most 800 | span above step + 5 % | |

The last column is the ratio of the two binding ends, which no uniform speed-up changes: the drawing's 1.55 holds
range_high and range_low with 9 % and 12 % margin (1093.7 and 704.5 MHz); 1000 / 800 = 1.25 is the bare limit.

### Injection (tt, N = 10; the injection bench's measurements)

| | preset, free run | x_flip (ps; EARLY's bracket) | e at the flip (ps) | 1 - de/dx within 30 ps of the flip (the segments touching) | clean range | worst cycle after, near the flip (ps) | e - x at the bracket's two points (ps) |
|---|---|---|---|---|---|---|---|
| W5b (attempt 1) | band 29 code 11, 1009.2 MHz | -9.0 | -4.1 | -0.27 .. -0.16 | -0.158 T .. +0.437 T | +0.6 | |
| W8k24s15u3 | band 26 code 15, 1018.4 MHz | -36.2 (-63.0 .. -9.4) | -100.9 | -0.40 (then -0.12, -0.04, +0.10 from -9 to +33 ps) | every point from -0.117 T to +0.099 T injected, no bad cycle | -2.4 | -75.3, -54.0 |
| W9 | band 26 code 16, 1006.4 MHz | -37.5 (-57.0 .. -18.0) | -59.3 | -0.62 (then -0.20, -0.11 from +6 to +33 ps) | -0.111 T .. +0.087 T, no bad cycle | +1.7 | -33.9, -9.7 |
| W9b | band 26 code 16 | -52.8 (-77.9 .. -27.7) | +0.8 | -0.57 (then -0.42, -0.15 to +10 ps) | -0.078 T .. +0.067 T, no bad cycle | +1.2 | +39.4, +67.8 |
| W9d | band 26 code 16, 1006.9 MHz | -52.9 (-78.0 .. -27.7) | +10.0 | -0.62 (then -0.50, -0.20 to +10 ps) | -0.079 T .. +0.066 T, no bad cycle | +1.0 | +47.3, +78.5 |
| W9c (clkbuf_16) | band 26 code 16 | -18.0 (-25.4 .. -10.7) | -10.9 | -0.61 .. -0.38 | -0.113 T .. +0.025 T, no bad cycle | +1.1 | +3.2, +11.2 |
| Ib | band 26 code 16 | -50.9 (-76.0 .. -25.7) | -104.3 | -0.35 (then -0.33, -0.08 to +13 ps) | -0.077 T .. +0.069 T, no bad cycle | -3.2 | -62.2, -44.7 |
| Ic | band 26 code 16 | -51.0 (-76.0 .. -26.0) | -50.6 | -0.44 (then -0.47, -0.27 to +12 ps) | -0.077 T .. +0.068 T, no bad cycle | -3.5 | -10.4, +11.3 |
| Je (clkbuf_16) | band 26 code 16, 1010.5 MHz | -19.3 (-25.2 .. -13.4) | -77.5 | **-0.29 .. -0.26** | -0.084 T .. +0.031 T, no bad cycle | -3.1 | -59.9, -56.5 |
| Jf (clkbuf_16) | band 26 code 16 | -19.3 (-25.2 .. -13.4) | -24.9 | -0.53 .. -0.48 | -0.084 T .. +0.031 T, no bad cycle | -3.4 | -8.8, -2.5 |
| Jg (clkbuf_16) | band 26 code 16 | -15.3 (-20.3 .. -10.4) | **-5.1** | -0.54 .. -0.50 | -0.055 T .. +0.031 T, no bad cycle | -3.4 | +7.5, +12.8 |
| Jh (clkbuf_16) | band 26 code 16 | -15.3 (-20.3 .. -10.4) | +137.8 | -0.70 .. -0.37 | -0.055 T .. +0.031 T, no bad cycle | -3.0 | +150.0, +156.1 |
| Jgu (clkbuf_16) | band 26 code 16, 1062.5 MHz (the free ring faster: not re-preset) | -9.7 (-14.4 .. -4.9) | -40.5 | -0.60 .. -0.39 | -0.061 T .. +0.027 T, no bad cycle | -3.5 | -33.5, -28.2 |
| **Jgc** (clkbuf_16) | band 26 code 16, 1010.5 MHz | -5.4 (-10.5 .. -0.4) | -23.7 | **-0.03 .. -0.00** | -0.056 T .. +0.031 T, no bad cycle | **-4.5** | -18.3, -18.2 |
| Jgc2 (clkbuf_16) | band 26 code 16 | -5.5 (-10.5 .. -0.4) | +21.5 | -0.02 .. +0.01 | -0.036 T .. +0.036 T, no bad cycle | -5.2 | +27.0, +27.0 |
| Jgc3 (clkbuf_16) | band 26 code 16 | -5.4 (-10.5 .. -0.4) | +19.8 | -0.04 .. +0.01 | -0.036 T .. +0.037 T, no bad cycle | -5.3 | +25.2, +25.3 |
| **Jgc4** (clkbuf_16; Jgc, the chain's third inverter n 0.7 / p 1.4) | band 26 code 16, 1010.5 MHz | **-5.4** (-10.5 .. -0.4) | **-5.4** | **-0.02 .. +0.02** | -0.036 T .. +0.037 T, no bad cycle; at the ends (a second run, three points): -0.119 T injected, -0.158 T classified not injected (e - x -6.9 ps: e follows x), +0.428 T injected (e - x +94.6 ps, after -5.4 ps), no bad cycle | **-4.9** | 0.0, 0.0 |
| Jgc at the ends (clkbuf_16) | band 26 code 16 | | | | -0.196 T and -0.153 T: classified not injected (no bad cycle; e - x -37.0 and -28.5 ps: e follows x, see below); +0.156, +0.307 and +0.428 T injected, no bad cycle (e - x -19.5, -7.0, +57.3 ps) | -5.9, -6.6, -5.7 at those three | |
| Jgc4 at ss 125 C (the ss header, 1.71 V; presets by the bench's search) | band 31 code 26, 1013.0 MHz | -4.0 (-11.3 .. +3.2) | **+171.1** | -0.67 .. -0.26 | -0.026 T .. +0.044 T injected, no bad cycle; -0.154 T and -0.057 T not injected (e - x +101 and +137 ps) | -1.0 | +172.2, +178.1 |
| Jgc4 at ff -40 C (the ff header, 1.89 V; presets by the bench's search) | band 13 code 15, 1004.5 MHz | -7.4 (-15.1 .. +0.3) | -40.5 | -0.15 .. -0.09 | -0.151 T .. +0.043 T, no bad cycle | -5.5 | -33.9, -32.2 |
| W9e (clkbuf_16) | band 26 code 16 | -18.2 (-25.6 .. -10.7) | -19.8 | -0.38 .. -0.22 | -0.143 T .. +0.047 T, no bad cycle | +1.1 | -3.7, +0.4 |
| W9e at ss 125 C (Jgc4's ss presets, not searched again) | band 31 code 26 | -4.0 (-11.3 .. +3.3) | **-4.1** | **-0.22 .. -0.19** | -0.026 T .. +0.018 T, no bad cycle; -0.153 T not injected (e - x -40.7 ps) | +0.9 | -1.5, +1.3 |
| W9e at ff -40 C (Jgc4's ff presets) | band 13 code 15 | -6.9 (-14.5 .. +0.6) | -13.6 | -0.38 .. -0.30 | -0.149 T .. +0.016 T, no bad cycle (at -0.149 T e - x -134 ps) | +1.9 | -9.1, -4.2 |
| **W9f** (clkbuf_16) | band 26 code 16 | -18.2 (-25.7 .. -10.8) | **+4.2** | **-0.30 .. -0.14** | -0.143 T .. +0.047 T, no bad cycle | **+0.9** | +21.0, +24.0 |
| W9f at ss 125 C (Jgc4's ss presets) | band 31 code 26 | -4.0 (-11.3 .. +3.2) | +32.4 | -0.32 .. -0.28 | -0.026 T .. +0.018 T (only these run), no bad cycle | +0.7 | +34.3, +38.6 |
| W9f at ff -40 C (Jgc4's ff presets) | band 13 code 15 | -6.9 (-14.5 .. +0.6) | +4.5 | -0.38 .. -0.27 | -0.029 T .. +0.016 T (only these run), no bad cycle | +1.6 | +9.1, +13.7 |

The clean ranges above are those of the points run (7-9 positions between -0.12 T and +0.1 T); the ends,
-0.15 T and +0.4 T, were run on Jgc and Jgc4 only (their own rows).

## What they show

- The DAC's gain alone gives back the span, not the speed (K24 on W5b: band 31 at code 31 at ss 125 C 863.9 ->
  889.5 MHz, the span in band 29 at tt 8.5 -> 24.2 %). Where the mux is unstarved, its share of the period is fixed
  and the tuned stages near the top codes are close to their unstarved speed.
- Wider stages give speed but not range: S15 makes band 31 at ss 1055 / 1070 MHz, but band 0 at ff -40 C 938 MHz,
  as the bank-loaded band 0 speeds up with the stages' current in proportion, the lightly starved band 31 less.
  Moving the n1 half of the bank onto RING (B7R) brings band 0 back down (736 MHz) but costs band 31 as much.
- The range's two ends come back when the mux is a tuned stage again: W8 (the feedback's stacks starved, the
  reference's unstarved; both data inputs still buffered) has the ratio of the two ends at 1.36 against W7's 1.21
  and spans of 21-22 % at tt. Then the generator's gain (K x 2.4) raises band 31's top and lowers band 0's bottom
  (ratio 1.58), and stages 2 and 3 m x 1.5, stage 3 unstarved and the mux's feedback pull-up m x 2 give the speed
  back: PU2 is 1032.8 / 1040.7 MHz at ss 125 / -40 C (3.3 / 4.1 % above the limit), band 0 at code 0 719.6 / 548.7
  MHz at ff -40 / 125 C (10 / 31 % under), band 0's span at ff -40 C 19.7 % against a step of 1.0 %, and at tt the
  spans in bands 26 and 30 45.3 and 42.2 % against steps of 3.5 and 4.5 %. Band 31 at code 16 stays under 1000 MHz
  at ss (936.5 MHz at 125 C; band31_mid_scale stays open). The traced delays of W8k24s15u3 at ss -40 C, band 31,
  code 31 (one period of 978 ps): the feedback buffer 117 + 128 ps, n1's fall 91 and rise 242 ps (through three
  series pfets), n2's rise 125 and fall 117 ps, RING's fall 67 and rise 91 ps; doubling the pull-up (PU2) takes
  n1's rise to 189 ps and its fall to 121 ps.
- The cost is the DAC's LSB: spans of 42-50 % at tt give some 150 ps at the quantizer at N = 10 in band 26 of PU2
  (9 x the mean period step over the 31 codes, 16.7 ps), against 60-137 ps on the drawing (The band bench, the
  plant's figures) and the ideal 30 ps. W8 without the extra gain gives 78 ps (8.6 ps a code).
- Taking the feedback from n2 through one inverter (TAP) removes two buffer delays from the loop: 1399 MHz at ss
  -40 C, but band 0 at ff -40 C 1103 MHz (ratio 1.27): not a range.
- The injection of the tuned mux: with the reference's stacks unstarved and the feedback's starved (W8k24s15u3,
  Ib, Ic), the slope stays near attempt 1's (-0.35 .. -0.44 on the bracket before the flip, -0.1 .. +0.1 after),
  but the reference's path is the faster by the feedback's starving: e - x at the flip's bracket is -45 .. -75 ps, and it follows the
  code, band and corner. Starving the reference's stacks as well (W9) matches the two paths (e - x -34 .. -10 ps at W9's bracket,
  and W9b / W9d's smaller REF buffers set e at the flip to +0.8 / +10.0 ps), but the slope on the early side of
  the flip is then -0.57 .. -0.62 (not traced; W9 .. W9d were not rerun with the latch's clear on the
  buffered reference, the race found below, which a slower reference path makes worse).
- The flip moved to x = -37 .. -53 ps on these variants (attempt 1's -9 .. -13): stage 3 unstarved and wider gives
  RING a faster edge, and the quantizer flips further ahead of RING's crossing, where the ring's nodes have
  settled less (not traced); on each of these variants the segments from x = 0 on read -0.3 .. +0.1. A faster reference edge (the clkbuf_16 of
  W9c) moves the flip back to -18 ps and e at the flip to -10.9 ps, the slope to -0.61 .. -0.38.
- What set the slope once the two paths were matched: the select latch's clear. Its R = FB AND (REF OR TO) took REF
  itself while the reference's data gates took it through the buffer; as the reference's path was made slower to
  bring e to 0 (Je -> Jf, Jg -> Jh), the slope went from -0.27 to -0.5 .. -0.7: the clear, from REF's own edge,
  hands n1 back to the feedback's stack before or while the buffered reference pulls it down, so that n1's fall is
  set partly by the clear's timing. With the clear on the buffered reference too (Jgc), e - x stands at -18.2 ..
  -20.3 ps over x = -55 .. +31 ps: 1 - de/dx -0.06 .. +0.04, the injection a phase reset. The buffer's third
  inverter then trims e at the flip (n 1 / p 2: -23.7 ps, n 0.7 / p 1.4: -5.4, n 0.5 / p 1: +21.5 ps) with the
  slope unchanged.
- The ends: on Jgc the late side is injected with no bad cycle to +0.428 T (e - x +57 ps there). At -0.153 T and
  -0.196 T the bench classifies the reference as not injected (the select latch, read at REF's own crossing, still
  low), yet e follows x there (e - x -28.5 and -37.0 ps, no bad cycle): the window opens between REF's crossing and
  the buffered reference's (the chain's delay later, not measured), so the reference is in effect injected. The bench's criterion reads
  the latch at the mux's input, not where the data gates now take the reference.
- Over the corners Jgc4's e at the flip is -5.4 ps at tt, -40.5 ps at ff -40 C and +171.1 ps at ss 125 C: the
  reference's path (four unstarved inverters and unstarved stacks) against the feedback's (starved) does not track
  the corners, and at ss 125 C the select latch's late opening (injection at ss 125 C: the select latch opens after
  early references) adds to it: e - x rises from +101 to +185 ps over x = -150 .. +44 ps there, and the references
  at -0.154 T and -0.057 T are not injected. The slope holds at ff (-0.15 .. -0.09), not at ss (-0.67 .. -0.26).
- Both inputs alike, with the clear on the buffered reference (W9e, W9f: both stacks starved, the REF buffer two
  inverters): e follows the corners far better than Jgc4's. W9f's e at the flip is +4.2 / +32.4 / +4.5 ps at tt /
  ss 125 C / ff -40 C (Jgc4: -5.4 / +171.1 / -40.5), the slope -0.30 .. -0.14 / -0.32 .. -0.28 / -0.38 .. -0.27
  (Jgc4's is flatter at tt, -0.02 .. +0.02, but -0.67 .. -0.26 at ss), and the cycles after within 1.6 ps at every
  corner (Jgc4: 1.0-5.5 ps). The starved reference's stack keeps some memory, not traced (the slope -0.2 .. -0.4 against
  Jgc4's 0), but the two paths then share the starving, so e stays within 33 ps over the corners.
- The cycles after the injected one are 2.4-5.3 ps short of the free run's near the flip on the variants with the
  reference's stacks unstarved (W8k24s15u3, Ib, Ic, the J variants; W5b's +0.6 ps), within 1.9 ps on those with
  both starved (W9 .. W9f), and 5.4-6.6 ps short on the late side of Jgc and Jgc4: not traced.

## The best variants: W9f (over the corners) and Jgc4 (at tt)

W9f: Jgc4's ring and generator (below), the reference's stacks starved as well (both inputs alike), the REF buffer
two inverters n 0.7 / p 1.4 then n 4 / p 8, the select latch's clear on its output, the core's clkbuf_16. At tt,
N = 10, band 26 code 16: x_flip -18.2 ps, e at the flip +4.2 ps, 1 - de/dx -0.30 .. -0.14 within 30 ps of the
flip (at the target's edge), every point from -0.143 T to +0.047 T injected with no bad cycle (the late end, +0.4
T, and the early end below -0.143 T not run), the cycles after within 0.9 ps. At ss 125 C (band 31 code 26) e
+32.4 ps, slope -0.32 .. -0.28; at ff -40 C (band 13 code 15) e +4.5 ps, slope -0.38 .. -0.27. Speed: band 31 at
code 31 1032.7 / 1038.3 MHz at ss 125 / -40 C, band 0 at code 0 713.9 / 541.0 MHz at ff -40 / 125 C. The injection
targets at tt are met (the slope at its -0.3 edge); at ss e and at ss and ff the slope miss them by a little.

Jgc4, on the edited extraction, against the drawing:
- the mux: both data inputs behind their own buffers; the feedback's stacks starved (VCP / VCN, as drawn), its
  pull-up's data and select pfets m x 2; the reference's stacks unstarved; the reference's buffer four inverters
  (n 0.5 / p 1, n 2 / p 4, n 0.7 / p 1.4, n 4 / p 8, l = 0.15), the feedback's two (n 2 / p 4, n 8 / p 16, from
  RING); the select latch's clear on the reference buffer's output (its set and the rest of the latch on REF, as
  drawn);
- the generator's K(band) x 2.4 (every copy of the two V-to-I diodes, the band legs' switches and the VCQ pair);
- stages 2 and 3 m x 1.5 (inverters and starve devices), stage 3 unstarved;
- the core's reference driver a kit clkbuf_16 (mdll_core, outside mdll_ring).

Figures (tt, N = 10, band 26 code 16, the injection bench's measurements on the edited extraction): x_flip -5.4
ps, e at the flip -5.4 ps, 1 - de/dx -0.02 .. +0.02 over x = -35 .. +36 ps, every point from -0.036 T to +0.037 T
injected with no bad cycle, the three cycles after within 4.9 ps of the free run's; at the ends, -0.119 T and +0.428 T injected with no bad cycle, -0.158 T classified not injected by the bench's criterion though e follows x there (e - x -6.9 ps). Speed
(open-loop points): band 31 at code 31 1032.9 / 1040.4 MHz at ss 125 / -40 C (3.3 / 4.0 % above 1000), band 0 at
code 0 719.5 / 548.7 MHz at ff -40 / 125 C (10.1 / 31.4 % under 800); spans (PU2's loop, the same devices): band
0 at ff -40 C 19.7 % against a step of 1.0 %, bands 26 and 30 at tt 45.3 and 42.2 % against 3.5 and 4.5 %.
Against the aims: the injection's targets at tt met near the flip, the three cycles after only just (4.9 ps
against 5; 5.4 ps at +0.428 T), and the early end not established (-0.158 T read as not injected, above); range_high and range_low met on these points with 3-4 % and 10 % margin; band_overlap's
condition (span above step + 5 %) met where measured. Missed: e at the flip at the other corners (+171.1 ps at ss 125 C, -40.5 ps at ff -40 C; the slope at ss
-0.67 .. -0.26), band 31 at code 16 at ss (936.5 MHz at 125 C,
band31_mid_scale stays open), and one DAC LSB at the quantizer, some 150 ps at N = 10 in band 26 at tt (9 x 16.7 ps
a code over codes 0..31) against the ideal 30 and the drawing's 60-137 ps: the gain that gives the range its ratio
makes the span 42-50 % of a band.

Its cost, not measured: the ring's current (stages m x 1.5, the generator's copies x 2.4), the area (the buffers, the generator's
copies, the clkbuf_16), the wiring of everything added, mismatch between the two buffers
(e at the flip moves 27 ps between the third inverter's n 0.7 and n 0.5), and the injection's corners (ss 125 C and ff -40 C run once each, above: e at the flip +171.1 and -40.5 ps).

## What the next attempt should do

0. Start from W9f (both inputs alike: e within 33 ps over the corners), not from Jgc4 (flat at tt, e +171 ps at ss).
1. Run what this record could not, on the same kind of edited copy before any drawing: the band bench (all 32
   bands, both codes, settled; the least span margin and overlap, lsb_q_n10_ps), the ring bench, the injection
   bench's full sweeps, and the loop bench at tt.
   Make e track the corners: Jgc4's e at the flip is +171.1 ps at ss 125 C and -40.5 ps at ff -40 C. Both
   inputs alike (either both starved, with the latch's clear on the buffered reference, not yet tried: W9's slope
   was measured with the clear on REF itself, or the reference's buffer chain starved from the same VCN / VCP),
   and the select latch's opening at ss fixed (its set path: the failure's fix, not tried here).
2. Decide the DAC's gain against the LSB: x 2.4 gives the ratio of the range's two ends (1.44 against 1.25 bare)
   but spans of 42-50 %. Raising the gain of the top bands only (W8t8: the band 24-31 legs x 8 gave band 31 at ss
   928.7 MHz against W8's 876.4, band 0 unchanged) with less on the low bands is the next lever to try, with the
   stages' widths adjusted to hold ss 125 / -40 C.
3. The injection bench's classify() reads the select latch at REF's own crossing; with the reference's data gates
   behind a buffer it should read it where the mux takes the reference (the early end here, -0.15 T, counted as not
   injected while e follows x). A measurement change, with its tests, before the early end can be judged.
4. Trace the cycles after the injection (2-7 ps short on the variants with the reference's stacks unstarved).
5. Then the schematic (mdll_mux: the two buffers, the feedback's stacks starved, the reference's unstarved, the
   clear on the buffered reference, the pull-up x 2; mdll_stage or mdll_ring: stages 2 and 3 x 1.5, stage 3
   unstarved; the generator's copies x 2.4; mdll_core: the clkbuf_16), the drawing (layout/ring.py), `make
   extracted`, `make layout-check`, `make bench-bank`, the band, ring, injection and loop benches at every corner.

Not run on any what-if: the band bench, the ring bench, the loop bench, mismatch, the injection at ss or ff (but Jgc4's two runs), the
select latch's opening path at ss (injection at ss 125 C: the select latch opens after early references), the
injection's early and late ends (-0.15 T, +0.4 T) but on Jgc and Jgc4, the bench's finer sweep across the flip. The speed points are
single open-loop windows, not the band bench's settled ones.
