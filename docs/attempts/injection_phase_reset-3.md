# injection_phase_reset, attempt 3: the buffered mux drawn, the window opened earlier, the time-out made a filter (not taken)

Aim (the injection's design targets, docs/injection.md): on the drawn ring's extraction, N = 10, at tt, ss and ff,
the phase map's slope 1 - de/dx within -0.3..+0.3 within 30 ps of the quantizer's flip, |e| at most 10 ps at the
flip, references from -0.15 T to +0.4 T injected with no runt or stretched cycle, the three cycles after the
injected one within 5 ps of the free ring's; the band rows (range_low, range_high, band_overlap) kept. Start:
attempt 2's W9f (both mux inputs buffered and starved, the select latch's clear on the buffered reference, the
feedback's pull-up doubled, stages 2 and 3 m x 1.5 with stage 3 unstarved, the generator's gain x 2.4, the
core's REF driver a clkbuf_16), this time drawn (layout/ring.py) and extracted.

## How it was measured

- The benches: `make injection CORNER=tt` (ss, ff) with INJECTION_PARALLEL=2 (two ngspice processes; the figures
  do not depend on it) and `make bands CORNER=ss`, on the branch's commits named below (the drawn ring's merged
  extraction, `make extracted`; the other cells schematics). The tree that holds this record has the ring of
  commit 15291e2 back (Outcome): every circuit and drawing below is in the branch's history only. `make
  layout-check ONLY=drc,lvs` after every drawn change (each one passed before it was simulated).
- The what-ifs: a scratch driver under build/ (not committed) that runs the injection bench's own deck(),
  free_running_window(), free_cycles(), classify() and flip_point() (and loop.find_presets() where named) at
  6-8 reference positions about the flip, two decks at once, on the drawn extraction of the step named, or on an
  edited copy of it (device lines' m, w or l changed, a gate moved to a rail); and open-loop speed points
  (mdllbench.open_loop_deck, RUN from the stopped phase, injection off, the mean period of the ring's rises from
  22 to 30 ns; not the band bench: one window, no settling check) at band 31 code 31 (ss, 1.71 V, 125 and -40 C)
  and band 0 code 0 (ff, 1.89 V, -40 and 125 C). The flip of a what-if is bracketed by its two points where EARLY
  changes (10-30 ps apart), so its x_flip and e at the flip are coarser than the bench's.

## The steps

The drawn steps: W9f, K24, d1 and d5s were working trees (not committed); d6 is the branch's commit a659af4, d7
its commit 0fe1ed7 (with the headers and figures of e2d324b), d7 with GEN_K 2.4 its commit 0b58d7a.

| step | drawn or edited | change | band 31 c31 ss 125 / ss -40 (MHz) | band 0 c0 ff -40 / ff 125 (MHz) | tt injection: presets, x_flip, e at the flip, 1 - de/dx near the flip |
|---|---|---|---|---|---|
| W9f drawn | drawn | attempt 2's W9f, the generator as before (GEN_K 1) | 865.2 / 868.9 | 726.1 / 583.4 | the bench: band 30 code 16; -21.5 ps, **+49.9 ps**, -0.131 .. -0.075; -0.287 T .. +0.465 T injected; after3 -2.0 ps |
| K24 | drawn | W9f, GEN_K 2.4 (diodes w 0.84, VCQ m 29) | 931.1 | 664.6 | |
| va | edited K24 | the feedback's pull-up starve m x 2 | 972.2 | 730.3 | |
| vd | edited K24 | GEN_K 10/3 (diodes w 0.6, VCQ m 40) | 953.2 | 620.4 | |
| vc | edited K24 | stage 3 m x 1.5 | 930.3 | 672.7 | |
| ve | edited vd | va's pull-up, the feedback buffer x 2 | 1088.6 | 714.4 | |
| d1 | drawn | GEN_K 10/3, the pull-up's starve 32, the feedback buffer n 4 / p 8, n 16 / p 32, the reference's n 3 / p 6, n 16 / p 32 | 1079.1 / 1100.0 | 712.3 / 498.9 | band 24 code 16 (search); -5.2, -13.5, -0.34 .. -0.26 |
| d1b | edited d1 | the reference's first inverter n 2 / p 4 | | | -10.4, +26.2, -0.33 .. -0.15 |
| d1c | edited d1b | the reference's pull-up m x 2 (select, data, starve) | | | -10.6, +81.8, -0.04 .. +0.02 |
| d1d | edited d1c | the reference's first inverter n 4 / p 8 | | | -10.2, +20.5, -0.38 .. -0.18 |
| d1e | edited d1d | the reference's second inverter m x 1.5 | | | -10.2, +35.9, -0.39 .. -0.10 |
| d2a | edited d1 | skewed buffers: the feedback's first nmos w 1.5, second pfet 16; the reference's first nmos 1.2, second pfet 16 (slow rises of fbx and refx) | 967.0 | 680.6 | (934.2 MHz at band 24 code 16) -16.2, -15.6, **-0.04 .. +0.02** (e - x within 1 ps) |
| d2b | edited d1 | less skew (nmos 2.5 / 2, pfets 24) | 1039.1 | 699.2 | (981.5 MHz) -11.9, -17.4, -0.35 .. -0.14 |
| d2c | edited d1 | nmos 2 / 1.6, pfets 20, the pull-downs' starve x 1.5, stage 2's x 1.33 | 1046.2 | **816.9** | band 23 code 16; -10.4, +0.1, -0.37 .. -0.25 |
| d2d | edited d2a | d2a's fast devices x 2 | 919.5 | 665.8 | |
| d3a | edited d1 | both pull-downs unstarved | 1112.6 | **945.9** | |
| d4a | edited d1 | the select latch's set path x 2 (sb, sm, smi, smx, smbx, smbr and their stacks) | | | band 24 code 16; -10.1, -29.4, -0.28 .. -0.17 |
| d4b | edited d4a | the reference's first inverter n 2.2 / p 4.4 | | | -10.3, -0.2, -0.23 .. -0.08 |
| d4b at ss 125 C | | | | | band 30 code 16 (search); -0.7, **+32.5**, -0.24 .. -0.17 |
| d4b at ff -40 C | | | | | band 10 code 16 (search); +9.3, **-30.8**, -0.33 .. -0.19 |
| d5s | drawn | d4b, stage 3 starved again (mdll_stage; stages' starve 24) | 1027.5 / 1042.1 | 659.8 / 414.3 | |
| e1 | edited d5s | the stages' starve m x 1.34 (32 units) | 1058.1 | 705.7 | |
| d6 | drawn | e1 | 1058.4 | 706.1 | the bench: band 25 code 16; -2.7, -0.5, -0.255 .. -0.090; **-0.249 T .. +0.209 T**: from +0.25 T the window shuts at RING's rise (below) |
| d7 | drawn | d6, the time-out chain skewed (below) | | | the bench: see The drawing's figures |

Stage 3 went back to mdll_stage (starved) because the jitter model's ring parser (model/jitter_decks.py) reads
the ring as a chain of mdll_stage instances; an unstarved stage 3 (mdll_stage_u) broke five of its tests.

## What they show

- The slope follows how settled the mux's select is when the reference's edge reaches its data gates, not the
  ring's stages. On d1 the window opens (SMX's rise) 92 ps before t0 at tt, 366 ps after RING's fall, through
  ringb, sb, sm, smi and smx, and the reference's buffered edge comes 190-220 ps later: the reference's stack
  (its inner node behind the select) and the select drivers are still settling, and the delay from refx to
  n1's fall grows with x (146 -> 152 ps over x = -30..0). Every change that brings the reference's edge later
  flattens the slope (d1b -> d1c, d2a; W9f's slow reference buffer, 218 ps), and so does opening the window
  earlier (d4a: -0.28..-0.17 against d1's -0.34..-0.26, the same e within a few ps). A later reference edge costs
  either e (the reference's path longer than the feedback's) or the speed (both paths longer, d2a: 967 MHz at
  ss); the earlier window costs neither.
- The range needs GEN_K: with both inputs buffered the ring's fixed delay is larger, and at GEN_K 1 the ratio of
  band 31 code 31 at ss 125 C to band 0 code 0 at ff -40 C is 1.19 (865.2 / 726.1), under the 1.25 that the two
  limits need whatever the speed. GEN_K raises it (1.40 at 2.4, 1.54 at 10/3), and the speed then comes from the
  stages' starve units (e1: +3 % at the top, +7 % at the bottom) and the feedback buffer's width (ve).
  Starving less in the mux (d2c) or not at all (d3a) spends the bottom's margin.
- e at the flip does not follow the corners: on d4b it is -0.2 / +32.5 / -30.8 ps at tt / ss 125 C / ff -40 C.
  The reference's buffer is unstarved and driven by the clkbuf_16's sharp edge: 148 / 192 / 118 ps from refi to
  refx; the free ring's RING rise to n1 fall, which the loop holds near its tt value through the band and code,
  is 303 / 321 / 291 ps. A trim of the reference's first inverter moves all three together (n 2 -> 3: -40 ps at
  tt), so it centres the spread and cannot close it.
- The late side on d6: the time-out TO (FB through eight slow inverters, l = 0.35) did not toggle on the drawing
  with these stages (t6 and TO stood high), so R = FB AND (REFX OR TO) was FB, and every window shut at RING's
  rise: references from +0.25 T came too late and the cycle was 205 ps long. Twice as wide, the chain toggled
  with a delay of one period, which shuts the window at the next RING rise just the same. A time-out needs a
  delay that a running ring's high phase does not cross: the chain skewed (d7), each stage slow for FB's rise
  (l = 0.4 on the device that passes it) and fast for its fall (l = 0.15), so that a 500 ps high phase dies in
  the first three stages (t6 and TO stay low) and only a RING high some 1.4 ns (about 0.18 ns a stage, read on
  t1, t2, t4 at tt) sets TO. docs/failures/injection-timeout-chain-high.md.

## The drawing's figures (d7: the branch's commit e2d324b, drawing and circuits of 0fe1ed7)

`make injection CORNER=tt` (ss, ff), INJECTION_PARALLEL=2, on the drawing of d7 (docs/injection.md, A drawn
phase reset, not taken, has the table and the reading; plots docs/plots/injection_reset3_tt.png, _ss, _ff):

| figure | tt | ss 125 C | ff -40 C | target |
|---|---|---|---|---|
| presets, free run | band 25 code 16, 1019.3 MHz | T = 984 ps | band 11 code 15, 1003.5 MHz | |
| phase_slope_min .. max | -0.226 .. -0.090 | -0.084 .. -0.031 | **-0.534** .. +0.003 | -0.3 .. +0.3 |
| x_flip_ps, e_flip_ps | -4.49, -9.95 | +6.90, +7.70 | +7.66, **-22.68** | within 10 |
| inj_x_min_pct .. max | -24.63 .. +50.29 | -20.82 .. +49.90 | -16.29 .. +50.20 | -15 .. +40 |
| after3_flip_ps, after3_range_ps | -0.32, -2.34 | -0.69, -0.90 | -1.86, -3.65 | within 5 |
| wall, CPU | 411 s, 696 s | 420 s, 689 s | 546 s, 888 s | |

Against the drawing before this attempt (commit 25d8847: slope -0.995..-0.635 / -0.249..-0.045 / -0.860..-0.411,
e at the flip -4.40 / +27.65 / +2.36 ps, clean from -0.095 / -0.010 / -0.100 T): the slope and the early end met
at tt and ss, the early end at ff, e at the flip met at tt and ss and lost at ff.

## Outcome

The band bench does not pass on the drawing: `make bands CORNER=ss` on d7 (GEN_K 10/3) fails at -40 C, "the
ring's frequency is still drifting (-1.216 %): not settled" (band 29, code 0; the bench's bound 0.5 % between its
two 4 ns windows), and at 125 C its code-0 deck's pacer measure finds no interval (bands_c0.sp's
"measure pacer_t2 trig(TARG): out of interval"; not traced); 259 s wall. With GEN_K 2.4 (the branch's commit 0b58d7a, the rest as d7) it fails
at both temperatures on the settling, -0.523 % (band 28, code 0) at -40 C and -1.127 % (band 8, code 0) at 125 C;
206 s wall. So range_low, range_high and band_overlap are not measured at ss on it, and a ring change must keep
them met: the variant is not taken, and this tree has the ring of commit 15291e2 (mux, stages, ring, the core's
clkbuf_4, layout/ring.py). The failure: docs/failures/bands-settling-buffered-mux.md. The band bench at ff and tt
was not run on it.

Best figures of the attempt (d7, drawn, extracted): at tt and ss every injection target met (slope -0.226..-0.090
and -0.084..-0.031, e at the flip -9.95 and +7.70 ps, clean from -0.246 T and -0.208 T to +0.50 T, the cycles
after within 0.7 ps near the flip); at ff the range and the cycles after met, e at the flip -22.68 ps and the
slope -0.534..+0.003 (-0.29 over the span) missed. The row injection_phase_reset stays missed after three recorded
attempts.

What the next attempt needs, from these figures:
- the generator and the starve lines settled within the band bench's 10 ns at ss with the stages' 32 starve units
  and the mux's 80 (against 96 in all before) and the larger DAC gain, or the speed found without them: the
  settling was not traced (candidates: VCN and VCP, their two-unit diodes driving half again as many starve
  gates; the V-to-I diodes at w = 0.84 or 0.6 against 2, a lower gm on the same gate load; the VCQ pair's 29-40
  units);
- a reference path that follows the corners as the starved feedback path does (the reference's buffer is
  unstarved: -10 / +8 / -23 ps at the flip at tt / ss / ff);
- the set path twice as wide and the skewed time-out chain can be taken alone, on the unbuffered mux (neither
  loads a ring node). One what-if of it (M2: an edited copy of this tree's drawn extraction, 15291e2's ring, with
  d4a's set path x 2 and d7's chain lengths and t1; tt, band 26 code 15 as the bench's presets of 25d8847, 1011.5
  MHz, eight points): 1 - de/dx -0.59, -0.48, -0.46, -0.37 between x = +3 and +45 ps (the drawing: -0.995..-0.635
  about its flip), the flip bracketed between -86 and +3 ps (no finer sweep), the late point +0.285 T injected
  (e - x +83.8 ps), -0.130 T a runt and a stretched cycle as on the drawing, the cycles after within 1.3 ps.
  Better, short of the target; the band and injection benches at every corner not run on it.

Not run: the loop bench, the ring bench (`make layout-check` only with ONLY=drc,lvs, which passed on every drawn
step), the band bench at tt and ff,
the codestep and jitter benches, mismatch; the time-out's delay with a lost reference (estimated from the chain's
stage delays, not measured); the ring's current with the wider stages.
