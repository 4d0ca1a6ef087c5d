# The injection's transfer

Made by `INJECTION_PRESET=28,14 signoff sim signoff/mdll.toml injection --corner tt --at nsel=10` (make injection
finds the presets itself) at commit b62f8ed, tt
(1.8 V, 27 C), schematic: the whole core in transistors at band 28, DAC code 14 (999.8 MHz free-running), injection
on for one counter window, the reference's rising edge placed at x = t_ref - t0 over -T/2..+T/2 in 25 steps, then
6 more across the quantizer's flip. (docs/plots/injection_tt.png was this run's plot until the drawn ring's run
below replaced it.)

| x (ps) | D (ps) | e (ps) | e - x (ps) | EARLY | injected |
|---|---|---|---|---|---|
| -501 .. -460 | 955, 913 | 2.3, 2.2 | | 1 | no (the reference was high when the window would open: the ring free-runs) |
| -419 .. -166 | 1450-1750 | | | | no: a runt, then the latch's escape restarts the ring (one stretched cycle, no stall) |
| -126 | 350 | -162 | -36 | 0 | yes |
| -85.5 | 417 | -145 | -60 | 0 | yes |
| -46.3 | 443 | -76 | -30 | 0 | yes |
| -14.4 | 459 | -15.5 | -1.1 | 0 | yes |
| -4.1 | 463 | 1.9 | 6.0 | 1 | yes |
| +38.5 | 476 | 62.9 | 24.3 | 1 | yes |
| +123.5 | 491 | 162 | 39 | 1 | yes |
| +248.7 | 501 | 298 | 49 | 1 | yes |
| +375 | 493 | 422 | 47 | 1 | yes |
| +500.6 | 459 | 514 | 13 | 1 | yes |

Figures printed: inj_x_min_pct = -12.6, inj_x_max_pct = +50.0 (the cleanly injected range, share of T),
dd_dx_max = 1.64 (over |x| <= T/4; on the late side D moves 0.15 ps a ps, the early side's short pulses make the
rest), x_flip_ps = -9.3, e_flip_ps = -6.8 (the injected cycle's static error at the quantizer's flip).

Against the design targets:
- every reference edge with |x| <= 0.4 T injected with no lost or stalled cycle: met on the late side (to +0.5 T),
  not on the early side: from -0.126 T down the ring's first pulse after the reference edge is too short for
  stage 2 (a runt), and the mux's escape restarts the ring, a stretched cycle but no stall. The early side is set by
  the ring's shortest passable pulse: T/2 + x against about two stage delays.
- |dD/dx| <= 0.3 over |x| <= T/4: met for x >= 0 (0.15), not for x < 0 (up to 1.6, the same short pulses). The
  phase map x' = x - e(x) + delta has slope 1 - de/dx = 1 - 1.7 = -0.7 at the flip: it settles, with alternating
  steps.
- |e| <= 10 ps at the x where EARLY flips: met, -6.8 ps.

## The drawn ring (extracted), tt, N = 10

