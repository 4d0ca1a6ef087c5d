* mdll_ring: three-stage current-starved ring; stage 1 is the injection mux; five-bit switched-MIM band bank
* ports: VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
*   REF: the reference (mux input A). SEL=1: the mux passes REF, SEL=0: the ring's feedback RING.
*   RUN=0: the mux holds n1 high (n2 low, RING high: a fixed stopped phase); RUN rising while REF is low makes
*     the ring's first edge on REF's rise (mdll_mux).
*   EN=0 (standby, with the bias off): the drive replica is off (no generator current) and the VCTRL input gate
*     opens (the held VCTRL is not loaded). EN, not RUN, gates the generator: it keeps running while the ring is
*     stopped with the bias on, so the ring restarts at its settled frequency (with RUN gating it the first
*     period after a restart was 61% long, docs/failures/ring-restart-generator.md). EN is a port added for this
*     (README block table).
*   VCTRL: the DAC's filtered level; higher VCTRL -> more starve current -> higher frequency.
*   VBP: the bias's pfet line (mdll_bias: one unit, pfet w=4 l=1, sources I_rep/7, a seventh of a drive replica's
*     current); it feeds the replica of the DAC's string (vref) and the two one-unit sources of the V-to-I's
*     diodes. VBN: the bias unit I_u's nfet line; one nfet w=0.84 l=1 on it (0.42 I_u) adds to the fixed part
*     (below).
*   B4..B0: band code (B0 the LSB), 0 the slowest band (all MIM in), 31 the fastest (all out).
*   RING: the feedback node (mux FB input) and the ring's output (counter clock, quantizer D, output buffer).
* Topology: n1 = mdll_mux(REF, RING, SEL, RUN); n2 = mdll_stage(n1); RING = mdll_stage(n2); mdll_band on n1, n2.
*   Every stage (the mux too) is starved by 16 units a side (nfet w=2 l=0.5 on VCN, pfet w=4 l=0.5 on VCP),
*   lightly: wide starve devices that need little headroom, so each node swings rail to rail in every band.
*   The range is the band bank's; the DAC trims a band by some 7-15 % of its frequency (the drawn ring, extracted:
*   docs/bands.md, the six band runs of the plant's span).
* Starve current: I_VCN = (46/28) x I_gen into the VCN diode (2 starve units), so a starve unit carries
*   I_gen x 46/56, and a stage's limit is 16 units, I_gen x 13.1 (46, not 40: with the mux's select latch and
*   separate stacks the fastest band read 975 MHz at ss -40 C at 40, docs/failures/ring-mux-latch-speed.md).
*   I_gen = I_rep + K(band) x (VCTRL - vref) / R_L     (the VCP1 diode, 28 pfet units w=4 l=1)
* Fixed part I_rep: a drive replica, nfet w=0.5 l=1 with its gate on EN (= VDD while enabled) and its drain
*   on VCP1: a device in strong inversion at full gate drive, so its current follows the process, the supply and
*   the temperature the way the stages' own drive does. That keeps the stages equally starved at every
*   corner, which keeps the DAC's share of the frequency (its span in a band) closer over the process corners.
*   Beside it xmu, nfet w=0.84 l=1 on VBN: 0.42 I_u, 5-6 % of I_rep at -40 C and 12-13 % at 125 C (I_u rises
*   with the temperature, I_rep falls): the hot corners' fixed part, where ss 125 C's top band is slowest, and a
*   smaller DAC share there, where the ring's frequency moves most with its current (docs/attempts/lsb_q_n10-1.md).
*   A bias-unit (VBN) fixed part was tried first: I_u is lowest at ss -40 C and highest at ff 125 C (6.7 and
*   15.2 uA against 9.9 at tt), the opposite of what the ring needs, and the band-0 spread over the corners
*   was 2.7x with DAC spans from 3% (ff 125 C) to 12% (ss -40 C) (docs/failures/ring-bias-unit-corners.md).
* DAC part: resistive V-to-I (an nmos pair has no headroom at the DAC's low end, docs/failures/ring-pair-
*   headroom.md). VCTRL (through the EN gate xtn/xtp) and vref each drive R_L = 3 x res_high_po w=0.35 l=58
*   (about 190 kOhm at tt) into an nmos diode (na, nb: 4 fingers w=1 l=0.5), each also fed by one VBP unit
*   (pfet w=4 l=1, about 7 uA at tt) so that its current stays positive at every code and corner. The diode
*   currents are copied: side a sinks from VCP1, side b through the pmos diode VCQ sources into VCP1, so the
*   diode VGS and the sources cancel and the DAC part is K (VCTRL - vref) / (4 R_L), linear in the code, with K
*   in copies of one diode finger (w=1 l=0.5). Its gain is I_dac R_unit / R_L times K: the DAC's string, vref
*   and the sources are VBP units, and VBP is a fixed share of the drive replica's current, so the DAC's share
*   of I_gen is I_rep-free: it holds within 18.5-19.6 % at band 0 over tt/ss/ff and -40/125 C (the schematic's
*   generator, an operating-point deck that is not in the project; docs/attempts/lsb_q_n10-1.md). With VBP from
*   the bias unit I_u (which rises with temperature while I_rep falls) the share grew 2.2x from -40 to 125 C.
* K(band) = 28 + 0.75 x band + 10 x B3 x B4 on side a: K0 = 28 copies (xma); band legs w=0.75 l=0.5 m = 1, 2, 4,
*   8, 16 (0.75 copies a band), each through an nfet drain switch w=1 l=0.15 with its gate on Bi; and 5 x w=2
*   (10 copies) through two series switches on B3 and B4 (bands 24-31 only). Side b alike except its band legs,
*   w=0.5 (0.5 copies a band): side b then cancels side a's source current only up to 28 + 0.5 x band + 10 B3 B4
*   copies, and the rest, 0.25 x band copies of a diode finger's standing current, is a fixed part that grows
*   with the band, some 17 % of I_rep at band 31; with xmu's share I_gen at band 31, code 16, is 1.22-1.30 I_rep
*   (the schematic's generator, every corner): it lifts the top band for range_high at ss
*   (docs/attempts/lsb_q_n10-1.md).
*   Why: a binary bank of equal units steps by one unit against what is left, about 2% at band 0 and 5-7% at
*   band 31, and the fast bands are the least starved; the DAC's gain grows 2.2x from band 0 to band 31 so that
*   its span stays above the step plus 5% there too.
*   Why l=0.5 and one-unit sources: the na node's pole (its 1/gm against the gates of the diode, the copies and
*   the legs) was some 21 ns with w=2 l=1 copies at a quarter unit; l=0.5 cuts the gate area of a copy to a
*   quarter and the full unit raises the diode's gm: the pole is 1.7-6.6 ns over the corners, 2.7-3.6 ns at
*   tt 27 C (extracted, the AC response of V(na) to VCTRL, docs/attempts/lsb_q_n10-1.md), against the loop's
*   delay target of five reference cycles (50 ns).
* Replica reference (vref): one VBP unit pfet (w=4 l=1) into 51 res_high_po units w=0.35 l=1.15 (about
*   2.1 kOhm each, the same head/body share as the DAC's units, so it follows their corner and temperature law);
*   vref is 39 units up, the DAC's code-16 level.
* DC load on VCTRL: (VCTRL - V(na)) / R_L, with V(na) 0.61-0.73 V over the corners: about -1.7 .. +1.0 uA (code 0
*   at ss -40 C to code 31 at ff -40 C); through the DAC's output (tap, switches and the 14 kOhm filter resistor,
*   18-36 kOhm) it raises VCTRL over the DAC's tap by up to 26 mV at code 0 (ss -40 C, the schematic's
*   operating point), a monotonic gain loss of a few %.
* Sizes and reasons:
*   VCN diode 2 units, VCP diode 2 units (w=4 l=0.5), copy xgc 2 units: unit-matched to the starve devices.
*   VCP1 diode 28 units w=4 l=1 and 46 band-leg units into VCN: a current gain of 46/28 from I_gen to I_VCN,
*     so the generator runs at a third of the ring's unit current (its area and power).
*   VCQ diode/copy 12 units w=4 l=1 each: they carry side b's copies, about 1.3 I_rep at band 31 (60-110 uA), and
*     VCQ must stay high enough (0.43 V at ss -40 C) for side b's copies to stay saturated.
*   The EN gate (xtn w=1 / xtp w=2, l=0.15) and its inverter (0.42/0.84).
* Junction areas ad/as = w x 0.29 um, pd/ps = 2w + 0.58 um.
* Wire loads: none in this file; every run of the IP simulates the drawn layout's extraction (layout/ring.py), whose wiring replaces the estimates that stood here.
.subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
* replica of the DAC's string (current-fed by one VBP unit): vref, the DAC's code-16 level
xrp rtop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 rtop rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr8 rt7 rt8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr9 rt8 rt9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr10 rt9 rt10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr11 rt10 rt11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr12 rt11 vref VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr13 vref rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr14 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr15 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr16 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr17 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr18 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr19 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr20 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr21 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr22 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr23 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr24 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr25 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr26 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr27 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr28 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr29 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr30 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr31 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr32 rb19 rb20 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr33 rb20 rb21 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr34 rb21 rb22 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr35 rb22 rb23 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr36 rb23 rb24 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr37 rb24 rb25 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr38 rb25 rb26 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr39 rb26 rb27 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr40 rb27 rb28 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr41 rb28 rb29 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr42 rb29 rb30 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr43 rb30 rb31 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr44 rb31 rb32 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr45 rb32 rb33 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr46 rb33 rb34 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr47 rb34 rb35 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr48 rb35 rb36 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr49 rb36 rb37 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr50 rb37 rb38 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xr51 rb38 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
* EN-gated VCTRL input (standby does not load the held VCTRL). EN, not RUN: the generator runs while the ring is
* stopped with the bias on, so that it is settled when RUN rises (docs/failures/ring-restart-generator.md)
xiun enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiup enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn VCTRL EN vcs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp VCTRL enb vcs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resistive V-to-I: VCTRL and vref each through 3 x res_high_po w=0.35 l=58 into an nmos diode (4 fingers w=1 l=0.5)
xra1 vcs la1 VSS sky130_fd_pr__res_high_po w=0.35 l=58
xra2 la1 la2 VSS sky130_fd_pr__res_high_po w=0.35 l=58
xra3 la2 na VSS sky130_fd_pr__res_high_po w=0.35 l=58
xiba na VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xda na na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xrb1 vref lb1 VSS sky130_fd_pr__res_high_po w=0.35 l=58
xrb2 lb1 lb2 VSS sky130_fd_pr__res_high_po w=0.35 l=58
xrb3 lb2 nb VSS sky130_fd_pr__res_high_po w=0.35 l=58
xibb nb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* copies (K0 = 28, then the band legs of K(band)): side a sinks from VCP1; side b, through the pmos diode VCQ, sources into VCP1
xma VCP1 na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28
xmb VCQ nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28
xka0 ka0 na VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=1
xsa0 VCP1 B0 ka0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb0 kb0 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xsb0 VCQ B0 kb0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka1 ka1 na VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=2
xsa1 VCP1 B1 ka1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb1 kb1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xsb1 VCQ B1 kb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka2 ka2 na VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=4
xsa2 VCP1 B2 ka2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb2 kb2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xsb2 VCQ B2 kb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka3 ka3 na VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=8
xsa3 VCP1 B3 ka3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb3 kb3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xsb3 VCQ B3 kb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka4 ka4 na VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=16
xsa4 VCP1 B4 ka4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb4 kb4 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xsb4 VCQ B4 kb4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkat kat na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
xsat3 kau B3 kat VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsat4 VCP1 B4 kau VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbt kbt nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
xsbt3 kbu B3 kbt VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbt4 VCQ B4 kbu VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgq1 VCQ VCQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
xgq2 VCP1 VCQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
* fixed part: the drive replica (nfet w=0.5 l=1, gate on EN: full drive while enabled, off in standby)
xmf VCP1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* and a bias-unit share (nfet w=0.84 l=1 on VBN, 0.42 I_u): a fixed part that rises with the temperature
xmu VCP1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp VCP1 VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28
* VCP1 mirrored into VCN: 46 units (a gain of 46/28; the band code acts on the DAC's copies above, not here)
xlb VCN VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=46
* VCN diode (m=2 starve units) and its copy into the VCP diode
xgn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xgc VCP VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xgd VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* the ring
xmux VDD VSS REF RING SEL RUN VCN VCP n1 mdll_mux
xs2 VDD VSS n1 n2 VCN VCP mdll_stage
xs3 VDD VSS n2 RING VCN VCP mdll_stage
xband VDD VSS B0 B1 B2 B3 B4 n1 n2 mdll_band
.ends mdll_ring
