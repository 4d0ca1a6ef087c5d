* mdll_dac: 5-bit current-fed res_high_po string DAC, binary switch tree, RC filter
* Ports: VDD VSS EN D0 D1 D2 D3 D4 VBP VCTRL
*   D4..D0: binary code, D0 the LSB (0/VDD from kit buffers). VCTRL: filtered control voltage.
*   VBP: bias line from mdll_bias (pfet w=4 l=1 sources the unit current I_u = 10 uA).
*   EN=1 runs; EN=0 gates the string current and isolates the filter capacitor (VCTRL held).
* Topology (first-order delta-sigma code into a 5-bit string DAC with an RC filter, after
* Ferriss, "Fractional-N Synthesizer Architectures with Digital Phase Detection", section 5.2)
*   Current source: xmcs, 10 units of the interface pfet (w=4 l=1, m=10) at VBP, about 93 uA
*   at tt (10 x I_u less channel-length modulation), through series switch xmsw at its source
*   (gate ENB: off when EN=0; the bias also pulls VBP to VDD then). xmsw is wide (6 x w=8) so
*   its drop (about 6 mV) costs only a few % of current. The high current keeps the tap
*   impedance (5.9 to 11.3 kOhm) small against the filter resistor.
*   String: 65 identical res_high_po units (w=5.73 l=1.77, about 173 Ohm at tt, 16.1 mV per
*   unit). Tap j (j = 0..31) sits 34 + j units above VSS: code 0 gives 34 LSB = 0.55 V, code 31
*   65 LSB = 1.05 V at tt. Identical units make every step equal (DNL) and the offset a fixed
*   ratio of the step.
*   Switch tree: five levels of transmission gates (mdll_dac_tg, nfet w=3 / pfet w=6,
*   l=0.15). Both devices are needed: the taps span 0.47 to 1.23 V over corners and near 1 V
*   neither device alone conducts well (a w=1/2 gate measured 8.8 kOhm at 1.05 V, tt). The MSB
*   D4 switches at the leaves and D0 at the root, so the LSB dither toggles only the root gate
*   between two settled sub-trees. Each Di is buffered by two inverters (w=2/4) that drive
*   the up to 16 gate pairs of its level.
*   Filter: isolation gate (nfet w=3 / pfet w=6) -> xrf (res_high_po w=1 l=40, about 14 kOhm)
*   -> xcf (cap_mim_m3_1 22 x 22 um, about 1 pF) at VCTRL. With the tap and switch resistance
*   the time constant is about 25 ns (ff) to 51 ns (tt, upper codes), a pole of 3 to 6 MHz;
*   the switch resistance near 1 V makes it code and corner dependent. 1 pF gives kT/C of
*   about 65 uV rms, well under an LSB.
*   Isolation timing: the gate opens (isolates) three gate delays after EN falls, before the
*   string collapses; after EN rises it closes only when the RC-delayed enable ND (xrd
*   res_high_po w=0.35 l=200, about 215 kOhm, xcd 1.5 pF) passes the NAND threshold, about
*   200 ns later, when the bias and the string have settled, so VCTRL is not dragged toward the
*   empty string on wake.
* Corners: VCTRL = (34 + code) * I_string * R_unit. I_u (constant-gm, set by the same resistor
*   type) holds within a few % over process, so the range follows R_unit: 0.64 to 1.23 V at ss
*   (res high, 125 C), 0.47 to 0.90 V at ff (res low, -40 C), against 0.55 to 1.05 V at tt.
*   A string fed from VDD would move only with VDD (+-5%) but would put supply noise straight on
*   VCTRL; the current-fed string rejects supply noise and uses VBP, and its shift goes the way
*   that helps the ring (higher VCTRL at the slow corner). The ring's bands must cover it.

