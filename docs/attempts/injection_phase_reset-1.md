# injection_phase_reset, attempt 1: what-ifs on the drawn ring's extraction (no circuit change taken)

Aim (the injection's design targets, docs/injection.md, The phase map at the flip): on the drawn ring's extraction
at tt, N = 10, the phase map's slope 1 - de/dx within -0.3..+0.3 over +-30 ps about the quantizer's flip, |e| at
most 10 ps at the flip, references from -0.15 T to +0.4 T injected with no runt or stretched cycle, and the three
cycles after the injected one within 5 ps of the free ring's. On the drawing as it stands the slope there is
-0.995..-0.635 and the earliest clean reference -0.095 T (docs/injection.md).

## How it was measured

Every what-if is an edited copy of the injection bench's own cells.spice (the drawn ring's merged extraction with
the other cells' schematics) from `signoff sim signoff/mdll.toml injection --corner tt --at nsel=10` at commit
de206cc, run through the bench's own deck(), free_running_window(), classify() and phase_slopes() of commit
25d8847 (a scratch driver under build/, not committed; tt, 1.8 V, 27 C): a free run with injection off for t0 and
the free cycles, then 5-9 reference positions around the flip and on the early side, one transient each, two or
three decks at once. The device edits are on the extraction's own lines (a gate moved to a rail or to a new net, m
scaled); the added inverters are kit devices with junction areas from their widths and no wiring. So these are
estimates of a drawing not yet made: the added devices' wiring is missing, and the scaled devices keep their old
wiring. Where the ring's speed changed, the presets were found again by the bench's own search (loop.find_presets);
elsewhere the bench's band 26, code 15. x is the reference's mid-rail crossing at the core's REF net minus t0; the
reference's arrival moves by up to 40 ps with the mux's loading of that slow edge, so the x asked for and the x
read differ (every figure below is at the x read).

## What-ifs (tt, N = 10; figures of the injection bench's measurements)

| | edit of the extraction | preset, free run | x_flip (ps) | e at the flip (ps) | 1 - de/dx within 30 ps of the flip | earliest clean reference | worst cycle after, near the flip (ps) |
|---|---|---|---|---|---|---|---|
| drawing | none (the bench at 25d8847, below) | band 26 code 15, 1001.0 MHz | -9.7 | -4.4 | -0.995 .. -0.635 | -0.095 T | +0.6 |
| W1 | the mux's four starve devices' gates on the rails (both inputs unstarved), the band bank's n1 plates on n2 | band 25 code 14, 1007.4 MHz | about -31 (between -59.6 and -1.7) | about -59 | -1.04 (-60..-2 ps), -0.93 (-2..+14) | -0.087 T (at -0.119 T e - x = +176 ps) | +4.9 |
| W2 | the close path's gates twice as wide (m x 2: refb, ringb, sb, sm, smi, smx, smbx, smbr, hb, rb and their stacks) | band 26 code 15, 931.2 MHz | -12.2 | +16.6 | -0.93 .. -0.60 | -0.116 T | +15.3 (the free run not settled at 931 MHz) |
| W3 | the REF stacks unstarved, their data gates on REF through two inverters (n 1 / p 2, then n 4 / p 8) | band 26 code 15, 1002.7 MHz | -12.8 | +73.1 | -0.34 .. -0.30 | -0.143 T | -3.9 |
| W3b | W3, the REF buffer n 2 / p 4, n 8 / p 16 | band 26 code 15 | about -2 (between -11.1 and +6.6) | +60.2 | -0.35 .. -0.26 | | -3.7 |
| W4 | W3, and the FB stacks unstarved with their data gates on RING through the same two inverters | band 27 code 14, 1010.4 MHz | -10.1 | +32.9 | -0.29 .. -0.20 | -0.134 T | +0.4 |
| W5a | W4, the REF buffer n 3 / p 6, n 12 / p 24 | band 27 code 14, 1010.3 MHz | -13.7 | -3.8 | -0.31 .. -0.22 | -0.168 T (e - x = -69 ps) | +0.5 |
| W5b | W4, the FB buffer n 0.5 / p 1, n 2 / p 4 | band 29 code 11, 1009.2 MHz | -9.0 | **-4.1** | **-0.27 .. -0.16** | **-0.158 T** (-0.192 T not injected, no bad cycle); late side clean to +0.437 T | **+0.6** |
| W6 (ss 125 C) | the drawing with the select latch's set path twice as wide (m x 2: sb, sm, smi, smx, smbx, smbr and their stacks; not the gates on RING) | band 31 code 17, 1009.4 MHz | no 1 among the points (the drawing's flip at ss: +0.05 ps) | -2.7 at x = -12.7 ps (the drawing at ss: +16.4 at -10.4) | -0.15 (-44..-29 ps), -0.30 (-29..-13 ps) | -0.045 T (the drawing at ss: between -0.053 T and -0.010 T) | +0.8 |
| W7 | W4, the FB buffer n 2 / p 4, n 8 / p 16 (faster), the REF buffer's first inverter n 4 / p 1 (a low threshold: it switches early on REF's slow rise), then n 12 / p 24 | band 26 code 15, 1007.0 MHz | -13.2 | -15.7 | -0.34 .. -0.32 | -0.156 T (e - x = -83 ps) | +0.6 |
| W7b | W7, the REF buffer's first inverter n 2 / p 2 | band 26 code 15 | not bracketed (1 from -7.1 ps, 0 at -155 ps) | +26.7 at x = -7.1 ps | -0.43 (-7..+6 ps) | -0.156 T | +0.5 |
| W7c | W7, the REF buffer's first inverter n 3 / p 1.5 | band 26 code 15, 1007.0 MHz | -7.1 | +17.3 | -0.40 .. -0.14 | -0.033 T (no point between it and -0.207 T, not injected); late side clean to +0.445 T | +0.6 |
| W7 at ss 125 C, N = 9 (W7 cannot make 1.0 GHz at ss) | as W7; the ss header of the bench's ss run, 1.71 V | band 31 code 12, 912.5 MHz | -2.2 | -18.0 | -0.40 .. -0.29 | -0.014 T (at -0.166 T not injected: the window opens late, docs/failures/injection-ss-window-late.md) | -4.7 |
| W7 at ff -40 C | as W7; the ff header, 1.89 V | band 12 code 20, 1006.5 MHz | -9.5 | -15.1 | -0.38 .. -0.37 | -0.059 T (at -0.182 T a runt and a stretched cycle) | +0.8 |

