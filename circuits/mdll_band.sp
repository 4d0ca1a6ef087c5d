* mdll_band: binary switched MIM bank on the ring's nodes
* ports: VDD VSS B0 B1 B2 B3 NA NB NC
* Bi=1 switches capacitor 2^i OUT (switch off); Bi=0 puts it in (switch on)
* unit: cap_mim_m3_1 1.0x1.0 um, weights 1,2,4,8 on node(s) NA, NB, NC, bottom plate to an nfet switch
* switch w=0.42 um per unit at l=0.15 (Ron x C a few ps); the bit's own inverter drives the switch gates
* unit 1.0x1.0 um (about 2-3 fF, the smallest MIM) and no fixed part: the old 1.6 um unit with 2 fixed
*   units a node spanned 290..1369 MHz in 7-13% steps; with mdll_ring's band current legs ((25+k)/25) the
*   bank now steps 6-10% a band (tt 27 C: about 320 MHz at band 0 to 1.2 GHz at band 15)
.subckt mdll_band VDD VSS B0 B1 B2 B3 NA NB NC
* bit 0: weight 1
xbn0 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0 bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_bb0 bb0 VSS 2f
xc0a NA m0a sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=1 m=1
xs0a m0a bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_m0a m0a VSS 0.5f
xc0b NB m0b sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=1 m=1
xs0b m0b bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_m0b m0b VSS 0.5f
xc0c NC m0c sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=1 m=1
xs0c m0c bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_m0c m0c VSS 0.5f
* bit 1: weight 2
xbn1 bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_bb1 bb1 VSS 2f
xc1a NA m1a sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=2 m=2
xs1a m1a bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_m1a m1a VSS 0.5f
xc1b NB m1b sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=2 m=2
xs1b m1b bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_m1b m1b VSS 0.5f
xc1c NC m1c sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=2 m=2
xs1c m1c bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_m1c m1c VSS 0.5f
* bit 2: weight 4
xbn2 bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_bb2 bb2 VSS 2f
xc2a NA m2a sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=4 m=4
xs2a m2a bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_m2a m2a VSS 0.5f
xc2b NB m2b sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=4 m=4
xs2b m2b bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_m2b m2b VSS 0.5f
xc2c NC m2c sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=4 m=4
xs2c m2c bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_m2c m2c VSS 0.5f
* bit 3: weight 8
xbn3 bb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 bb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_bb3 bb3 VSS 2f
xc3a NA m3a sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=8 m=8
xs3a m3a bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cw_m3a m3a VSS 0.5f
xc3b NB m3b sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=8 m=8
xs3b m3b bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cw_m3b m3b VSS 0.5f
xc3c NC m3c sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 mf=8 m=8
xs3c m3c bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cw_m3c m3c VSS 0.5f
.ends mdll_band
