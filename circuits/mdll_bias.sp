* mdll_bias: beta-multiplier (constant-gm) bias with start-up and enable
* Ports: VDD VSS EN VBN VBP
*   EN=1 runs; EN=0 cuts every branch, pulls VBN to VSS and VBP to VDD.
*   VBN: gate voltage at which nfet_01v8 w=2 l=1 (source VSS) sinks the unit current I_u.
*   VBP: gate voltage at which pfet_01v8 w=4 l=1 (source VDD) sources a seventh of a drive replica's current
*     (nfet w=0.5 l=1 at full gate drive, as mdll_ring's fixed part I_rep): I_rep/7, 6.9 uA at tt 27 C into an
*     nfet diode w=2 l=1 (iu_p_ua of `signoff sim signoff/mdll.toml bias --corner tt`, this tree).
*   I_u = 10 uA at tt (docs/interfaces.md).
* Topology
*   Core (two branches of I_u each): xmn1 (w=2 l=1, diode, drives VBN) is fed by xmp1; xmn2
*   (K = 8 units of w=2 l=1) with its source on resistor xr (res_high_po) feeds the diode xmp2.
*   The core pfets xmp1/xmp2 are 4 units of w=4 l=1 each, so their VSG is about 0.15 V below
*   that of the reference pfet: this leaves xmn2 in saturation at every corner (with w=4 pfets
*   its drain fell near 0.4 V, it went into triode and the loop had a second, high-current
*   operating point). I_u is set by xr: VGS(xmn1) - VGS(xmn2) = I_u * R.
*   Output branch: the drive replica xmn3r (nfet w=0.5 l=1, gate EN: the ring's own fixed-part device) sinks from
*   the diode xmp3 (7 units of the interface pfet w=4 l=1), so one VBP unit sources I_rep/7. VBP feeds the DAC's
*   string (10 units), the ring's replica of it (vref, 1 unit) and the ring's V-to-I (2 units): the DAC's span
*   is then a fixed share of the ring's fixed part, whatever the corner and temperature. With xmn3 mirroring
*   I_u (constant-gm, rising with temperature while I_rep falls) the DAC's share of the ring's current grew
*   2.2x from -40 to 125 C, and the band's DAC span with it (docs/attempts/lsb_q_n10-1.md). 7 units: the
*   DAC's levels stay within what its switch tree passes (0.41-0.71 V at ss -40 C, where a level over about
*   0.8 V is cut by the tree's transmission gates; 0.52-0.92 V at ff -40 C). VBP needs no start-up: the
*   replica conducts as soon as EN is high. xmn1 is the reference nfet, so VBN is by construction its gate
*   voltage at I_u. Long channels (l=1) for matching and ro.
*   Start-up: xms1 (very weak long pfet, enabled by ENB low) pulls SU high while VBN is low
*   (xms2 off); xms3 then pulls the core pfet gate PB toward VBN and injects current into
*   VBN until VBN passes about 0.5 V, where xms2 pulls SU low and xms3 turns off (VGS < 0).
*   Enable: EN=0 pulls PB and VBP to VDD (xmpu0, xmpu) and VBN to VSS (xmpd); xms4 holds SU
*   low and xms1 is off, so no branch draws static current in standby. ENB from an inverter.
*   Decoupling: MIM caps VBN-VSS and VBP-VDD (about 0.14 pF) keep the lines quiet against the
*   consumers' gate kick-back and still settle well within 200 ns.
.subckt mdll_bias VDD VSS EN VBN VBP
* enable inverter (near minimum; EN comes from a kit buffer)
xmie ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* core pfet mirror: 4 units of w=4 l=1 each (headroom for xmn2)
xmp1 VBN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* core nfets: xmn1 is the reference nfet of the interface, xmn2 is K=8 units of it
xmn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 PB VBN NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* degeneration resistor, res_high_po w=1 l=36.5 (about 12.6 kOhm; wide for matching): sets I_u
xr NR VSS VSS sky130_fd_pr__res_high_po w=1 l=36.5
* output branch: VBP from the drive replica (nfet w=0.5 l=1 on EN) into 7 reference pfet units
xmn3r VBP EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up
* (two l=10 in series for the l=20 device: the kit's pfet model bin for w=0.42 l=20 has a negative Pclm at ss and
* ngspice stops at its parameter check; docs/failures/bias-start-pfet-bin.md)
xms1 SU ENB su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b su1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_su1 su1 VSS 0.5f
xms2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 PB SU VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* standby clamps
xmpu0 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling, cap_mim_m3_1 8 x 8 um (about 0.14 pF each)
xcn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* estimated wire loads
cw_enb ENB VSS 1f
cw_nr NR VSS 2f
cw_su SU VSS 1f
cw_pb PB VSS 2f
cw_vbn VBN VSS 3f
cw_vbp VBP VSS 3f
.ends mdll_bias