The bench's tuning survey on the same netlists (code 16, tt; the bench's presets log):

| | band 31, code 16 | the preset band, code 0 .. 16 |
|---|---|---|
| drawing | 1305.4 MHz | band 26: 862.8 .. 1005.0 MHz (+16.5 %) |
| W1 | 1279.3 MHz | band 25: 902.6 .. 1015.7 MHz (+12.5 %) |
| W4 | 1173.0 MHz | band 27: 945.8 .. 1009.7 MHz (+6.8 %) |
| W5b | 1094.5 MHz | band 29: 958.9 .. 1016.7 MHz (+6.0 %) |
| W7 | 1210.7 MHz | band 26: 937.5 .. 1004.0 MHz (+7.1 %) |

## What they show

Traced on the same records (the delays between mid-rail crossings, at the points nearest the flip):

| | n1 at REF's crossing (V) | REF to n1's fall (ps) | n1's fall to RING's fall | close (smx fall) before RING's fall | RING's fall to n1's rise | de/dx of the first three |
|---|---|---|---|---|---|---|
| drawing, x = -11 .. +19 ps | 1.58-1.62 | 147.5-158.2 | 291.3-297.7 | 42-72 | 246-252 | 0.35, 0.21, 0.19 |
| W1, x = -60 .. +14 | 1.64-1.68 | 88-99 | 299-354 | 44 after .. 61 before | 171-174 | 0.14, 0.76, 0.05 |
| W3, x = -22 .. +23 | 1.70-1.73 | 245-251 | 256-260 | 105-135 | 262-265 | 0.14, 0.08, 0.07 |
| W4, x = -23 .. +31 | 1.68-1.72 | 243-250 | 220-222 | 73-104 | 312-313 | 0.13, 0.05, 0.01 |

- The memory is where the ring is slow, whichever node that is. W1 makes n1 fast (the mux unstarved, the bank
  off it): the reference-to-n1 delay stops following x (0.14), but n2, now carrying the whole bank, takes it over
  (0.76 from n1's fall to RING's): the phase map's slope stays at -0.9..-1.0. Moving the bank alone (an earlier what-if on
  the same extraction: de/dx at the flip moved by less than 0.15) or making the close alone faster (W2) does not move it either.
- The slope comes from when the injected edge reaches the ring, not from how fast the mux is. In W3 the
  reference's stacks are strong (unstarved) but driven through two inverters, so its n1 fall comes some 100 ps
  later than the ring's own (REF to n1 248 ps against 150): the ring's slow nodes (n2, RING) have by then settled,
  and the two delays after it follow x by 0.08 and 0.07. The slope is -0.3, but the injected cycle is 73 ps long at
  the flip: the reference's path is now slower than the feedback's.
