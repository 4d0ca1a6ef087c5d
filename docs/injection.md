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