.subckt mdll_dac_tg A B C CB VDD VSS
* transmission gate, on when C=1 (CB=0)
xn A C B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp A CB B VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends mdll_dac_tg
.subckt mdll_dac_inv A Y VDD VSS
* inverter nfet w=2 / pfet w=4 l=0.15 (drives up to 16 gate pairs, about 200 fF)
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mdll_dac_inv
.subckt mdll_dac VDD VSS EN D0 D1 D2 D3 D4 VBP VCTRL
* enable buffering: ENB = not EN, ENX = EN buffered
xie EN ENB VDD VSS mdll_dac_inv
xie2 ENB ENX VDD VSS mdll_dac_inv
* RC-delayed enable for the isolation gate
xrd ENX ND VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcd ND VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* ND is emptied at once when EN falls (nfet gate ENB), so the isolation delay after a wake always starts from 0 V
* (a short standby once left ND high: the gate closed before the bias was back and VCTRL collapsed on wake,
* docs/failures/dac-wake-hold-lost.md)
xndd ND ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ISOB = NAND(ENX, ND); ISO = not ISOB
xna1 ISOB ENX NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 NA ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp1 ISOB ENX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp2 ISOB ND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiso ISOB ISO VDD VSS mdll_dac_inv
* string current: series switch and 10 x unit pfet mirror of VBP
xmsw NS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcs S65 VBP NS VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* resistor string: 65 units, node Sk at k units above VSS; tap j = S(34+j)

