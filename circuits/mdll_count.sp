* mdll_count: TSPC select counter of the MDLL, clocked by RING, dividing by N = 8, 9, 10.
*
* Ports: VDD VSS CLK RSTB N0 N1 SEL DIV
*   CLK  = RING (0.8-1.0 GHz; 1.3 GHz at ss with margin)
*   RSTB = 0 resets the counter to state 00000 (asynchronous; static level from a kit buffer)
*   N1 N0 = 00, 01, 10 select N = 8, 9, 10 (static levels)
*   SEL  = the injection window, one pulse every N ring cycles: rises one RING falling edge before
*          the bracketed rising edge t0 (plus the path delay) and falls after t0 (docs/interfaces.md)
*   DIV  = RING/N (4 or 5 cycles high) for the logic; drives a kit buf_2 input
*
* Topology
*   clock: CLK -> ickb -> ckb (RING inverted) -> ickp -> ckp (RING in phase, 2 inverter delays).
*     The ring sees one small inverter (about 5 fF), not the flops' clock gates.
*   state: a 5-bit self-correcting Johnson counter of positive-edge TSPC flops f1..f5 on ckp,
*     logical bits q1..q5 (each flop has a static output inverter: Q = q, and its stage-3 node qb):
*       q1' = NOT(q4 AND en4 OR q5 AND en5)      (AOI22)  en4 = NOT N1, en5 = N0 OR N1
*             N=8: NOT q4 (4-bit Johnson); N=10: NOT q5; N=9: NOR(q4, q5) (one state skipped)
*       q2' = q1, q4' = q3, q5' = q4
*       q3' = q2 AND (q1 OR q3)                   (OAI21 + inverter) self-correction: any of the 32
*             states reaches the legal cycle within 10 clocks in every mode (enumerated by tests/test_counter_logic.py),
*             so a stopped ring (RUN=0: the dynamic nodes leak) or a change of N needs no reset
*             (SEL may sit on a wrong edge for up to 10 ring cycles meanwhile: keep INJ low).
*             RUN=0 stops RING high: ckb = 0 holds SEL low whatever the state.
*     From reset (00000) the first rising edge gives 10000 in every mode.
*   window: SEL = q1 AND NOT q2 AND ckb (NAND3 of q1, f2's stage-3 node q2b and ckb, then an
*     inverter). q1 AND NOT q2 is the state 10000, one ring cycle long, from just after the RING
*     rising edge t0 - T until just after t0 (it changes only while ckb is low, after ckp's edge);
*     ckb = NOT RING gates it to the RING low phase before t0:
*       SEL rises after the RING falling edge before t0 (ickb + NAND3 + inverter),
*       SEL falls after t0 (the same three stages), so both margins track each other.
*     By t0 + T/2, when ckb rises again, q2b has fallen (f2 took q1 = 1 at t0): one pulse only.
*     Glitches: a TSPC stage-3 node dips at the clock edge while it holds 1 (y still precharged);
*     q2b dips only at rising edges, when ckb is low and holds SEL low anyway, and q1 is taken after
*     f1's output inverter, which does not pass its dip. SEL stays at 0 V between pulses.
*     (A first version sampled q1 with a flop on ckb and gated it with q2b: five stages per edge,
*     240/330 ps at tt, too slow for the window at ss; see docs/failures/count-sel-path.md.)
*   DIV = NOT q3 through a sized inverter (clean full-swing edges, period N ring cycles).
*   reset: RSTB=0 puts the counter in state 11000: q1 and q2 are set (flops mdll_count_dffs: the stage-3 node
*     pulled low, its pull-up opened), q3..q5 reset (stage-3 node pulled high, its pull-down opened). From 11000
*     the state 10000 comes after exactly N-1 rising edges at N = 8, 9 and 10 (11000, 11100, 11110, ..., 00001,
*     [00000,] 10000), so after a restart the first window ends on the ring's N-th rising edge: the ring's
*     first edge follows a reference edge (mdll_mux: the ring waits for the reference when RUN rises), so that
*     window's t0 lies one reference period later, next to the next reference edge. (With the old reset state
*     00000 the first window ended on the ring's second edge, far from any reference edge: after a wake no
*     reference edge fell inside a window until the phase slipped in, some 2 us in the time-step model.)
*
* Sizes (um, l=0.15): see the helper subcircuits. Clock: ickb n 1.2 / p 2.4 (about 5 fF on RING;
*   drives ickp, the NAND3 and wire, about 15 fF, so SEL's edges come 50 ps after RING's at tt);
*   ickp n 1.5 / p 3.0 (drives the clock gates of five flops, about 35 fF; only the counter's own
*   timing hangs on it). Flops sized for 1.3 GHz at ss with margin (the counter divides correctly
*   to 2.0 GHz at ss, 125 C) and for a small stage-3 dip (stage-2 pull-down stronger than the stacked
*   stage-3 pull-down). NAND3 n 1.26 (three in series) / p 0.84, ckb next to the output. SEL
*   inverter n 1.0 / p 2.0 into the kit and2 that gates it (INJ) and its wire; DIV inverter
*   n 0.65 / p 1.3 into a buf_2. Supply current: 115-170 uA at 0.8-1.0 GHz, about 200 uA at 1.3 GHz.

