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
