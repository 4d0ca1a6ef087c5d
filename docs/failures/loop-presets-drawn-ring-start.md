# The loop bench's presets on the drawn ring: a start-up period read as the band's frequency

What failed: in a trial of the loop bench at tt, N = 10 on the drawn ring (a scratch worktree of commit 9f94e3a:
the leaf files of mdll_ring without their estimated wire loads, mdll.toml's mdll_ring on its layout and its merged
extraction; not the signed-off configuration), the presets failed the step rule, presets_steps_per_cycle_min 45
against 50. Band 31 at code 16 read 762.99 MHz in the survey window (3-14 ns) and 1012.25 MHz settled (22-30 ns);
the schematic reads 1252.4 and 1246.5.

Cause, from a rerun of that point with VCTRL and the generator's nodes saved: VCTRL (0.800 V), VCN, VCP, VCP1 and
na hold their levels from the first nanosecond, and the ring's periods after its first are 960-1020 ps throughout.
The drawn ring's first rising edge comes at 7.88 ns and its first period is 2.3 ns (the schematic's: 3.16 ns and
0.78 ns; every survey point of the clean-clone run of 407da66 had its first rise at 2.9-4.6 ns), so that period lies
inside the survey window,
so the window's mean frequency is low; the end points' step bound is that survey frequency (times CODE31_SPAN at
code 31), so their steps were too coarse for the settled ring. Beside it, the deck's `.ic` on the mux's latch nodes
(xcore.xring.xmux.sm and the others) names the schematic's hierarchy, while the flat extracted netlist calls them
xmux_sm: ngspice warns "IC on non-existent node" and starts the latch from its operating point. That is not what
delays the start: the same point with the `.ic` named for the flat netlist (xcore.xring.xmux_sm and the others; no
warning) gives the same first edges, 7.88 and 10.18 ns. The drawn ring itself starts late; which of its nets sets
that delay was not traced on that drawing (its mux's select-latch nets carry 40-90 fF of wiring in it, against
0.5 fF estimated); on the drawing of 036cd14 it was (below).

