* ring_test: one ring stage (as mdll_stage) and one band unit (a cap_mim_m3_1 1.65 x 1.65 um and its
* switch, as in mdll_band), the first check of layout/ring.py's drawing rules (layout/ring.py --test).
.subckt ring_test VDD VSS IN OUT VCN VCP G N
xmn OUT IN vn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2
xmp OUT IN vp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2
xmnv vn VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16
xmpv vp VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=16
xc N m sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=1 m=1
xs m G VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
.ends ring_test
