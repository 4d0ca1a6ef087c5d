* mdll_stage: current-starved inverter (stages 2 and 3 of the ring)
* ports: VDD VSS IN OUT VCN VCP
* inverter nmos w=5.0 pmos w=10.0 l=0.2: pmos twice nmos for equal edges; l=0.2 not 0.3,
*   because at l=0.3 the fastest band stays under 1.1 GHz at ss -40 C (docs/failures/ring-speed-length.md);
*   the current-setting devices (the starve mirrors) are l=1, and they set the flicker of a starved stage
* starve: m=12 x (nfet w=2 l=1 on VCN | pfet w=4 l=1 on VCP); mdll_ring's generator sets the unit's current
*   (fixed part + VCTRL part, scaled by the band code), about 12.5..20 uA a unit at tt mid code;
*   VBN/VBP no longer reach the stages (ports removed: mdll_stage is a leaf inside mdll_ring only)
.subckt mdll_stage VDD VSS IN OUT VCN VCP
xmn OUT IN vn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp OUT IN vp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* starving mirrors (l=1: they set the flicker)
xmnv vn VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
xmpv vp VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
* estimated wire loads
cw_vn vn VSS 2.0f
cw_vp vp VSS 2.0f
.ends mdll_stage
