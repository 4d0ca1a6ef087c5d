# The injection bench on the drawn ring: the select latch opens after the reference edge

What failed: `signoff sim signoff/mdll.toml injection --corner tt --at nsel=10 --out build/signoff/h3_inj_tt` on
the working tree of commit 036cd14 (mdll_ring on its layout and merged extraction, build/extracted/
mdll_ring.merged.spice of 21 December 20:57 UTC; band 27, DAC code 18, 1000.7 MHz) stopped at its own check, "the
reference edge at x = 0 is not injected cleanly", and printed no figure. Of its 25 points only those from
x = +0.245 T to +0.502 T were injected (the mux's select latch high when the reference rose); from -0.348 T to
+0.205 T the reference was not injected, yet the ring's cycle from t0 came out 84 to 188 ps long (docs/injection.md
has the table). The closed loop on the drawn ring shows the same: its injected-cycle error stays at +100 to
+190 ps over the whole lock span and it does not lock (docs/loop.md).

Cause, from the run's point at x = -3.1 ps rerun alone with the mux's nets saved (the run's own sweep deck, one
reference delay, refdel = 6.460802 ns; a scratch deck in build/signoff/h3_trace_inj, not a bench). Times in ns;
t0, the ring's rising edge that the window brackets, is 21.778 and the reference (refi) rises at 21.775:

| event | time | step |
|---|---|---|
| RING falls (the window may open: S = SEL AND NOT REF AND NOT RING AND RUNE) | 21.225 | |
| SEL rises | 21.154 | |
| RINGB rises (inverter n 0.65 / p 1.3, 31.4 fF of wiring) | 21.425 | 0.20 |
| SB falls (NAND4, 13.5 fF) | 21.573 | 0.15 |
| SM rises (NAND3 n 2.5 / p 2, 19.8 fF) | 21.811 | 0.24 |
| REF rises at the mux; RING rises (t0) | 21.775; 21.778 | |
| SMBR falls (the feedback deselected), SMX rises (the reference selected, 24.1 fF) | 21.926, 21.985 | 0.11, 0.17 |
| n1 (OUT) falls, through the reference's path | 22.006 | |
| T1B falls (the close R = RING AND (REF OR TO), RING high and REF high) | 21.906 | |
| SM falls | 22.293 | 0.39 |
| SMBR rises (the feedback back) | 22.417 | 0.12 |
| n1 rises; RING's next rising edge | 22.625; 22.942 | |

The window opens 0.76 ns after RING's fall, some 0.2 ns after t0 at 1 GHz (on the schematic a few gate delays
after RING's fall): a reference that comes before t0 + 0.2 T or so finds SMX still low, and is not injected. The
late opening still changes the cycle: SMBR falls during the ring's own OUT edge, and the reference's path takes
over 0.06 ns later, so OUT falls at 22.006 against about 21.90 for the free ring; then SM, set late, takes 0.39 ns
to fall after the close condition (T1B), so stage 1 is held on the reference (high, OUT low) until SMBR rises at
22.417, and OUT rises at 22.625 against about 22.47. The cycle is 164 ps long. The time-out's chain
does not run on this drawing (TO held at 1.73-1.87 V: docs/failures/loop-presets-drawn-ring-start.md), so the
close is RING's rise alone; that does not delay the close here, where REF is high at t0 anyway. At x = +0.32 T
(the point refdel = 6.752271 ns, rerun the same way) SMX is high (21.985) before the reference rises (22.103), and
that point is injected.

