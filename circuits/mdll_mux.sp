* mdll_mux: stage 1 of the ring: a current-starved inverting 2:1 mux with its own select latch and run latch
* ports: VDD VSS REF FB SEL RUN VCN VCP OUT
*   REF  the reference (the core's buffered refi); FB = RING, the ring's feedback edge; OUT = n1 (the ring's node 1)
*   SEL  the counter's window: its state 10000 gated by INJ, one ring cycle from just after the ring's rising edge
*        t0 - T to just after t0 (t0: the ring's own rising edge that the reference replaces)
*   RUN  1 runs the ring, 0 stops it at a fixed phase (n1 high, n2 low, RING high)
*   VCN, VCP  the starving gate lines from mdll_ring's generator (identical starving to mdll_stage: 16 units
*        nfet w=2 l=0.5 / pfet w=4 l=0.5 on each stack)
*
* Data path: OUT = NOT( (SM AND REF) OR (NOT SM AND RUNE AND FB) ), inverting, so the ring has three inversions.
*   Each input has its own stacks, the select device next to OUT and its own starve mirrors, so a deselected
*   input's nodes hang off OUT behind an off device (with one shared stack the ring's period moved 60 ps with
*   REF's level, docs/failures/ring-mux-reference-level.md). No stack holds a run device: the feedback's
*   pull-down select is also its run gate (SMBR = NOT SM AND RUNE), and the reference's select only opens while
*   running. Select and data nmos lvt w=7.5, pmos w=15 (three high with the starve mirror): 1.5x the stage's
*   widths for the extra series switch.
*
* Select latch (why: a window with fixed edges cannot serve both sides of t0. A reference edge after t0 needs the
* window open until it comes; one before t0 needs the window shut before the injected RING falling edge comes
* back, half a period after the reference. A window closed a fixed delay after t0 stalled the ring for early
* references and lost late ones: docs/failures/loop-early-reference-stall.md, loop-period-two.md.) The latch SM
* is set and cleared only where the mux's two inputs agree, so opening and closing make no edge of their own:
*   set    S = SEL AND NOT REF AND NOT FB AND RUNE: the window opens on RING's fall while REF is still low (both
*          inputs say OUT high). A reference already high at the opening (far too early, or stuck high) does not
*          open it: the ring free-runs that cycle, no runt, no stall.
*   clear  R = FB AND (REF OR TO): once REF and RING are both high (both say OUT low): for a late reference at its
*          edge (its own path has already begun to pull OUT down), for an early one when the ring's pending RING
*          rise arrives. Taken from the two inputs, not from OUT, so that the feedback's pull-up is back before
*          the injected RING fall (closed from OUT's fall, six gates, it held the next OUT rise 51 ps late:
*          docs/failures/injection-late-close.md). TO is the time-out: FB delayed by eight slow inverters (each
*          about 0.15 ns at tt: Sizes); if RING has been high that long with no reference edge, the window shuts
*          and the feedback takes over (a reference lost or stuck low costs the ring at most that delay a window,
*          and the ring never stops).
*   escape R2 = NOT FB AND NOT OUT AND OUTD (OUTD: NOT OUT delayed by four slow stages): a reference edge too
*          soon after the ring's own OUT rise makes a pulse that stage 2 swallows; RING then never rises and the latch would
*          hold OUT low for the reference's high phase. OUT low with RING low that long never happens in a running
*          ring, so the window shuts and the feedback restarts the ring (docs/failures/injection-window-opening.md).
*   start  S2 = RUN AND NOT REF AND NOT ST (ST: the ring has made its first edge since RUN rose): a ring restarted
*          while REF is low (the logic raises RUN on REF's falling edge) makes its first edge on REF's rise, so a
*          start or a wake begins in phase with the reference.
*   hold   SM = S OR S2 OR (SM AND NOT R AND NOT R2) (NAND latch).
*   Measured on the drawn ring's extraction with the sizes below (`make injection CORNER=tt`, ss and ff, at commit
*   25d8847, N = 10, about 1.0 GHz; docs/injection.md, The phase map at the flip): references cleanly injected from
*   -0.095 T to +0.51 T at tt, -0.010 T to +0.49 T at ss 125 C (from -0.37 T to -0.05 T the window opens after the
*   reference's edge), -0.100 T to +0.46 T at ff -40 C; earlier ones make a short pulse that the escape turns into
*   one stretched cycle. At the quantizer's flip the injected cycle's error e is -4.4 / +27.7 / +2.4 ps (tt / ss /
*   ff), and the phase map's slope 1 - de/dx within 30 ps of the flip -0.995..-0.635 / -0.249..-0.045 / -0.860..-0.411:
*   the injection is not a phase reset (that would be 0), as the ring's nodes are still in their transitions when
*   the reference comes. The three cycles after the injected one stay within 1.9 ps of the free run's.
*   Design targets (docs/injection.md): the slope within -0.3..+0.3, |e| at most 10 ps at the flip, -0.15 T to +0.4 T
*   injected, the cycles after within 5 ps; only the last is met at every corner. A matched pair of buffered,
*   unstarved inputs meets the first three at tt on edited copies of the extraction, at the cost of the ring's
*   speed (docs/attempts/injection_phase_reset-1.md).
*   SMBX = NOT SM through one inverter, SMX = SM through two: the skew does not matter, because the select only
*   changes while both data inputs ask for the same OUT level.
*
* Run latch (why: RUN comes from the logic at any phase of the ring; cutting the pull-down while OUT falls would
* leave a runt): RUNE = RUN OR (RUNE AND NOT OUT). RUN falling takes effect only once OUT is high, so the ring
* stops with OUT high after a whole phase; RUN rising acts at once (RING is high in the stopped state, so OUT
* falls, or waits for REF through S2). The hold-up device xmpr pulls OUT high only while RUNE = 0 (it is high then
* anyway). RUNE's complement reaches the feedback's select two inverters late, so that at a start through the
* reference SM rises first.
*
* Sizes (um, l=0.15 for the logic), set for the drawn wiring: layout/ring.py draws the latch beside the mux's
* stacks, each net on a track in both rows joined by a metal-3 jumper, so a latch net carries 5-52 fF of wiring on
* the extraction (docs/layout.md, The select latch on the drawing). At near-minimum sizes (n 0.42-1.26, p 0.84-2.5;
* chains n 0.42 / p 0.84 at l=0.5, sized for about 0.5 fF of wiring) each latch step took 0.15-0.4 ns on the
* drawing, the window opened about 0.2 ns after t0 and the delay chains stood still
* (docs/failures/injection-drawn-latch-slow.md). Each gate below drives its drawn load at a fan-out of about
* three to five, and the window opens some 0.16 ns before t0 on the extraction at tt:
*   on RING and OUT (their inputs add some 14 um of gate width to RING and 4 um to OUT; the ring runs some 8 %
*   slower than with the near-minimum latch, at tt): ringb n 3.36 / p 6.72 (36 fF of wiring), outb n 2 / p 4
*   (52 fF), the close xr n 5 / p 6 (rb, 33 fF; a RING pulse of 125 ps must pull it down);
*   set and hold: sb (NAND4) n 6.5 / p 2.5 (20 fF), sm (NAND3) n 10 / p 10 (34 fF and the four drivers), hb n 3.36
*   / p 6.72 (18 fF); start: refb n 1.68 / p 3.36 (14 fF), sb2 n 2.5 / p 2.5 (12 fF); escape: eb n 1.68 / p 1.68;
*   select drivers: smi n 4 / p 8, smx n 6 / p 10, smbx n 3 / p 6, smbr (NOR2) n 3 / p 8 (the select gates, about
*   35 fF a side with junctions, and 18-26 fF of wiring);
*   the time-out (eight) and escape (four) delay chains: inverters n 0.84 / p 1.68 at l=0.35, slow on purpose:
*   about 0.15 ns a stage into the next stage and 5 fF, as the l=0.5 n 0.42 / p 0.84 stage into its like alone
*   (0.16 ns; a lone chain at tt), which its 5-14 fF of drawn wiring had slowed until it filtered the ring's
*   half-periods out (TO and OUTD stood near 1.8 V);
*   the run latch and start flag (they do not time the window) stay near minimum.
* Wire loads: none in this file; every run of the IP simulates the drawn layout's extraction (layout/ring.py), whose wiring replaces the estimates that stood here.
* --- local gates of the latches (sizes as parameters; junction areas from the widths)
.subckt mdll_mux_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_inv
* NOR2: Y = NOT(A OR B)
.subckt mdll_mux_nor2 VDD VSS A B Y wn=0.84 wp=3.36
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa pm A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_nor2
* NAND2: Y = NOT(A AND B); B next to the output
.subckt mdll_mux_nand2 VDD VSS A B Y wn=0.84 wp=0.84
xmnb Y B n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna n1 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_nand2
* NAND3: Y = NOT(A AND B AND C); C next to the output (the timing input)
.subckt mdll_mux_nand3 VDD VSS A B C Y wn=1.26 wp=0.84
xmnc Y C n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna n2 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_nand3
* AOI21: Y = NOT(A1 AND A2 OR B)
.subckt mdll_mux_aoi21 VDD VSS A1 A2 B Y wn=0.84 wp=1.68
xmna1 Y A1 na VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna2 na A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
xmpa1 pm A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpa2 pm A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_aoi21
* NAND4: Y = NOT(A AND B AND C AND D); D next to the output (the timing input)
.subckt mdll_mux_nand4 VDD VSS A B C D Y wn=1.68 wp=0.84
xmnd Y D n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc n1 C n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n2 B n3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna n3 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpd Y D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_nand4
* OAI21: Y = NOT((A1 OR A2) AND B)
.subckt mdll_mux_oai21 VDD VSS A1 A2 B Y wn=0.84 wp=1.68
xmna1 Y B nm VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna2 nm A1 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna3 nm A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15 ad={wp*0.145} as={wp*0.145} pd={wp+0.58} ps={wp+0.58}
xmpa1 pa A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpa2 Y A2 pa VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_mux_oai21

.subckt mdll_mux VDD VSS REF FB SEL RUN VCN VCP OUT
* ---- select latch: SM = S OR (SM AND NOT R); S = SEL AND NOT REF AND NOT FB AND RUNE; R = FB AND (REF OR TO)
xirb VDD VSS REF refb mdll_mux_inv wn=1.68 wp=3.36
xifb VDD VSS FB ringb mdll_mux_inv wn=3.36 wp=6.72
xiob VDD VSS OUT outb mdll_mux_inv wn=2 wp=4
xs VDD VSS rune SEL refb ringb sb mdll_mux_nand4 wn=6.5 wp=2.5
* time-out TO: FB delayed by eight slow inverters (l=0.35, about 0.15 ns each at tt): a window still open that long
* after RING rose gets no reference edge (late beyond reach, or the reference lost): it shuts
xt1 VDD VSS FB t1 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt2 VDD VSS t1 t2 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt3 VDD VSS t2 t3 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt4 VDD VSS t3 t4 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt5 VDD VSS t4 t5 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt6 VDD VSS t5 t6 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt7 VDD VSS t6 t7 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xt8 VDD VSS t7 to mdll_mux_inv wn=0.84 wp=1.68 l=0.35
* T1B = NOT(FB AND (REF OR TO)): the normal close (FB next to the output: an early reference's close follows
* RING's rise)
xr VDD VSS REF to FB rb mdll_mux_oai21 wn=5 wp=6
* T2B = NOT(NOT FB AND NOT OUT AND OUTD): the escape. A reference edge too soon after the ring's own OUT rise
* makes an OUT pulse that stage 2 swallows; RING then never rises, and the latch would hold OUT low (the
* reference is high for 5 ns). OUTD is NOT OUT delayed by four slow inverters (about 0.15 ns each): OUT low with RING
* low for that long never happens in a running ring (it lasts one stage delay), so the window shuts and the
* feedback restarts the ring.
xo1 VDD VSS outb o1 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xo2 VDD VSS o1 o2 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xo3 VDD VSS o2 o3 mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xo4 VDD VSS o3 outd mdll_mux_inv wn=0.84 wp=1.68 l=0.35
xe VDD VSS outd outb ringb eb mdll_mux_nand3 wn=1.68 wp=1.68
* start through the reference: ST = RUN AND (ST OR NOT OUT) marks that the ring has made its first edge since
* RUN rose; until then, with REF low, SB2 = NAND(RUN, REFB, NOT ST) sets the latch, so a ring restarted
* while REF is low (the logic raises RUN on REF's falling edge) makes its first edge on REF's rising edge
xst VDD VSS st outb RUN stb mdll_mux_oai21 wn=0.84 wp=1.68
xsti VDD VSS stb st mdll_mux_inv wn=0.42 wp=0.84
xs2 VDD VSS RUN refb stb sb2 mdll_mux_nand3 wn=2.5 wp=2.5
* the latch: SM = NAND(SB, SB2, HB), HB = NAND(SM, T1B, T2B) = NOT(SM AND NOT R)
xh VDD VSS eb rb sm hb mdll_mux_nand3 wn=3.36 wp=6.72
xq VDD VSS sb2 sb hb sm mdll_mux_nand3 wn=10 wp=10
* select drivers: SMBR = NOT SM AND RUNE (the feedback's pull-down select, one stage from SM: it is also the run
* gate, so no stack holds a run device), SMBX = NOT SM (the reference's pull-up select), SMX = SM (two stages)
* (RUNE's complement reaches the NOR two inverters late, so that at a start through the reference SM
* rises before the feedback's select could open)
xrd1 VDD VSS runeb rd1 mdll_mux_inv wn=0.42 wp=0.84
xrd2 VDD VSS rd1 runebd mdll_mux_inv wn=0.84 wp=1.68
xdsr VDD VSS sm runebd smbr mdll_mux_nor2 wn=3 wp=8
xdsb VDD VSS sm smbx mdll_mux_inv wn=3 wp=6
xdi VDD VSS sm smi mdll_mux_inv wn=4 wp=8
xds VDD VSS smi smx mdll_mux_inv wn=6 wp=10
* ---- run latch: RUNE = RUN OR (RUNE AND NOT OUT)
xrl VDD VSS outb rune RUN runeb mdll_mux_aoi21 wn=0.84 wp=1.68
xre VDD VSS runeb rune mdll_mux_inv wn=1.5 wp=3
* ---- data path: each input has its own stack, the select device next to OUT, so a deselected input's nodes
* (and the reference's edges on them) stay off OUT: with a shared stack the ring's period moved 60 ps with REF's
* level (docs/failures/ring-mux-reference-level.md). Each stack has its own starve mirrors; no stack holds a run
* device (the feedback's select is the run gate, the reference's select only opens while running).
* REF pull-down: OUT - select - data - starve
xmnsa OUT smx xa VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmna xa REF vna VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnva vna VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* FB pull-down
xmnsb OUT smbr xb VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnb xb FB vnb VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnvb vnb VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* REF pull-up: OUT - select - data - starve
xmpsa OUT smbx ya VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpa ya REF vpa VDD sky130_fd_pr__pfet_01v8 w=15 l=0.2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpva vpa VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
* FB pull-up
xmpsb OUT smx yb VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpb yb FB vpb VDD sky130_fd_pr__pfet_01v8 w=15 l=0.2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpvb vpb VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
* RUNE=0 holds OUT high (static, not starved)
xmpr OUT rune VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdll_mux
