* mdll_ring: three-stage current-starved ring; stage 1 is the injection mux
* ports: VDD VSS REF SEL RUN VCTRL VBN VBP B0 B1 B2 B3 RING
* n1 = mdll_mux(REF, RING, SEL, RUN); n2 = stage(n1); RING = stage(n2); mdll_band loads n1, n2 and RING
* Every stage is starved by mirrors of VCN/VCP only (m=12 units a side); one current generator here sets them:
*   I_unit = I_gen * (25 + band)/(30 * 2)   (VCP1 diode m=30, band legs 25 + B0..B3 x 1/2/4/8, VCN diode m=2)
*   I_gen  = VCP1/R_fix + 24 * (VCTRL - vref)/R_L
* Fixed part: xrf, res_high_po w=0.35 l=25 (about 26 kOhm) from the diode VCP1 to VSS, about 30 uA at tt. It is
*   not a VBN mirror (VBN is now unused here, the port stays): the bias unit varies 6.8..15.4 uA over the
*   corners, (VDD - VSG)/R varies less and in the direction that helps (more at ss cold, less at ff hot).
* DAC part (resistive V-to-I; an nmos pair had no headroom at the DAC's low end, docs/failures/ring-pair-headroom.md):
*   VCTRL (through the RUN-gated gate xtn/xtp, so standby does not load the held VCTRL) and vref each drive
*   R_L = 3 x res_high_po w=0.35 l=110 (about 330 kOhm) into the nmos diodes na/nb (w=2 l=1), each also fed by
*   a quarter-unit VBP source (pfet w=1 l=1, about 2.5 uA) so its current stays positive at every code. The diode
*   currents are copied x24 (xma sinks from VCP1; xmb through the pmos diode VCQ, m=4, sources into VCP1), so
*   the diode VGS cancels: I_gen moves by about +-18 uA over the codes, linear in the code, and its gain follows
*   I_dac*R_dac/R_L, a multiple of the bias unit. VCTRL carries a DC load of about -0.3..+1.5 uA (a few mV).
* Replica reference (vref): one VBP unit pfet (w=4 l=1) into 51 res_high_po units w=0.35 l=1.15 (about 2.1 kOhm
*   each, the same head/body share as the DAC's units, so it follows their temperature law); vref is 39 units
*   up, the DAC's code-16 level (0.79-0.81 V at tt, measured), so the DAC part is zero at mid code.
* Band legs: pmos w=4 l=1 mirrors of VCP1 into VCN, the switched ones through nfet drain switches (w=1 l=0.15,
*   gate Bi: Bi=1 adds the leg, as it removes the bit's MIM), so the band code scales the current by (25+k)/25
*   as the bank lowers the capacitance.
.subckt mdll_ring VDD VSS REF SEL RUN VCTRL VBN VBP B0 B1 B2 B3 RING
* replica of the DAC's string (current-fed by one VBP unit)
xrp rtop VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtr1 rtop rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr8 rt7 rt8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr9 rt8 rt9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr10 rt9 rt10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr11 rt10 rt11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrtr12 rt11 vref VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr1 vref rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr16 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr17 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr18 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr19 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr20 rb19 rb20 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr21 rb20 rb21 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr22 rb21 rb22 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr23 rb22 rb23 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr24 rb23 rb24 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr25 rb24 rb25 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr26 rb25 rb26 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr27 rb26 rb27 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr28 rb27 rb28 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr29 rb28 rb29 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr30 rb29 rb30 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr31 rb30 rb31 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr32 rb31 rb32 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr33 rb32 rb33 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr34 rb33 rb34 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr35 rb34 rb35 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr36 rb35 rb36 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr37 rb36 rb37 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr38 rb37 rb38 VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
xrbr39 rb38 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
* resistive V-to-I (no MOS gate on VCTRL, so no VGS headroom at the DAC's low end, 0.47 V at ff -40 C):
* ra (VCTRL -> na) and rb (vref -> nb), res_high_po w=0.35 l=3x110 (about 330 kOhm each), into the nmos diodes
* xda/xdb (w=2 l=1), each also fed by a quarter-unit VBP source (pfet w=1 l=1, about 2.5 uA)
* so its current stays positive at every code. RUN=0 opens xtn/xtp so that VCTRL is not loaded in standby.
xiun runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiup runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn VCTRL RUN vcs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp VCTRL runb vcs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra1 vcs la1 VSS sky130_fd_pr__res_high_po w=0.35 l=110.0
xra2 la1 la2 VSS sky130_fd_pr__res_high_po w=0.35 l=110.0
xra3 la2 na VSS sky130_fd_pr__res_high_po w=0.35 l=110.0
xrb1 vref lb1 VSS sky130_fd_pr__res_high_po w=0.35 l=110.0
xrb2 lb1 lb2 VSS sky130_fd_pr__res_high_po w=0.35 l=110.0
xrb3 lb2 nb VSS sky130_fd_pr__res_high_po w=0.35 l=110.0
xiba na VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibb nb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda na na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies x24: side a sinks from VCP1; side b through the pmos diode VCQ sources into VCP1 (subtracts)
xma VCP1 na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xmb VCQ nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xgq1 VCQ VCQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xgq2 VCP1 VCQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* fixed part into the diode VCP1 (see header): I_gen = VCP1/R_fix + 24*(VCTRL - vref)/R_L
xrf VCP1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25
xgp VCP1 VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30
* band legs into VCN: 25 units always, 1/2/4/8 units switched in by B0..B3 (nfet drain switches)
xlb VCN VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=25
xl0 d0 VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xw0 d0 B0 VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1 d1 VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xw1 d1 B1 VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 d2 VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xw2 d2 B2 VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3 d3 VCP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xw3 d3 B3 VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCN diode and its copy into the VCP diode
xgn2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xgq VCP VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xgp2 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* the ring
xmux VDD VSS REF RING SEL RUN VCN VCP n1 mdll_mux
xs2 VDD VSS n1 n2 VCN VCP mdll_stage
xs3 VDD VSS n2 RING VCN VCP mdll_stage
xband VDD VSS B0 B1 B2 B3 n1 n2 RING mdll_band
* estimated wire loads
cw_n1 n1 VSS 3f
cw_n2 n2 VSS 3f
cw_VCP VCP VSS 5f
cw_VCN VCN VSS 5f
cw_VCP1 VCP1 VSS 5f
cw_runb runb VSS 1f
cw_vcs vcs VSS 1f
cw_la1 la1 VSS 1f
cw_la2 la2 VSS 1f
cw_lb1 lb1 VSS 1f
cw_lb2 lb2 VSS 1f
cw_na na VSS 1f
cw_nb nb VSS 1f
cw_VCQ VCQ VSS 2f
cw_rtop rtop VSS 1f
cw_vref vref VSS 2f
cw_d0 d0 VSS 1f
cw_d1 d1 VSS 1f
cw_d2 d2 VSS 1f
cw_d3 d3 VSS 1f
cw_rt1 rt1 VSS 0.5f
cw_rt2 rt2 VSS 0.5f
cw_rt3 rt3 VSS 0.5f
cw_rt4 rt4 VSS 0.5f
cw_rt5 rt5 VSS 0.5f
cw_rt6 rt6 VSS 0.5f
cw_rt7 rt7 VSS 0.5f
cw_rt8 rt8 VSS 0.5f
cw_rt9 rt9 VSS 0.5f
cw_rt10 rt10 VSS 0.5f
cw_rt11 rt11 VSS 0.5f
cw_rb1 rb1 VSS 0.5f
cw_rb2 rb2 VSS 0.5f
cw_rb3 rb3 VSS 0.5f
cw_rb4 rb4 VSS 0.5f
cw_rb5 rb5 VSS 0.5f
cw_rb6 rb6 VSS 0.5f
cw_rb7 rb7 VSS 0.5f
cw_rb8 rb8 VSS 0.5f
cw_rb9 rb9 VSS 0.5f
cw_rb10 rb10 VSS 0.5f
cw_rb11 rb11 VSS 0.5f
cw_rb12 rb12 VSS 0.5f
cw_rb13 rb13 VSS 0.5f
cw_rb14 rb14 VSS 0.5f
cw_rb15 rb15 VSS 0.5f
cw_rb16 rb16 VSS 0.5f
cw_rb17 rb17 VSS 0.5f
cw_rb18 rb18 VSS 0.5f
cw_rb19 rb19 VSS 0.5f
cw_rb20 rb20 VSS 0.5f
cw_rb21 rb21 VSS 0.5f
cw_rb22 rb22 VSS 0.5f
cw_rb23 rb23 VSS 0.5f
cw_rb24 rb24 VSS 0.5f
cw_rb25 rb25 VSS 0.5f
cw_rb26 rb26 VSS 0.5f
cw_rb27 rb27 VSS 0.5f
cw_rb28 rb28 VSS 0.5f
cw_rb29 rb29 VSS 0.5f
cw_rb30 rb30 VSS 0.5f
cw_rb31 rb31 VSS 0.5f
cw_rb32 rb32 VSS 0.5f
cw_rb33 rb33 VSS 0.5f
cw_rb34 rb34 VSS 0.5f
cw_rb35 rb35 VSS 0.5f
cw_rb36 rb36 VSS 0.5f
cw_rb37 rb37 VSS 0.5f
cw_rb38 rb38 VSS 0.5f
.ends mdll_ring
