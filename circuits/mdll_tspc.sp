* mdll_tspc: positive-edge TSPC flip-flop, the one-bit phase quantizer of the MDLL.
*
* Ports: VDD VSS CLK D Q
*   CLK = REF (100 MHz, from a kit inverter), D = RING (the ring's feedback edge, 0.8-1.0 GHz),
*   Q = 1 when D was already high at CLK's rising edge (the ring is early). Q is a static,
*   full-swing level held for the whole reference period; it drives a kit buf_2 input.
*
* Topology (Yuan-Svensson TSPC, 9 transistors, plus a static output):
*   stage 1  p-latch, transparent while CLK=0:   x  = NOT D     (mp1 D, mp2 CLK, mn1 D)
*   stage 2  precharged n-stage, evaluates at CLK rise: y = NOT x = D sampled (mp3 CLK, mn2 x, mn3 CLK)
*   stage 3  n-C2MOS latch, drives while CLK=1:  qb = NOT y    (mp4 y, mn4 CLK, mn5 y)
*   static latch on qb: output inverter qb -> Q and a weak (l=1) feedback inverter Q -> qb, so Q
*   holds while CLK=0 (qb would otherwise float for 5 ns, 125 C leakage) and while the TSPC
*   nodes float; stage 3 overpowers the keeper (about 5:1 in drive).
*
* Sizes (um, l=0.15 unless noted):
*   mn1 0.42 / mp1 0.84: D's load is one near-minimum gate pair (about 2 fF) on the ring.
*   mp2 0.84: stage 1 series pull-up; mp1+mp2 recharge x within the 500 ps low phase of D.
*   mn2 1.5, mn3 1.5, mp3 0.84: stage 2 discharges y fast at CLK rise, so the TSPC's known stage-3
*     dip (qb pulled down while y is still precharged) stays small and short (Q does not move), and
*     the sampling instant sits on the CLK edge: with 1.0/1.0 the flip point was +8.6 ps (D could
*     rise 8.6 ps after CLK and still read as early); 1.5/1.5 puts it at -1.7..+3.1 ps over corners.
*   mn4 0.42, mn5 0.42 (stacked, slow on purpose against the dip), mp4 0.84.
*   keeper: mpk/mnk 0.42/1.0 (weak); output inverter mno 0.65 / mpo 1.3 into a buf_2 input.
.subckt mdll_tspc VDD VSS CLK D Q
* stage 1: x = NOT D while CLK is low
xmp1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 x CLK n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2: y precharged high while CLK is low, discharged at CLK rise if x is high (D was low)
xmp3 y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 y x n2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn3 n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 3: qb = NOT y while CLK is high
xmp4 qb y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4 qb CLK n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static output: Q = NOT qb, weak keeper Q -> qb
xmno Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpo Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnk qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpk qb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads (short local nets)
cw_n1 n1 VSS 0.5f
cw_x x VSS 1f
cw_y y VSS 1f
cw_n2 n2 VSS 0.5f
cw_qb qb VSS 1f
cw_n3 n3 VSS 0.5f
.ends mdll_tspc