xs1 VSS S1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs2 S1 S2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs3 S2 S3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs4 S3 S4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs5 S4 S5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs6 S5 S6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs7 S6 S7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs8 S7 S8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs9 S8 S9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs10 S9 S10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs11 S10 S11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs12 S11 S12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs13 S12 S13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs14 S13 S14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs15 S14 S15 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs16 S15 S16 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs17 S16 S17 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs18 S17 S18 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs19 S18 S19 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs20 S19 S20 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs21 S20 S21 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs22 S21 S22 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs23 S22 S23 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs24 S23 S24 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs25 S24 S25 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs26 S25 S26 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs27 S26 S27 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs28 S27 S28 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs29 S28 S29 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs30 S29 S30 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs31 S30 S31 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs32 S31 S32 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs33 S32 S33 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs34 S33 S34 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs35 S34 S35 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs36 S35 S36 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs37 S36 S37 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs38 S37 S38 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs39 S38 S39 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs40 S39 S40 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs41 S40 S41 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs42 S41 S42 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs43 S42 S43 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs44 S43 S44 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs45 S44 S45 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs46 S45 S46 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs47 S46 S47 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs48 S47 S48 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs49 S48 S49 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs50 S49 S50 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs51 S50 S51 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs52 S51 S52 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs53 S52 S53 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs54 S53 S54 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs55 S54 S55 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs56 S55 S56 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs57 S56 S57 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs58 S57 S58 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs59 S58 S59 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs60 S59 S60 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs61 S60 S61 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs62 S61 S62 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs63 S62 S63 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs64 S63 S64 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
xs65 S64 S65 VSS sky130_fd_pr__res_high_po w=5.73 l=1.77
* D buffers: DBi = not Di, DTi = Di buffered
xdb0 D0 DB0 VDD VSS mdll_dac_inv
xdt0 DB0 DT0 VDD VSS mdll_dac_inv
xdb1 D1 DB1 VDD VSS mdll_dac_inv
xdt1 DB1 DT1 VDD VSS mdll_dac_inv
xdb2 D2 DB2 VDD VSS mdll_dac_inv
xdt2 DB2 DT2 VDD VSS mdll_dac_inv
xdb3 D3 DB3 VDD VSS mdll_dac_inv
xdt3 DB3 DT3 VDD VSS mdll_dac_inv
xdb4 D4 DB4 VDD VSS mdll_dac_inv
xdt4 DB4 DT4 VDD VSS mdll_dac_inv
* switch tree: level 4 (D4) at the leaves: L4_k = tap(k + 16*D4)
xt4_0a S34 L4_0 DB4 DT4 VDD VSS mdll_dac_tg
xt4_0b S50 L4_0 DT4 DB4 VDD VSS mdll_dac_tg
xt4_1a S35 L4_1 DB4 DT4 VDD VSS mdll_dac_tg
xt4_1b S51 L4_1 DT4 DB4 VDD VSS mdll_dac_tg
xt4_2a S36 L4_2 DB4 DT4 VDD VSS mdll_dac_tg
xt4_2b S52 L4_2 DT4 DB4 VDD VSS mdll_dac_tg
xt4_3a S37 L4_3 DB4 DT4 VDD VSS mdll_dac_tg
xt4_3b S53 L4_3 DT4 DB4 VDD VSS mdll_dac_tg
xt4_4a S38 L4_4 DB4 DT4 VDD VSS mdll_dac_tg
xt4_4b S54 L4_4 DT4 DB4 VDD VSS mdll_dac_tg
xt4_5a S39 L4_5 DB4 DT4 VDD VSS mdll_dac_tg
xt4_5b S55 L4_5 DT4 DB4 VDD VSS mdll_dac_tg
xt4_6a S40 L4_6 DB4 DT4 VDD VSS mdll_dac_tg
xt4_6b S56 L4_6 DT4 DB4 VDD VSS mdll_dac_tg
xt4_7a S41 L4_7 DB4 DT4 VDD VSS mdll_dac_tg
xt4_7b S57 L4_7 DT4 DB4 VDD VSS mdll_dac_tg
xt4_8a S42 L4_8 DB4 DT4 VDD VSS mdll_dac_tg
xt4_8b S58 L4_8 DT4 DB4 VDD VSS mdll_dac_tg
xt4_9a S43 L4_9 DB4 DT4 VDD VSS mdll_dac_tg
xt4_9b S59 L4_9 DT4 DB4 VDD VSS mdll_dac_tg
xt4_10a S44 L4_10 DB4 DT4 VDD VSS mdll_dac_tg
xt4_10b S60 L4_10 DT4 DB4 VDD VSS mdll_dac_tg
xt4_11a S45 L4_11 DB4 DT4 VDD VSS mdll_dac_tg
xt4_11b S61 L4_11 DT4 DB4 VDD VSS mdll_dac_tg
xt4_12a S46 L4_12 DB4 DT4 VDD VSS mdll_dac_tg
xt4_12b S62 L4_12 DT4 DB4 VDD VSS mdll_dac_tg
xt4_13a S47 L4_13 DB4 DT4 VDD VSS mdll_dac_tg
xt4_13b S63 L4_13 DT4 DB4 VDD VSS mdll_dac_tg
xt4_14a S48 L4_14 DB4 DT4 VDD VSS mdll_dac_tg
xt4_14b S64 L4_14 DT4 DB4 VDD VSS mdll_dac_tg
xt4_15a S49 L4_15 DB4 DT4 VDD VSS mdll_dac_tg
xt4_15b S65 L4_15 DT4 DB4 VDD VSS mdll_dac_tg
* level 3 (D3): L3_k = L4_k or L4_(k+8)
xt3_0a L4_0 L3_0 DB3 DT3 VDD VSS mdll_dac_tg
xt3_0b L4_8 L3_0 DT3 DB3 VDD VSS mdll_dac_tg
xt3_1a L4_1 L3_1 DB3 DT3 VDD VSS mdll_dac_tg
xt3_1b L4_9 L3_1 DT3 DB3 VDD VSS mdll_dac_tg
xt3_2a L4_2 L3_2 DB3 DT3 VDD VSS mdll_dac_tg
xt3_2b L4_10 L3_2 DT3 DB3 VDD VSS mdll_dac_tg
xt3_3a L4_3 L3_3 DB3 DT3 VDD VSS mdll_dac_tg
xt3_3b L4_11 L3_3 DT3 DB3 VDD VSS mdll_dac_tg
xt3_4a L4_4 L3_4 DB3 DT3 VDD VSS mdll_dac_tg
xt3_4b L4_12 L3_4 DT3 DB3 VDD VSS mdll_dac_tg
xt3_5a L4_5 L3_5 DB3 DT3 VDD VSS mdll_dac_tg
xt3_5b L4_13 L3_5 DT3 DB3 VDD VSS mdll_dac_tg
xt3_6a L4_6 L3_6 DB3 DT3 VDD VSS mdll_dac_tg
xt3_6b L4_14 L3_6 DT3 DB3 VDD VSS mdll_dac_tg
xt3_7a L4_7 L3_7 DB3 DT3 VDD VSS mdll_dac_tg
xt3_7b L4_15 L3_7 DT3 DB3 VDD VSS mdll_dac_tg
* level 2 (D2): L2_k = L3_k or L3_(k+4)
xt2_0a L3_0 L2_0 DB2 DT2 VDD VSS mdll_dac_tg
xt2_0b L3_4 L2_0 DT2 DB2 VDD VSS mdll_dac_tg
xt2_1a L3_1 L2_1 DB2 DT2 VDD VSS mdll_dac_tg
xt2_1b L3_5 L2_1 DT2 DB2 VDD VSS mdll_dac_tg
xt2_2a L3_2 L2_2 DB2 DT2 VDD VSS mdll_dac_tg
xt2_2b L3_6 L2_2 DT2 DB2 VDD VSS mdll_dac_tg
xt2_3a L3_3 L2_3 DB2 DT2 VDD VSS mdll_dac_tg
xt2_3b L3_7 L2_3 DT2 DB2 VDD VSS mdll_dac_tg
* level 1 (D1): L1_k = L2_k or L2_(k+2)
xt1_0a L2_0 L1_0 DB1 DT1 VDD VSS mdll_dac_tg
xt1_0b L2_2 L1_0 DT1 DB1 VDD VSS mdll_dac_tg
xt1_1a L2_1 L1_1 DB1 DT1 VDD VSS mdll_dac_tg
xt1_1b L2_3 L1_1 DT1 DB1 VDD VSS mdll_dac_tg
* root (D0): TOUT = L1_0 (even taps) or L1_1 (odd taps)
xt0a L1_0 TOUT DB0 DT0 VDD VSS mdll_dac_tg
xt0b L1_1 TOUT DT0 DB0 VDD VSS mdll_dac_tg
* isolation gate (same size as a tree gate), filter resistor and capacitor
xisn TOUT ISO F VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xisp TOUT ISOB F VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrf F VCTRL VSS sky130_fd_pr__res_high_po w=1 l=40
xcf VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* estimated wire loads
cw_enb ENB VSS 2f
cw_enx ENX VSS 1f
cw_nd ND VSS 2f
cw_na NA VSS 1f
cw_isob ISOB VSS 2f
cw_iso ISO VSS 2f
cw_ns NS VSS 2f
cw_f F VSS 2f
cw_tout TOUT VSS 2f
cw_vctrl VCTRL VSS 3f
cw_s1 S1 VSS 1f
cw_s2 S2 VSS 1f
cw_s3 S3 VSS 1f
cw_s4 S4 VSS 1f
cw_s5 S5 VSS 1f
cw_s6 S6 VSS 1f
cw_s7 S7 VSS 1f
cw_s8 S8 VSS 1f
cw_s9 S9 VSS 1f
cw_s10 S10 VSS 1f
cw_s11 S11 VSS 1f
cw_s12 S12 VSS 1f
cw_s13 S13 VSS 1f
cw_s14 S14 VSS 1f
cw_s15 S15 VSS 1f
cw_s16 S16 VSS 1f
cw_s17 S17 VSS 1f
cw_s18 S18 VSS 1f
cw_s19 S19 VSS 1f
cw_s20 S20 VSS 1f
cw_s21 S21 VSS 1f
cw_s22 S22 VSS 1f
cw_s23 S23 VSS 1f
cw_s24 S24 VSS 1f
cw_s25 S25 VSS 1f
cw_s26 S26 VSS 1f
cw_s27 S27 VSS 1f
cw_s28 S28 VSS 1f
cw_s29 S29 VSS 1f
cw_s30 S30 VSS 1f
cw_s31 S31 VSS 1f
cw_s32 S32 VSS 1f
cw_s33 S33 VSS 1f
cw_s34 S34 VSS 1f
cw_s35 S35 VSS 1f
cw_s36 S36 VSS 1f
cw_s37 S37 VSS 1f
cw_s38 S38 VSS 1f
cw_s39 S39 VSS 1f
cw_s40 S40 VSS 1f
cw_s41 S41 VSS 1f
cw_s42 S42 VSS 1f
cw_s43 S43 VSS 1f
cw_s44 S44 VSS 1f
cw_s45 S45 VSS 1f
cw_s46 S46 VSS 1f
cw_s47 S47 VSS 1f
cw_s48 S48 VSS 1f
cw_s49 S49 VSS 1f
cw_s50 S50 VSS 1f
cw_s51 S51 VSS 1f
cw_s52 S52 VSS 1f
cw_s53 S53 VSS 1f
cw_s54 S54 VSS 1f
cw_s55 S55 VSS 1f
cw_s56 S56 VSS 1f
cw_s57 S57 VSS 1f
cw_s58 S58 VSS 1f
cw_s59 S59 VSS 1f
cw_s60 S60 VSS 1f
cw_s61 S61 VSS 1f
cw_s62 S62 VSS 1f
cw_s63 S63 VSS 1f
cw_s64 S64 VSS 1f
cw_s65 S65 VSS 1f
cw_db0 DB0 VSS 2f
cw_dt0 DT0 VSS 2f
cw_db1 DB1 VSS 3f
cw_dt1 DT1 VSS 3f
cw_db2 DB2 VSS 3f
cw_dt2 DT2 VSS 3f
cw_db3 DB3 VSS 3f
cw_dt3 DT3 VSS 3f
cw_db4 DB4 VSS 3f
cw_dt4 DT4 VSS 3f
cw_l4_0 L4_0 VSS 1f
cw_l4_1 L4_1 VSS 1f
cw_l4_2 L4_2 VSS 1f
cw_l4_3 L4_3 VSS 1f
cw_l4_4 L4_4 VSS 1f
cw_l4_5 L4_5 VSS 1f
cw_l4_6 L4_6 VSS 1f
cw_l4_7 L4_7 VSS 1f
cw_l4_8 L4_8 VSS 1f
cw_l4_9 L4_9 VSS 1f
cw_l4_10 L4_10 VSS 1f
cw_l4_11 L4_11 VSS 1f
cw_l4_12 L4_12 VSS 1f
cw_l4_13 L4_13 VSS 1f
cw_l4_14 L4_14 VSS 1f
cw_l4_15 L4_15 VSS 1f
cw_l3_0 L3_0 VSS 1f
cw_l3_1 L3_1 VSS 1f
cw_l3_2 L3_2 VSS 1f
cw_l3_3 L3_3 VSS 1f
cw_l3_4 L3_4 VSS 1f
cw_l3_5 L3_5 VSS 1f
cw_l3_6 L3_6 VSS 1f
cw_l3_7 L3_7 VSS 1f
cw_l2_0 L2_0 VSS 1f
cw_l2_1 L2_1 VSS 1f
cw_l2_2 L2_2 VSS 1f
cw_l2_3 L2_3 VSS 1f
cw_l1_0 L1_0 VSS 1f
cw_l1_1 L1_1 VSS 1f
.ends mdll_dac