* --- inverter (sizes as parameters; junction areas from the widths)
.subckt mdll_count_inv VDD VSS A Y wn=0.42 wp=0.84
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdll_count_inv

* --- NAND2: Y = NOT(A AND B)
.subckt mdll_count_nand2 VDD VSS A B Y wn=0.84 wp=0.84
xmna Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* estimated wire load
cw_n1 n1 VSS 0.5f
.ends mdll_count_nand2

* --- NAND3: Y = NOT(A AND B AND C); C is the input next to the output (the late, timing input)
.subckt mdll_count_nand3 VDD VSS A B C Y wn=1.26 wp=0.84
xmnc Y C n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna n2 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* estimated wire loads
cw_n1 n1 VSS 0.5f
cw_n2 n2 VSS 0.5f
.ends mdll_count_nand3

* --- AOI22: Y = NOT(A1 AND A2 OR B1 AND B2)
.subckt mdll_count_aoi22 VDD VSS A1 A2 B1 B2 Y wn=0.84 wp=1.68
xmna1 Y A1 na VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna2 na A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb1 Y B1 nb VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb2 nb B2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa1 pm A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpa2 pm A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb1 Y B1 pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb2 Y B2 pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* estimated wire loads
cw_na na VSS 0.5f
cw_nb nb VSS 0.5f
cw_pm pm VSS 0.5f
.ends mdll_count_aoi22

* --- OAI21: Y = NOT(C AND (A OR B))
.subckt mdll_count_oai21 VDD VSS A B C Y wn=0.84 wp=1.68
xmna Y A nm VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y B nm VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc nm C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa pa A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B pa VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15 ad={wp*0.145} as={wp*0.145} pd={wp+0.58} ps={wp+0.58}
* estimated wire loads
cw_nm nm VSS 0.5f
cw_pa pa VSS 0.5f
.ends mdll_count_oai21

* --- positive-edge TSPC D flip-flop with asynchronous reset (RSTB=0: Q=0, QB=1)
*   stage 1 p-latch (transparent while CK=0): x = NOT D          mp1 1.0 (D), mp2 1.0 (CK), mn1 0.5 (D)
*   stage 2 precharged at CK=0, evaluates at CK rise: y = D      mp3 0.84, mn2 1.2 (x), mn3 1.2 (CK)
*   stage 3 n-C2MOS, drives while CK=1: QB = NOT y               mp4 1.0 (y), mn4 0.84 (CK), mn5 0.84 (y)
*     reset: mpr 0.42 pulls QB high and mnr 0.84 opens the pull-down while RSTB=0
*     The stage-2 pull-down (two 1.2 in series) outruns the stage-3 pull-down (three 0.84): the
*     dip of QB while y is still precharged stays small; the output inverter does not pass it.
*   output inverter: Q = NOT QB, n 0.65 / p 1.0 (switching point a little below mid-rail)
.subckt mdll_count_dff VDD VSS CK D RSTB RST Q QB
xmp1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 x CK n1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 y x n2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn3 n2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmp4 QB y VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 QB CK n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5 n3 y n4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnr n4 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpr QB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* in reset stage 2's node y is also pulled low (mny, gate RST = NOT RSTB), so that a release while CK is high
* (the ring stops with RING high) finds y low and stage 3 keeps Q = 0; left floating, y kept whatever it held
* and the flop could take D at the release, a count ahead (docs/failures/count-release-capture.md)
xmny y RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmno Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpo Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (short local nets)
cw_n1 n1 VSS 0.5f
cw_x x VSS 1f
cw_y y VSS 1f
cw_n2 n2 VSS 0.5f
cw_QB QB VSS 1f
cw_n3 n3 VSS 0.5f
cw_n4 n4 VSS 0.5f
.ends mdll_count_dff