Fix (benches/loop.py survey_from, read_point): a preset point's early window opens at the ring's second rising
edge after RUN's rise, or at SWEEP_FROM (3 ns) when that is later, and closes at SWEEP_STOP (14 ns) as before; the
settled end points print their early window the same way. The step rule and its check are unchanged
(presets_steps_per_cycle_min, at least 50, from the run's own time points in every window read); each point's log
line now names the window read and the ring's first two rising edges. On the trial's waveform (band 31, code 16:
first edges 7.88 and 10.18 ns, then 0.96-1.02 ns periods) the survey reads from 10.18 ns, some 1.0 GHz, where the
old 3-14 ns window read 763 MHz. tests/test_presets.py: a synthetic ring with that start reads its settled 1 GHz
from its second edge (and below 850 MHz over 3-14 ns), a ring whose two first edges come before 3 ns keeps 3 ns,
edges before RUN's rise are not counted, and a start too late for three edges before 14 ns falls back to
0-14 ns in the survey (which only ranks the bands) and fails at a settled point.

Run on the drawn ring after the fix: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --out
build/signoff/h3_loop_tt10` on the working tree of commit 036cd14 (mdll_ring on its layout and merged extraction,
build/extracted/mdll_ring.merged.spice of 21 December 20:30 UTC, the redrawn ring of 308a6d9 and later): the
presets passed, presets_steps_per_cycle_min 55, band 27, lock code 18.33, preset code 19 (docs/loop.md). The late
start of the trial does not recur on this drawing: the first rising edge comes at 3.65 ns in band 31 and at
3.70-4.03 ns in the other surveyed bands, the first period is already within 1 % of the settled one (band 31:
809 against 816 ps), and the old 3-14 ns window would have read the same bands within 0.1 % (54 against 55
points a cycle at its least).

Which net delays the start (traced on this drawing, not on the trial's: that one's extraction was not rebuilt). A
one-point scratch deck (the presets' deck of that run, band 31, code 16, 0-14 ns at 9.09 ps; the mux's nets
xcore.xring.xmux_NAME, n1, n2 and RING saved; build/signoff/h3_trace_start, not a bench), once on the run's copy of
the extraction and once with the four leaf files of the schematic in its place (circuits/mdll_ring.sp,
mdll_mux.sp, mdll_stage.sp, mdll_band.sp of the same tree, no wire loads):

| event (ns) | schematic | drawn (extracted) |
|---|---|---|
| RUN at the core's pin; the start flag sets SM (S2) | 1.11; SM 1.32 | 1.17; SM 1.65 |
| REF at the mux (refi) rises | 2.22 | 2.32 |
| REFB falls (inverter n 0.42 / p 0.84) | 2.30 | 2.59 |
| SB2 rises (NAND3 of RUN, REFB, STB): the start's set lets go | 2.40 | 2.92 |
| SM falls | 2.49 | 3.10 |
| RING falls (the reference's edge through stages 1-3) | 2.70 | 2.87 |
| RINGB, then T1B (the latch's hold input) rise | 2.76 | 3.07, 3.08 |
| the feedback's select SMBR rises; n1 rises | 2.56; 2.85 | 3.23; 3.40 |
| RING's first rising edge | 3.05 | 3.65 |

The start's set is let go through REFB and SB2: 0.18 ns on the schematic, 0.60 ns on the drawing (REFB carries
21.5 fF of wiring, SB2 25.5 fF, on gates sized for a few fF). Until SM falls, stage 1 follows the reference and
the ring waits. Of the 0.60 ns by which the drawn ring's first edge is later, REF reaches the mux 0.10 ns later
(the core's reference buffer), REFB and SB2 take 0.42 ns longer and SM's fall 0.09 ns longer; the stages after it
differ by -0.06 and +0.05 ns. The same delay decides a race: once RING has fallen, T1B rises and the latch's hold
(HB = NAND(EB, T1B, SM)) would keep SM set for the whole of REF's high phase. On the schematic SM falls 0.27 ns before T1B rises; on the drawing 0.02 ns after it (HB dips to
1.66 V and SM still falls). A drawing whose REFB and SB2 are a little slower (the trial's carried 40-90 fF on the
select-latch nets) loses the race: SM stays set while REF is high, n1 stays low, and the ring's first rising edge
follows REF's fall (7.25 ns at the mux), as the trial's 7.88 ns did. That only the latch's escape or time-out could
end it, and that neither did in the trial, agrees with the next finding; the trial's own nets were not traced.

The mux's two delay chains do not run on the drawn ring. With the ring running (8-14 ns, 1.22 GHz), OUTB (NOT
OUT, 48.2 fF of wiring on an inverter of n 0.65 / p 1.3) swings only 0.53-1.45 V, and the escape's chain (four
l = 0.5 inverters, O1 to OUTD) stands still: O1 -0.10..0.09 V, OUTD 1.74-1.83 V. The time-out's chain (eight l = 0.5
inverters from RING, T1 with 11.5 fF of wiring) is stopped the same way: T1 swings 0.02-1.12 V, T2 stays above
1.47 V, and TO holds 1.75-1.90 V. On the schematic (no wire loads; 1.47 GHz in band 31 at code 16) both chains
follow the ring (TO -0.29..1.96 V, OUTD 1.50-2.03 V). The same deck at the loop's preset, band 27, code 19
(1.007 GHz), gives the same on the drawing: OUTB 0.43-1.53 V, O1 -0.10..0.19 V, OUTD 1.74-1.83 V, T1 0.01-1.32 V,
TO 1.74-1.90 V. With TO stuck high the close R = RING AND (REF OR TO) is RING alone: it no longer waits for a
late reference after the ring's own rising edge t0; with OUTD stuck high the escape's condition is NOT RING AND
NOT OUT alone, without its 0.25 ns wait. On this drawing the latch's own slow set and clear make the window
instead: it opens some 0.2 ns after t0 and shuts some 0.5 ns after the close, so no reference from -0.35 T to
+0.2 T of t0 is injected (docs/failures/injection-drawn-latch-slow.md, docs/injection.md).

Fix for the drawing (not made here; the ring's circuits and layout are not this bench's): the start's release and
the two delay chains sized for the drawn wiring, or their wiring shortened: REFB and SB2 driven by larger gates (or
REFB's fan-out split) so that SM falls well before T1B rises, OUTB's inverter sized for its 48 fF (or the escape
chain fed from a local copy of OUT), and the time-out and escape delays made by fewer, stronger stages whose
wiring the drawing keeps short, each checked on the extraction: a one-point deck as above with TO and OUTD
following RING, and the injection bench's capture limits (docs/injection.md). The step rule's own check caught the
trial's late start, as it must.
