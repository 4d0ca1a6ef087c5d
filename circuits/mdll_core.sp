* mdll_core: the analog top of the agilerelockmdll clock multiplier (no leaf: benches .include it).
*
* Topology: the blocks of the block table wired together.
*   xrefbuf     REF -> refi (a kit clkbuf_4): one sharp reference edge for the mux's reference input (about
*               35 fF of gate) and the quantizer's clock, so both see the same edge (a bench's inverter straight
*               into the mux gave 300 ps edges, docs/failures/injection-small-swing.md)
*   mdll_bias   EN -> VBN, VBP (unit current for the ring and the DAC's string)
*   mdll_dac    D4..D0, EN, VBP -> VCTRL (string DAC with its RC filter)
*   mdll_ring   refi, SEL, RUN, EN, VCTRL, VBN, VBP, B4..B0 -> RING (the mux's own select latch times the
*               window's opening and closing on RING and REF; EN gates the ring's current generator)
*   mdll_count  RING, RSTB, N1 N0, INJ -> SEL (its state window gated by INJ), DIV (RING/N for the logic)
*   mdll_tspc   CLK = refi, D = RING -> EARLY (the one-bit phase quantizer)
*   mdll_buf    RING -> CKOUT (into the serializer's clock input)
*   xhit        a second mdll_tspc, CLK = refi, D = sel -> HIT: the window-hit sample, 1 when the reference's
*               rising edge fell inside the counter's SEL window. The logic counts the samples that miss while
*               injection is on and restarts the ring through the reference when the window has lost it
*               (rtl/mdll_winwatch.sv; rtl/mdll_ctrl.sv, RE_INJOFF and RE_STOP). Why a flop here and not in the
*               logic: SEL is a one-ring-cycle pulse inside the core, and beside the quantizer the sample sees the
*               same refi edge. With the window on the reference SEL opens 0.56 to 0.73 ns before refi's rising
*               edge and closes 0.25 to 0.44 ns after it (the 28 windows after the restart of
*               `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --at lost=1`, benches/realign.py,
*               drawn ring extracted, commit 546c226), so the sample sits far from both of SEL's edges; the HIT pin
*               agreed with SEL at refi's edge at all 36 edges of that run. Loads: D one near-minimum gate pair
*               (mn1 0.42 + mp1 0.84 um, about 2 fF) on sel; CLK 3.6 um of gate (mp2, mp3, mn3, mn4; about
*               5 fF) on refi, beside the mux's 35 fF.
* INJ enables injection inside the counter (it once gated SEL with a kit and2_4 here, whose 180 ps moved both
* window edges late: docs/failures/count-inj-gate-delay.md).
* The core's own nets that benches probe: xcore.ring, xcore.vctrl, xcore.sel (the counter's window), xcore.refi.
* ngspice names a port by the net outside, so CKOUT, DIV, EARLY and HIT are probed at the bench's level.
*
* Ports: VDD VSS REF CKOUT EN RUN INJ RSTB N0 N1 D0 D1 D2 D3 D4 B0 B1 B2 B3 B4 EARLY DIV HIT
*   (HIT added after DIV: the window-hit sample for the logic's window watch)
* Needs the kit's standard-cell netlist (sky130_fd_sc_hd.spice) and the six leaf blocks.
.subckt mdll_core VDD VSS REF CKOUT EN RUN INJ RSTB N0 N1 D0 D1 D2 D3 D4 B0 B1 B2 B3 B4 EARLY DIV HIT
* the reference's input buffer (kit clkbuf_4): one sharp edge for the mux's reference input (about 35 fF of gate)
* and the quantizer's clock, so both see the same edge; a bench's inverter straight into the mux gave 300 ps edges
xrefbuf REF VSS VSS VDD VDD refi sky130_fd_sc_hd__clkbuf_4
xbias VDD VSS EN vbn vbp mdll_bias
xdac VDD VSS EN D0 D1 D2 D3 D4 vbp vctrl mdll_dac
xring VDD VSS refi sel RUN EN vctrl vbn vbp B0 B1 B2 B3 B4 ring mdll_ring
xcount VDD VSS ring RSTB N0 N1 INJ sel DIV mdll_count
xtspc VDD VSS refi ring EARLY mdll_tspc
xbuf VDD VSS ring CKOUT mdll_buf
* the window-hit sample: SEL at the buffered reference's rising edge
xhit VDD VSS refi sel HIT mdll_tspc
* estimated wire loads of the nets that run between blocks
cw_ring ring VSS 6f
cw_vctrl vctrl VSS 4f
cw_vbn vbn VSS 3f
cw_vbp vbp VSS 3f
cw_sel sel VSS 2f
cw_refi refi VSS 4f
.ends mdll_core