Each step of the latch's set and clear takes 0.15-0.4 ns on the drawing, against its design of gates at minimum
loading (the mux's header: "latch gates near minimum"); the drawing's wiring on RINGB (31.4 fF), SB (13.5 fF), SM
(19.8 fF), SMX (24.1 fF), OUTB (48.2 fF) and RUNE (40.7 fF) sets it.

Fix (not made here; the ring's circuits and layout are not this bench's): the select latch's set path (RINGB, SB,
SM, SMX) and its clear path (T1B, SM, SMBR) fast on the drawing, by larger drivers for the wired nets or a
drawing that keeps the latch's gates beside the mux's stacks, and the time-out and escape chains that follow the
ring (the loop presets' failure note); checked by this bench on the extraction (x = 0 injected, inj_x_min_pct
near the schematic's -12.6 %). The bench's check caught it, as it must.

Fix made (working tree after commit d0d6bd7; circuits/mdll_mux.sp, Sizes in its header; layout/ring.py,
LATCH_SIZES and latch_gates): the latch's gates that drive drawn wiring sized for it, each at a fan-out of some
three to five (ringb n 3.36 / p 6.72, outb n 2 / p 4, the close xr n 5 / p 6, sb n 6.5 / p 2.5, sm n 10 / p 10,
hb n 3.36 / p 6.72, refb n 1.68 / p 3.36, sb2 n 2.5 / p 2.5, the select drivers smi n 4 / p 8 and smx n 6 / p 10,
smbx n 3 / p 6, smbr n 3 / p 8), both delay chains of n 0.84 / p 1.68 at l = 0.35 (about 0.15 ns a stage with
their drawn wiring, as the schematic's l = 0.5 stages without it), and the latch's gates redrawn in a new order
(the start's NAND and the reference's inverter beside the latch's NAND: refb 21.5 to 14.4 fF, sb2 25.5 to
11.5 fF, REF 55.2 to 39.2 fF; docs/layout.md, The select latch on the drawing). LVS matched, DRC clean.

Checked on the extraction: a scratch copy of this bench's deck (build/signoff/h8_quick/quick.py: its free run,
then six reference phases, band 27, DAC code 18, tt; not a bench) on HEAD's extraction: SM rose 571-583 ps after
RING's fall and SMX 238-267 ps after t0 (1157.3 MHz), nothing injected below x = +0.3 T, OUTB 0.54-1.45 V, TO
1.71-1.87 V, OUTD 1.77-1.84 V; with the sized latch (the final sizes, before the sm NAND's NMOS was folded into
two fingers): SM 294 ps after RING's fall, SMX 160-162 ps before t0 (1061.7 MHz), every point from -0.12 T to 0
injected, OUTB -0.02..1.82 V, TO -0.13..1.50 V, OUTD -0.13..1.93 V. The bench itself on the final drawing
(`--out build/signoff/h8_inj_tt`, band 26, DAC code 15, 1001.0 MHz): x = 0 injected, inj_x_min_pct -9.46,
inj_x_max_pct +50.98, dd_dx_max 1.73, x_flip_ps -9.73, e_flip_ps -4.40 (the schematic's -12.6, +50.0, 1.64,
-9.3, -6.8; docs/injection.md). What is still worse than the schematic: the early side (-0.095 T against
-0.126 T) and the late side's cycle (60-69 ps longer than x, against 39-49; not traced). On the scratch deck's
point at x = +12 ps the close takes 0.39 ns from the reference's edge to the feedback's select (rb 90 ps, hb 88,
sm 109, smbr 102), against 0.43 ns from that edge to the injected RING fall.

The start's release on the same drawing (the loop presets' start trace of docs/failures/loop-presets-drawn-ring-start.md
rerun on the final extraction: that deck, band 31, DAC code 16, tt, 0-14 ns; build/signoff/h8_quick/start, not a
bench): REF at the mux rises at 2.31 ns, REFB falls at 2.43, SB2 rises at 2.58, SM falls at 2.67, T1B rises at 2.95
(SM falls 0.28 ns before it: the schematic's 0.27, the old drawing's -0.02), and the ring's first rising edge comes
at 3.17 ns (the schematic's 3.05, the old drawing's 3.65). With the ring running (8-14 ns) TO swings
-0.07..1.73 V and OUTD -0.01..1.97 V (the old drawing's 1.75-1.90 and 1.74-1.83 V).
