* mdll_mux: current-starved inverting 2:1 mux with a run gate (stage 1 of the ring)
* ports: VDD VSS REF FB SEL RUN VCN VCP OUT
* OUT = NOT( RUN AND ((SEL AND REF) OR (SELB AND FB)) ): inverting, so the ring has three inversions
* SEL=1 passes REF's edge, SEL=0 the ring's feedback FB (=RING); RUN=0 opens the pull-down and pulls OUT high
* (ring stops with n1 high, n2 low, RING high); RUN rising releases it and the first edge is n1 falling.
* data nmos (lvt, in a 4-high stack) and pmos 1.5x the stage's widths so the mux delay matches a stage;
* select/run devices at l=0.15 (static while the ring runs); starving identical to mdll_stage
.subckt mdll_mux VDD VSS REF FB SEL RUN VCN VCP OUT
* SELB inverter: w=3/6 so SELB follows SEL within about 0.1 ns into the select gates (about 40 fF);
* a minimum inverter here lagged SEL by about 1 ns and the window passed neither input (docs/failures/ring-selb-lag.md)
xmsn selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsp selb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-down: input device next to OUT, then select, then run, then the starve node
xmna OUT REF xa VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnsa xa SEL xs VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnb OUT FB xb VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnsb xb selb xs VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnr xs RUN vn VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* pull-up
xmpa OUT REF ya VDD sky130_fd_pr__pfet_01v8 w=15 l=0.2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpsa ya selb vp VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpb OUT FB yb VDD sky130_fd_pr__pfet_01v8 w=15 l=0.2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmpsb yb SEL vp VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* RUN=0 holds OUT high (static, not starved)
xmpr OUT RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* starving: identical to mdll_stage (m=16 units, nfet w=2 l=0.5 / pfet w=4 l=0.5, on VCN/VCP from mdll_ring's
* generator); the data devices above are 1.5x the stage's widths at the stage's l=0.2 (the stack), so the mux's
* delay matches a stage's
xmnv vn VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xmpv vp VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
* estimated wire loads
cw_vn vn VSS 3.0f
cw_vp vp VSS 3.0f
cw_xa xa VSS 2.0f
cw_xb xb VSS 2.0f
cw_xs xs VSS 2.0f
cw_ya ya VSS 2.0f
cw_yb yb VSS 2.0f
cw_selb selb VSS 1.0f
.ends mdll_mux
