* mdll_ring: three-stage current-starved ring; stage 1 is the injection mux
* ports: VDD VSS REF SEL RUN VCTRL VBN VBP B0 B1 B2 B3 RING
* n1 = mdll_mux(REF, RING, SEL, RUN); n2 = stage(n1); RING = stage(n2); mdll_band loads n1, n2 and RING
* every stage is starved by a fixed part (VBN/VBP mirrors) plus a VCTRL part (VCN/VCP mirrors of the pair below)
* pair: nfet w=4.0 l=1, res_high_po 0.35x0.8 degeneration, tail 2 x VBN unit = 20 uA
.subckt mdll_ring VDD VSS REF SEL RUN VCTRL VBN VBP B0 B1 B2 B3 RING
* VCTRL to current: degenerated nmos pair steers a VBN tail (It) between the pmos diode (VCP) and VDD;
* Vref = VDD*4/9 from a res_high_po divider; Vt cancels in the pair, so the VCTRL part runs 0..It at every corner
xgn VCP VCTRL sa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn3 VDD vref sb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgra sa tl VSS sky130_fd_pr__res_high_po w=0.35 l=0.8
xgrb sb tl VSS sky130_fd_pr__res_high_po w=0.35 l=0.8
xgt tl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xgr1 VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=20
xgr2 vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=16
xgp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp2 VCN VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux VDD VSS REF RING SEL RUN VCN VCP VBN VBP n1 mdll_mux
xs2 VDD VSS n1 n2 VCN VCP VBN VBP mdll_stage
xs3 VDD VSS n2 RING VCN VCP VBN VBP mdll_stage
xband VDD VSS B0 B1 B2 B3 n1 n2 RING mdll_band
* estimated wire loads
cw_n1 n1 VSS 3f
cw_n2 n2 VSS 3f
cw_VCP VCP VSS 5f
cw_VCN VCN VSS 5f
cw_sa sa VSS 1f
cw_sb sb VSS 1f
cw_tl tl VSS 1f
cw_vref vref VSS 2f
.ends mdll_ring