* --- the same flop with an asynchronous set (RSTB=0: Q=1, QB=0), for the two bits that the reset sets
*   set: mns 0.84 (gate RST = NOT RSTB) pulls QB low and mps 1.0 (gate RST) in series with mp4 opens the pull-up
.subckt mdll_count_dffs VDD VSS CK D RSTB RST Q QB
xmp1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 x CK n1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 y x n2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn3 n2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmps p4 RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 QB y p4 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 QB CK n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns QB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* in set, y is pulled high (mpy, gate RSTB), so a release while CK is high keeps Q = 1
xmpy y RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmno Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpo Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (short local nets)
cw_n1 n1 VSS 0.5f
cw_x x VSS 1f
cw_y y VSS 1f
cw_n2 n2 VSS 0.5f
cw_QB QB VSS 1f
cw_n3 n3 VSS 0.5f
cw_p4 p4 VSS 0.5f
.ends mdll_count_dffs

.subckt mdll_count VDD VSS CLK RSTB N0 N1 INJ SEL DIV
* clock buffer: ckb = NOT RING, ckp = RING delayed
xickb VDD VSS CLK ckb mdll_count_inv wn=1.2 wp=2.4
xickp VDD VSS ckb ckp mdll_count_inv wn=1.5 wp=3.0
* mode decode (static): en4 = NOT N1, en5 = N0 OR N1
xin0 VDD VSS N0 n0b mdll_count_inv wn=0.42 wp=0.84
xin1 VDD VSS N1 en4 mdll_count_inv wn=0.42 wp=0.84
xen5 VDD VSS n0b en4 en5 mdll_count_nand2 wn=0.42 wp=0.42
* Johnson counter with the N select and the self-correction
xg1 VDD VSS q4 en4 q5 en5 d1 mdll_count_aoi22 wn=0.84 wp=1.68
* reset state 11000 (q1 and q2 set): from it the state 10000 comes after N-1 rising edges in every mode, so
* the first window after a restart ends on the ring's N-th rising edge (see the header)
xirst VDD VSS RSTB rst mdll_count_inv wn=0.84 wp=1.68
xf1 VDD VSS ckp d1 RSTB rst q1 q1b mdll_count_dffs
xf2 VDD VSS ckp q1 RSTB rst q2 q2b mdll_count_dffs
xg3 VDD VSS q1 q3 q2 d3b mdll_count_oai21 wn=0.65 wp=1.3
xg3i VDD VSS d3b d3 mdll_count_inv wn=0.42 wp=0.84
xf3 VDD VSS ckp d3 RSTB rst q3 q3b mdll_count_dff
xf4 VDD VSS ckp q3 RSTB rst q4 q4b mdll_count_dff
xf5 VDD VSS ckp q4 RSTB rst q5 q5b mdll_count_dff
* window: SEL = q1 AND NOT q2 AND INJ (state 10000, one ring cycle t0 - T .. t0, gated by injection enable);
* the mux's select latch times the opening on RING's falling edge itself
xgs VDD VSS INJ q2b q1 selb mdll_count_nand3 wn=1.26 wp=0.84
xis VDD VSS selb SEL mdll_count_inv wn=1.0 wp=2.0
* divided clock for the logic
xid VDD VSS q3 DIV mdll_count_inv wn=0.65 wp=1.3
* estimated wire loads: clock nets span the six flops, the rest are short local nets
cw_ckb ckb VSS 3f
cw_ckp ckp VSS 5f
cw_n0b n0b VSS 1f
cw_en4 en4 VSS 1.5f
cw_en5 en5 VSS 1f
cw_d1 d1 VSS 1f
cw_q1 q1 VSS 2f
cw_q1b q1b VSS 0.5f
cw_q2 q2 VSS 1.5f
cw_q2b q2b VSS 1.5f
cw_d3b d3b VSS 1f
cw_d3 d3 VSS 1f
cw_q3 q3 VSS 2f
cw_q3b q3b VSS 0.5f
cw_q4 q4 VSS 2f
cw_q4b q4b VSS 0.5f
cw_q5 q5 VSS 1.5f
cw_q5b q5b VSS 0.5f
cw_selb selb VSS 1f
cw_rst rst VSS 1.5f
.ends mdll_count