`signoff sim signoff/mdll.toml injection --corner tt --at nsel=10 --out build/signoff/h3_inj_tt` on the working
tree of commit 036cd14 (the bench's select-latch probe now named for the netlist in use: mdllbench.ring_flat and
mux_net give v(xcore.xring.xmux_smx) on the flat extraction, v(xcore.xring.xmux.smx) on the schematic), tt (1.8 V,
27 C), mdll_ring on its layout and merged extraction (build/extracted/mdll_ring.merged.spice of 21 December
20:57 UTC, copied into the run folder's cells.spice; the other cells schematics). The presets found by the bench
(find_presets, the survey read from the ring's second rising edge: docs/loop.md): band 27, DAC code 18 (lock code
18.39; band 27 at code 16 987.69 MHz settled, at 31 1064.91 MHz), free-running 1000.7 MHz (t0 21.7780 ns,
T = 999.3 ps), reference lag 317.2 ps. 11.3 minutes wall, 1368 CPU s (user and system, /usr/bin/time; the sweep
three decks at once), beside five to seven other one-thread simulations. Plot: docs/plots/injection_tt.png.

The bench failed: "the reference edge at x = 0 is not injected cleanly", so it printed none of its figures, and it
stopped before its finer sweep across the flip (which needs injected points on both sides of it) and before its
plot. The plot was drawn afterwards by the bench's own classify() and draw() from that run's records
(free0.txt, sweep*_*.txt; the same 25 rows as its log), and the bench now draws its plot before its checks, so that
a failing run leaves one.

| x/T | x (ps) | D (ps) | e (ps) | e - x (ps) | EARLY | injected |
|---|---|---|---|---|---|---|
| -0.495 .. -0.386 | -494.6 .. -385.9 | 940-833 | 0.2 | | 1 | no (the ring free-runs) |
| -0.348 | -347.9 | 802.6 | 6.9 | 354.9 | 0 | no |
| -0.309 .. -0.047 | -308.6 .. -46.6 | 861-584 | 84.0-147.0 | | 0 | no: the window opens after the reference edge, the cycle stretched |
| -0.003 | -3.1 | 541.3 | 164.0 | 167.1 | 1 | no, the same |
| +0.044 .. +0.205 | 43.5 .. 204.9 | 497-378 | 176.6-187.5 | | 1 | no, the same |
| +0.245 | 244.8 | 388.1 | 194.9 | -49.9 | 1 | yes |
| +0.286 | 286.0 | 410.0 | 242.9 | -43.1 | 1 | yes |
| +0.326 | 325.3 | 433.3 | 306.2 | -19.1 | 1 | yes |
| +0.362 | 362.2 | 448.4 | 361.7 | -0.6 | 1 | yes |
| +0.397 | 396.8 | 455.9 | 406.1 | 9.2 | 1 | yes |
| +0.429 | 429.0 | 457.1 | 440.6 | 11.6 | 1 | yes |
| +0.464 | 463.4 | 453.2 | 471.5 | 8.1 | 1 | yes |
| +0.502 | 501.8 | 448.7 | 505.3 | 3.5 | 1 | yes |

Against the schematic's run above (commit b62f8ed, with estimated wire loads, band 28, code 14):

| figure | schematic (b62f8ed) | drawn ring, extracted (036cd14) |
|---|---|---|
| inj_x_min_pct (earliest cleanly injected reference, share of T) | -12.6 | not printed (x = 0 not injected); the injected points run from +24.5 |
| inj_x_max_pct (latest) | +50.0 | not printed; +50.2 in the table (the sweep's end) |
| dd_dx_max over abs(x) <= T/4 | 1.64 | not printed: one injected point (x = +0.245 T) in that span |
| x_flip_ps (EARLY from 0 to 1) | -9.3 | not printed: EARLY flips between -46.6 and -3.1 ps, where no point is injected |
| e_flip_ps (the injected cycle's error at the flip) | -6.8 | not printed: 147.0 and 164.0 ps at the two points around the flip, neither injected |
| slope of the phase map at the flip, 1 - de/dx | -0.7 | no injected point there (de/dx of the stretched cycles there: 0.39) |

So no reference within +0.2 T of the ring's edge is injected: the window's capture lies wholly on the late side,
from between +0.205 T (not injected) and +0.245 T (injected) to the sweep's end at +0.5 T; at the
quantizer's flip (x about -25 ps) the reference is not injected, and the cycle there is some 150-165 ps long. That
is the loop bench's injected-cycle error on the drawn ring, +100 to +190 ps over its whole lock span (docs/loop.md).
Why, from the same run's point at x = -3.1 ps rerun with the mux's nets saved (a scratch deck, build/signoff/
h3_trace_inj, not a bench): docs/failures/injection-drawn-latch-slow.md. The design targets (|x| <= 0.4 T
injected, |dD/dx| <= 0.3 over |x| <= T/4, |e| <= 10 ps at the flip) are all missed on the drawn ring.

Not run on the drawn ring at 036cd14's drawing: ss and ff, and any finer sweep. The run above was on the select
latch at the schematic's near-minimum sizes; the next section is the drawn ring with the latch sized for its
wiring.

### The drawn ring with its select latch sized for the wiring

`signoff sim signoff/mdll.toml injection --corner tt --at nsel=10 --out build/signoff/h8_inj_tt` on the working
tree after commit d0d6bd7 (HEAD c4155f1's stages with pfets at l = 0.15, plus the latch sized in
circuits/mdll_mux.sp and layout/ring.py: Sizes in the mux's header; docs/layout.md, The select latch on the
drawing), tt (1.8 V, 27 C), mdll_ring on its layout and merged extraction (build/extracted/mdll_ring.merged.spice
of 21 December 21:59 UTC, copied into the run folder's cells.spice; the other cells schematics). Presets found by
the bench: band 26, DAC code 15 (lock code 15.44), free-running 1001.0 MHz (t0 21.7804 ns, T = 999.0 ps),
reference lag 303.0 ps. 12 min 12 s wall, 1666 CPU s (/usr/bin/time; the sweep three decks at once), beside four
to six other one-thread simulations. Plot: the run folder's injection.png.

| x/T | x (ps) | D (ps) | e (ps) | e - x (ps) | EARLY | injected |
|---|---|---|---|---|---|---|
| -0.495, -0.458 | -494.6, -458.0 | 920, 884 | 5.3 | | 1 | no (the reference was high when the window would open: the ring free-runs) |
| -0.420 .. -0.140 | -419.3 .. -139.6 | 1686-1494 | | | | no: a runt, then the escape restarts the ring (one stretched cycle, no stall) |
| -0.095 | -94.6 | 329.9 | -147.8 | -53.2 | 0 | yes |
| -0.051 | -50.8 | 405.5 | -91.6 | -40.8 | 0 | yes |
| -0.011 | -11.4 | 438.8 | -7.7 | 3.7 | 0 | yes |
| -0.008 | -8.1 | 441.1 | -1.1 | 7.0 | 1 | yes |
| -0.005 | -5.2 | 443.0 | 4.5 | 9.7 | 1 | yes |
| +0.001 | 1.0 | 446.8 | 16.0 | 15.0 | 1 | yes |
| +0.007 .. +0.034 | 7.1 .. 33.5 | 450-461 | 27.0-69.5 | 19.9-36.0 | 1 | yes |
| +0.075 | 74.8 | 469.4 | 125.1 | 50.2 | 1 | yes |
| +0.119 | 119.3 | 473.5 | 177.0 | 57.7 | 1 | yes |
| +0.199 | 199.0 | 485.0 | 266.7 | 67.7 | 1 | yes |
| +0.319 | 318.5 | 490.2 | 378.9 | 60.4 | 1 | yes |
| +0.429 | 428.4 | 493.3 | 495.2 | 66.8 | 1 | yes |
| +0.510 | 509.3 | 494.4 | 578.0 | 68.7 | 1 | yes |

The log has all 31 rows (25 over -T/2..+T/2, 6 across the flip). Figures printed, against the schematic's run
(commit b62f8ed, with estimated wire loads, band 28, code 14) and the drawn ring before the latch was sized
(036cd14's drawing, above):

| figure | schematic (b62f8ed) | drawn, latch near minimum (036cd14) | drawn, latch sized (after d0d6bd7) |
|---|---|---|---|
| inj_x_min_pct | -12.6 | not printed (x = 0 not injected; injected from +24.5) | -9.46 |
| inj_x_max_pct | +50.0 | not printed (+50.2 the sweep's end) | +50.98 (the sweep's end) |
| dd_dx_max over abs(x) <= T/4 | 1.64 | not printed | 1.73 (between -94.6 and -50.8 ps) |
| x_flip_ps | -9.3 | not printed | -9.73 |
| e_flip_ps | -6.8 | not printed (147.0 and 164.0 ps around the flip, not injected) | -4.40 |
| slope of the phase map at the flip, 1 - de/dx | -0.7 | | -0.9 (de/dx 1.85-2.0 between -11.4 and +1.0 ps) |

So the drawn ring injects as the schematic does: x = 0 cleanly, the quantizer's flip at -9.7 ps with the injected
cycle 4.4 ps short there (|e| <= 10 ps met), every reference from -0.095 T to the sweep's end at +0.51 T
injected with no lost or stalled cycle. What differs: the early side ends between -0.095 T (injected) and
-0.140 T (a runt) against the schematic's -0.126 T; on the late side the cycle is 60-69 ps longer than x (the
schematic's 39-49; not traced: D there is the schematic's, 487-494 ps against 491-501, so the extra time lies
in the half-cycle after the injected RING fall); the phase map's slope at the flip is -0.9 (within -1: alternating steps that settle, more slowly
than at -0.7). Against the design targets: |x| <= 0.4 T injected: met on the late side, not on the early side (as
on the schematic); |dD/dx| <= 0.3 over |x| <= T/4: not met (1.73 on the early side; on the late side D moves
0.35-0.56 ps a ps from -5 to +34 ps, then at most 0.21); |e| <= 10 ps at the flip: met, -4.4 ps.

Not run on the drawn ring with the sized latch: ss and ff; the loop bench.

## The phase map at the flip, and the cycles after the injection

The bench prints two more figures since commit 25d8847 (benches/injection.py; their known answers in
tests/test_injection.py):
- phase_slope_min, phase_slope_max: the phase map's slope 1 - de/dx between neighbouring injected points within
  30 ps of the quantizer's flip, least and greatest. A full phase reset (e = x) gives 0; a slope in 0..+1 settles
  in steps of one sign, in -1..0 in alternating steps, below -1 not at all. Design target: within -0.3..+0.3.
- after3_flip_ps (within 30 ps of the flip) and after3_range_ps (over the injected range): the worst of the three
  cycles after the injected one, as the signed period error of largest size, against the same three cycles of the
  bench's run with injection off. Design target: within 5 ps. Why against the free run's own cycles and not its
  mean period T: on the drawn ring the free period moves with the counter's state, 997.2 ps and 1004.2 ps in groups of
  five at tt (the free run below: 1004.2, 1004.1, 1004.1 and 1003.8 ps from t0), so against T every point, even one
  where nothing is injected, reads about +5 ps. (e itself is still read against T, as before: against the free
  cycle at t0 it would be 5.2 ps less.)

### The drawn ring as it stands (commit 25d8847), tt

`make injection CORNER=tt` (= `signoff sim signoff/mdll.toml injection --corner tt --at nsel=10`) at commit 25d8847,
drawing and circuits those of de206cc (layout/ring.py, build/extracted/mdll_ring.merged.spice rebuilt by `make
extracted`), tt (1.8 V, 27 C), mdll_ring on its merged extraction, the other cells schematics; 5 min 26 s wall, 657
CPU s (/usr/bin/time; three decks at once). Presets found: band 26, DAC code 15 (lock code 15.44), free-running
1001.0 MHz (t0 21.7804 ns, T = 999.0 ps). The 31 rows are those of the previous section's run to 0.1 ps, and the
same figures (inj_x_min_pct -9.46, inj_x_max_pct +50.98, dd_dx_max 1.73, x_flip_ps -9.73, e_flip_ps -4.40), and:

| figure | drawn ring, tt | target |
|---|---|---|
| phase_slope_min .. phase_slope_max | -0.995 .. -0.635 | -0.3 .. +0.3: missed |
| e_flip_ps | -4.40 | within 10: met |
| inj_x_min_pct .. inj_x_max_pct | -9.46 .. +50.98 | -15 .. +40: missed on the early side |
| after3_flip_ps | +0.61 | within 5: met |
| after3_range_ps | -2.84 (at x = +0.51 T) | |

The local slopes (1 - de/dx between neighbouring points, the six pairs within 30 ps of the flip): -0.995 (-11.4..-8.1
ps), -0.92 (-8.1..-5.2), -0.87 (-5.2..+1.0), -0.80 (+1.0..+7.1), -0.73 (+7.1..+13.3), -0.635 (+13.3..+19.4); outside
that span -1.13 between -50.8 and -11.4 ps and -0.55 between +19.4 and +33.5 ps.

### ss and ff (the same commit and drawing)

`make injection CORNER=ss` and `make injection CORNER=ff` at commit 25d8847 (the after3 figures' printed notes
reworded after the ss run; the figures' code the same), mdll_ring on its merged extraction, the other cells
schematics; ss: 1.71 V, 125 C, 4 min 57 s wall, 608 CPU s; ff: 1.89 V, -40 C, 5 min 36 s wall, 686 CPU s (each
three decks at once). Plots: docs/plots/injection_ss.png, injection_ff.png (and injection_tt.png from the tt run).

| figure | tt (27 C) | ss (125 C) | ff (-40 C) | target |
|---|---|---|---|---|
| presets (the bench's search), free run | band 26 code 15 (lock code 15.44), 1001.0 MHz | band 31 code 17 (16.65), 1008.0 MHz | band 15 code 14 (13.93), 1006.4 MHz | |
| phase_slope_min .. max | -0.995 .. -0.635 | -0.249 .. -0.045 | -0.860 .. -0.411 | -0.3 .. +0.3 |
| x_flip_ps | -9.73 | +0.05 | -14.45 | |
| e_flip_ps | -4.40 | **+27.65** | +2.36 | within 10 |
| inj_x_min_pct .. inj_x_max_pct | -9.46 .. +50.98 | **-1.05** .. +49.00 | -9.99 .. +46.18 | -15 .. +40 |
| dd_dx_max | 1.73 | 0.59 | 3.39 | |
| after3_flip_ps | +0.61 | +1.88 | +0.52 | within 5 |
| after3_range_ps | -2.84 | -2.11 | -2.53 | |

So on the drawing as it stands only the cycles after the injection meet their target at every corner; the slope
meets it at ss alone, |e| at the flip at tt and ff, and the injected range nowhere on the early side.
- ss, the early side: from -0.37 T to -0.05 T the select latch is not yet set when the reference rises (the
  bench's "injected" reads the latch at the reference's crossing), and the cycle comes out 20-80 ps short, with no
  bad cycle: the window opens after the reference's edge, so the reference, already high, takes n1 at the opening
  (the 036cd14 drawing's failure at tt, docs/failures/injection-drawn-latch-slow.md, back at ss 125 C). At the flip
  the injected cycle is 27.7 ps long: the reference finds its select only just open. Traced in
  docs/failures/injection-ss-window-late.md (the set path takes 517 ps from RING's fall at ss, 390 at tt).
- ff: the early side ends at -0.10 T (runts below, as at tt); the slope at the flip is -0.86..-0.41, between tt's
  and ss's.

Why the slope is near -1 (traced with probes on the bench's own deck at band 26, code 15, and the what-ifs on
edited copies of the same extraction, docs/attempts/injection_phase_reset-1.md): a three-stage ring at 1 GHz has no node that has settled when the reference comes at
x near 0. The reference's n1 fall starts from an n1 level that still rises with x (1.58-1.62 V over -11..+19 ps), and
n2 and RING, still in their own transitions, make the next three delays follow x as well: of de/dx of about 1.8 there,
0.35 is the reference's pull-down of n1, 0.21 n1's fall to RING's fall, 0.19 RING's fall to the next n1 rise (the
mux's pull-up, the latch closing 42-72 ps before it). Making the mux fast (unstarved, the band bank off n1) only
moves that memory to n2, which then carries the bank (0.76 there), and a faster close changes little. What
works, on the extraction's edited copies: both mux inputs unstarved and each data input behind its own two-inverter
buffer (the reference's from REF, the feedback's from RING), so that n1 falls some 250 ps after its input's edge on
either path, when the ring's slow nodes have settled; the buffers are fast nodes, and the reference's is driven by a
node that has settled. With the two buffers sized against each other (W5b: the reference's n 1 / p 2 then n 4 / p 8,
the feedback's half that) the what-if gives at tt slope -0.27..-0.16, e -4.1 ps at the flip, -0.158 T to +0.437 T
injected with no bad cycle, the cycles after within 0.6 ps. It is not taken: the two gate delays in every
half-period and the untuned mux cost band 31 some 16 % of its speed at tt (1305 -> 1095 MHz at code 16) and the DAC
two thirds of its span in a band, which ring_high and the band rows cannot lose (the attempt's record).

Not run: the loop bench since these figures; the what-ifs at ss or ff (but W6 at ss, and the range's two ends
of W5b and W7: the attempt's record); the optional re-alignment of a lost window.

A second set of what-ifs on the same extraction (injection_phase_reset, attempt 2) gives the range back with the
mux a tuned stage again (its feedback's stacks starved, both data inputs still buffered), the generator's gain
x 2.4, stages 2 and 3 m x 1.5 and stage 3 unstarved, and finds what set the slope once the two paths are matched:
the select latch's clear, which took REF itself while the reference's data gates take it through the buffer. With
the clear on the buffered reference as well, a four-inverter reference buffer and a clkbuf_16 as the core's
reference driver, the slope at the flip is -0.02..+0.02 at tt (Jgc4: e -5.4 ps at the flip), but e at the
flip is +171.1 ps at ss 125 C and -40.5 ps at ff -40 C, as the reference's unstarved path does not track the
feedback's starved one. With both inputs starved and the clear on the buffered reference (W9f) e at the flip is
+4.2 / +32.4 / +4.5 ps at tt / ss 125 C / ff -40 C and the slope -0.30..-0.14 at tt (-0.32..-0.27 at ss and ff),
band 31 at code 31 1032.7 / 1038.3 MHz at ss 125 / -40 C, band 0 at code 0 713.9 / 541.0 MHz at ff -40 / 125 C
(open-loop points); the figures, and what was not run (the band, ring and loop benches, the LSB's cost of the
gain), are in that record.

### The merged plant at tt, N = 8 and 10, against the loop's own flip

`signoff sim signoff/mdll.toml injection --corner tt --at nsel=N --out build/signoff/inj_tt_nN` on the working tree
after commit 8d86dab (the merged plant of commit 8455de0, the DAC's two-level matrix of docs/codestep.md, The
serpentine two-level DAC; the drawn ring extracted, the other cells schematics), N = 8 and 10 started together beside
a loop and a code-step run; 382 and 409 s wall, 749 and 838 CPU s (the bench's bench_cpu.txt):

| figure | N = 8 (band 20, code 9, 802.5 MHz free) | N = 10 (band 25, code 16, 1002.1 MHz free) | target |
|---|---|---|---|
| phase_slope_min .. max | -0.787 .. -0.632 | -1.075 .. -0.701 | -0.3 .. +0.3 |
| x_flip_ps | -16.23 | -17.04 | |
| e_flip_ps | +16.76 | -10.30 | within 10 |
| inj_x_min_pct .. inj_x_max_pct | -8.69 .. +51.57 | -12.10 .. +50.05 | -15 .. +40 |
| dd_dx_max | 1.22 | 3.61 | |
| after3_flip_ps, after3_range_ps | +14.31, +14.88 | +0.71, -3.06 | within 5 |

The loop bench on the same tree (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=10`, its
loop_trace.txt) settles on code 15 with EARLY now 0 and now 1 at the same operating point (the quantizer at its
flip: 645-715 ns EARLY 0, 725-825 ns EARLY 1, the code on 15 but for one cycle), and there the injected cycle's
error is -3.4 to -29.4 ps (some -20 ps on average), each free cycle 1.2-2.9 ps long: some 10 ps below this bench's
e_flip at N = 10. At N = 8 the
loop runs of commit 8455de0 settled near -10 ps (docs/attempts/lock_typical-8.md), where this bench gives +16.8 ps,
with the three cycles after the injection 14.3 ps long. So the one-shot bench (one window after a free run) does not
give the periodically injected loop's flip: in the loop every window starts from the state the last injection left,
and the cycles after it (after3) are part of the loop's free cycles. Not traced further here.

## A drawn phase reset, not taken (injection_phase_reset, attempt 3)

`make injection CORNER=tt` (ss, ff; `signoff sim signoff/mdll.toml injection --corner CORNER --at nsel=10`) with
INJECTION_PARALLEL=2, on a drawn variant of the ring in this branch's history (commit e2d324b, circuits and drawing
of 0fe1ed7), mdll_ring on its drawn, merged extraction (`make extracted`), the other cells schematics; the presets
found by the bench's own search. The variant is not taken: the band bench does not settle on it at ss
(docs/failures/bands-settling-buffered-mux.md), and the tree keeps the ring of commit 15291e2, whose figures are
the sections above. Plots: docs/plots/injection_reset3_tt.png, _ss.png, _ff.png. For it the bench reads the
select latch where the mux's reference stacks take the reference (the rise of the mux's buffered reference refx,
where the netlist has one; at the core's refi otherwise, as before: benches/injection.py
takes_buffered_reference(), classify(); their tests in tests/test_injection.py). On this tree's ring (no refx)
`make injection CORNER=tt` with that bench gives 25d8847's figures again (inj_x_min_pct -9.46, inj_x_max_pct
+50.98, e_flip_ps -4.40, phase_slope -0.995 .. -0.635, after3_flip_ps +0.61, after3_range_ps -2.84; 387 s wall,
668 CPU s, two processes).

| figure | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | target |
|---|---|---|---|---|
| presets (the bench's search), free run | band 25 code 16 (lock code 15.52), 1019.3 MHz | T = 984 ps (the run's plot; its log was not kept) | band 11 code 15 (15.34), 1003.5 MHz | |
| phase_slope_min .. max | **-0.226 .. -0.090** | **-0.084 .. -0.031** | -0.534 .. +0.003 | -0.3 .. +0.3 |
| x_flip_ps | -4.49 | +6.90 | +7.66 | |
| e_flip_ps | **-9.95** | **+7.70** | -22.68 | within 10 |
| inj_x_min_pct .. inj_x_max_pct | **-24.63 .. +50.29** | **-20.82 .. +49.90** | **-16.29 .. +50.20** | -15 .. +40 |
| dd_dx_max | 1.89 | 0.18 | 1.34 | |
| after3_flip_ps | **-0.32** | **-0.69** | **-1.86** | within 5 |
| after3_range_ps | -2.34 | -0.90 | -3.65 | |
| wall time, CPU (user + system) | 411 s, 696 s | 420 s, 689 s | 546 s, 888 s | |

Every target is met at tt and ss; at ff the injected range and the cycles after are met, e at the flip (-22.7 ps)
and the slope are not. At ff the six injected points within 30 ps of the flip (x = +3.1 .. +36.2 ps, the finer
sweep's 6 ps steps) give local slopes -0.24, -0.52, -0.02, -0.32, -0.39: e - x rises from -31.5 to -21.7 ps over
those 33 ps (-0.29 over the span), with the single steps' scatter of a ps or two on e (the bench's time step is
T/100); at tt e - x runs -9.0 .. -4.1 ps from -25 to +5 ps, at ss the slope is within 0.1 of a full reset. At tt
e - x stays within 12 ps from -0.04 T to +0.50 T (-41 ps at -0.16 T; the drawing of commit 25d8847: 60-69 ps on
the late side). The
injected cycle's error at the flip does not follow the corners: -10 / +8 / -23 ps, as the reference's buffer (unstarved,
driven by the clkbuf_16's sharp edge) slows and speeds with the process while the loop holds the starved
feedback path near its tt delay through the band and code (refi to refx 148 / 192 / 118 ps at tt / ss / ff on an
edited copy of the extraction before the last step, the free ring's RING rise to n1 fall 303 / 321 / 291 ps;
docs/attempts/injection_phase_reset-3.md). A trim of the reference's first inverter moves all three together, so
a spread of 30 ps between ss and ff cannot be brought within +-10 ps by it.

What was wrong with the drawing of 15291e2, and what the variant changed (the steps and their what-ifs:
docs/attempts/injection_phase_reset-3.md):
- The ring's nodes were still in their transitions when the reference's edge reached the mux (attempts 1 and 2):
  in the variant each data input reaches its stacks through two inverters of its own (refx, fbx), both stacks starved
  alike, so that n1's fall comes some 300 ps after its input's edge on either path, and the select latch's clear
  takes the buffered reference (attempt 2's W9f, drawn). Drawn as it stood, with the generator's gain as before,
  it gave at tt a slope of -0.13..-0.07, but e at the flip +49.9 ps (the reference's buffer 218 ps against the
  feedback's some 155) and band 31 at code 31 865 MHz at ss 125 C.
- The window opened too late (on the variant's step d1; on the drawing of 25d8847 SMX rose 188 ps before t0 at tt):
  the set path (ringb, sb, sm, smi, smx, 4-5 gates on 14-52 fF of wiring each) put
  SMX's rise 366 ps after RING's fall, only 92 ps before t0 at tt, so a reference near t0 found the reference
  stack's inner nodes and the select drivers still settling (the slope -0.34..-0.26 with the reference's buffer
  fast enough for e near 0). The set path's gates twice as wide open it earlier and flatten the slope without
  costing e or speed (docs/failures/injection-ss-window-late.md had asked for it).
- The time-out stood high on the variant's drawing of commit a659af4 (docs/failures/injection-timeout-chain-high.md): every window shut at
  RING's rise, and references from +0.25 T were lost (the cycle 205 ps long). The variant's is a pulse-shrinking chain
  (each stage slow for FB's rise, fast for its fall) that a running ring's high phase does not cross.
- The range: with two fixed gate delays in every half-period, the ratio of the range's two ends fell to 1.19 at
  the generator's old gain; GEN_K = 10/3 (the V-to-I diodes w = 0.6, the VCQ pair 40 units; the one multiplier
  of the DAC's gain in the variant's circuits/mdll_ring.sp) gives it back, and stages 2 and 3 (w 7.5 / 15, 32 starve units), the
  feedback buffer's width and its pull-up's 32 starve units give the speed (open-loop points: band 31 at code 31
  1058.4 MHz at ss 125 C, band 0 at code 0 706.1 MHz at ff -40 C).
- e at the flip: the reference's first inverter (n 2.2 / p 4.4) trims it; it moves every corner together.

Why it is not taken: `make bands CORNER=ss` on it fails its settling check at -40 C (-1.216 %, band 29, code 0,
against 0.5 % between the two 4 ns windows) and stops at the code-0 deck's pacer measure at 125 C; with GEN_K 2.4
(commit 0b58d7a) the settling fails at both (-0.523 % and -1.127 %). Not traced; the extra starve units on VCN and
VCP (144 a side against 96), the smaller V-to-I diodes and the larger VCQ pair are the candidates
(docs/failures/bands-settling-buffered-mux.md). The set path twice as wide and the skewed time-out could be taken
alone on the unbuffered mux; not run.
