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
* INJ enables injection inside the counter (it once gated SEL with a kit and2_4 here, whose 180 ps moved both
* window edges late: docs/failures/count-inj-gate-delay.md).
* The core's own nets that benches probe: xcore.ring, xcore.vctrl, xcore.sel (the counter's window), xcore.refi.
* ngspice names a port by the net outside, so CKOUT, DIV and EARLY are probed at the bench's level.
*
* Ports: VDD VSS REF CKOUT EN RUN INJ RSTB N0 N1 D0 D1 D2 D3 D4 B0 B1 B2 B3 B4 EARLY DIV
* Needs the kit's standard-cell netlist (sky130_fd_sc_hd.spice) and the six leaf blocks.
.subckt mdll_core VDD VSS REF CKOUT EN RUN INJ RSTB N0 N1 D0 D1 D2 D3 D4 B0 B1 B2 B3 B4 EARLY DIV
* the reference's input buffer (kit clkbuf_4): one sharp edge for the mux's reference input (about 35 fF of gate)
* and the quantizer's clock, so both see the same edge; a bench's inverter straight into the mux gave 300 ps edges
xrefbuf REF VSS VSS VDD VDD refi sky130_fd_sc_hd__clkbuf_4
xbias VDD VSS EN vbn vbp mdll_bias
xdac VDD VSS EN D0 D1 D2 D3 D4 vbp vctrl mdll_dac
xring VDD VSS refi sel RUN EN vctrl vbn vbp B0 B1 B2 B3 B4 ring mdll_ring
xcount VDD VSS ring RSTB N0 N1 INJ sel DIV mdll_count
xtspc VDD VSS refi ring EARLY mdll_tspc
xbuf VDD VSS ring CKOUT mdll_buf
* estimated wire loads of the nets that run between blocks
cw_ring ring VSS 6f
cw_vctrl vctrl VSS 4f
cw_vbn vbn VSS 3f
cw_vbp vbp VSS 3f
cw_sel sel VSS 2f
cw_refi refi VSS 4f
.ends mdll_core
