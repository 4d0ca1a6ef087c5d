* mdll_stage: current-starved inverter (stages 2 and 3 of the ring)
* ports: VDD VSS IN OUT VCN VCP VBN VBP
* inverter nmos w=5.0 pmos w=10.0 l=0.2: pmos twice nmos for equal edges; l=0.2 not 0.3,
*   because at l=0.3 the fastest band stays under 1.1 GHz at ss -40 C (docs/failures/ring-speed-length.md);
*   the current-setting devices (the starve mirrors) are l=1, and they set the flicker of a starved stage
* fixed starve: m=20 x (nfet w=2 l=1 on VBN | pfet w=4 l=1 on VBP) = 200 uA each side, the bias contract's unit mirrored
* VCTRL starve: m=24 x the same units on VCN/VCP, 0..480 uA each side as VCTRL runs 0.55..1.05 V (steered in mdll_ring)
.subckt mdll_stage VDD VSS IN OUT VCN VCP VBN VBP
xmn OUT IN vn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp OUT IN vp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* starving: fixed part mirrors VBN/VBP at l=1 (bias contract), VCTRL part trims it
xmnf vn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20
xmnv vn VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xmpf vp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20
xmpv vp VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
* estimated wire loads
cw_vn vn VSS 2.0f
cw_vp vp VSS 2.0f
.ends mdll_stage