- Matching the two paths (W4, W5): the feedback's data gates behind the same kind of buffer, so the free ring's n1
  fall comes as late after RING's rise as the injected one; each path's buffer is fast nodes only (they settle in
  a stage delay), and the reference's is driven by a node that has settled (REF). Sizing the two buffers against
  each other sets e at the flip (the reference's edge from the core's clkbuf_4 is slower than RING's, so its
  buffer must be the faster: W5a by a larger REF buffer, W5b by a smaller FB buffer). W5b meets every injection
  target at tt on this estimate: slope -0.27..-0.16, e -4.1 ps at the flip, -0.158 T to +0.437 T injected with no
  bad cycle, the cycles after within 0.6 ps of the free run's.

## Why it is not taken

The feedback's buffer adds two gate delays to every half-period, and the unstarved mux no longer tunes: on the
tt survey band 31 at code 16 falls from 1305 to 1095 MHz (-16 %), and the DAC's span in the preset band from
+16.5 % to +6.0 % over codes 0 .. 16. The range's two ends, each one open-loop transient of the core (the band
bench's start: RUN from the stopped phase, injection off, the frequency over 22-30 ns; a scratch deck on
mdllbench.open_loop_deck with the ss and ff headers of the bench runs below, the ss one's temperature set to -40 C
for the cold point; not the band bench):

| | band 31, code 31, ss 125 C | band 31, code 31, ss -40 C | band 0, code 0, ff -40 C |
|---|---|---|---|
| drawing | 1093.7 MHz | 1064.4 MHz | 704.5 MHz |
| W5b | **863.9 MHz** | **878.1 MHz** | 748.9 MHz |
| W7 | **965.5 MHz** | **976.8 MHz** | not run |
| limit (range_high, ring_high / range_low) | at least 1000 | at least 1000 | at most 800 |

So W5b loses range_high and ring_high by 12-14 %, and W7 (its buffers as fast as they go, the REF receiver's low
threshold making up for REF's slow edge: 7 % slower than the drawing at tt, e at the flip -15.7 ps, which W7b's
first inverter n 2 / p 2 turns into some +20 ps, so one between the two would give about 0) by 2-3 %; at ss 125 C, where the drawing already needs band 31 to make
1.0 GHz (the injection bench's preset there: band 31, code 17), it cannot reach 1.0 GHz at all. band_overlap (the
DAC's span in a band against the band step plus 5 %) was not measured on it; the band and ring benches were not
run on these netlists. Taking it needs the speed and the tuning given back to stages 2 and 3 (the lost two gate delays, and
the starving share the mux no longer has) with the band range re-measured at every corner, then the drawing
(layout/ring.py: the two buffers beside the mux, the four data gates on their nets, the mux's starve devices
off), `make extracted`, `make layout-check`, `make bench-bank`, the band bench at tt, ss and ff and the
injection bench at tt, ss and ff. Not done in this attempt.

So the matched buffers keep the slope near -0.3..-0.4 over the corners (W7: -0.32 tt, -0.29..-0.40 ss at N = 9,
-0.37 ff, where the drawing reads -0.64..-1.0 at tt and ff), and e at the flip follows the two buffers' balance
alike at every corner (-15 to -18 ps for W7's). Trimming it by the REF receiver's threshold is not a design: its first inverter from
n 4 / p 1 (W7) to n 3 / p 1.5 (W7c) moves e at the flip from -15.7 to +17.3 ps, as the receiver's threshold
moves on REF's slow edge (the core's refi from its clkbuf_4: 10-90 % rise 423 ps at tt, 535 ps at ss, 367 ps at
ff, against RING's 246, 301 and 200 ps; the injection bench's runs at 25d8847, one record each), which process
and mismatch move as well; the early side
stays short at ss, where the latch opens late whatever the data path.

What the next attempt can start from: the pair of matched, unstarved, buffered inputs (W5b / W7 sizes above), a
REF edge at the ring's input fast enough that its receiver's threshold does not set e (the core's REF driver and
its load, outside mdll_ring), and the speed it costs given back elsewhere in the ring:
the buffers and the unstarved mux need some 8-14 % more from stages 2 and 3 at ss, and the DAC's span in a band
needs the generator's gain raised by about 2.4x (the mux's share of the tuning moved to the stages), with the band
range and overlap re-measured; and, separately, a window that opens earlier at ss (the set path).

Not run on any what-if: the band bench, the ring bench, the loop bench, mismatch; ss and ff only as listed above.
