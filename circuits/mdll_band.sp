* mdll_band: five-bit binary switched-MIM band bank on two of the ring's nodes
* ports: VDD VSS B0 B1 B2 B3 B4 NA NB
* Bi=1 switches the bit's capacitors OUT (switch off, bottom plate floating), Bi=0 puts them IN (switch on): band
*   code 0 (all bits 0) is the slowest band, 31 the fastest. Band code = B4..B0 (B0 the LSB).
* Unit: one cap_mim_m3_1 1.65 x 1.65 um on each of NA and NB (about 6.5 fF at tt; the kit's corners move a MIM by
*   about +-20% at this size against +-30% at 1 x 1 um, measured 2.0/2.6/3.5 fF and 7.5/9.2/11.2 fF for 1 x 1 and
*   2 x 2 um at ff/tt/ss); bit i has 2^i units on each node (weights 1, 2, 4, 8, 16: 31 units a node).
* Bits 0 and 1 on larger units (bit 0: 1.71 x 1.71 um, bit 1: 1.67 x 1.67 um), sized for their fixed bottom-plate
*   load: switched out, every bit's bottom plate keeps a load besides its units' (its switch's drain strip and via
*   stack, the riser to the plate, the plate's edge, the gate tracks it crosses), about 1.1-1.2 fF at bit 0
*   against 0.33 fF a unit at bit 4 (the extraction of layout/ring.py at tt), besides the switch's drain junction.
*   A larger share of a small bit's capacitance, it made the drawn bank of equal units non-binary: bit 0 removed
*   5.39 fF, bit 4 some 6.2 fF a unit, and bit 4 weighed 18.4 units (15 % off; benches/bank.py on the drawn ring
*   at tt). The sizes keep both the drawn bank (the extraction, with that load) and this schematic alone (without
*   it, bits 0 and 1 then a little heavy) within the bank bench's 10 %: 6.6 % and 6.4 % at tt (docs/bands.md).
* Why this unit: band 0 (all 62 units in) must stay under 800 MHz at ff with margin (720 MHz at ff -40 C) while
*   band 31 keeps its residual small; 1.45 um left band 0 at 756 MHz at ff 125 C and 857 MHz at ff -40 C.
* Why two nodes (n1 = the mux's output, n2 = stage 2's): RING, the third node, carries the counter, quantizer
*   and buffer inputs and the core's wire instead; the step of a unit is then one unit on two of three nodes.
* The steps of equal binary units are uneven: one unit against what is left, about 2% a band at band 0 and 5-8%
*   at band 31 over the corners; mdll_ring's generator raises the DAC's gain toward the fast bands to match.
* Switch: nfet l=0.15, w = 0.6 um per unit (0.6, 1.2, 2.4, 4.8, 9.6): Ron x C about 2.2 kOhm x 6.5 fF = 14 ps a
*   unit, whatever the bit, well under a stage delay. Its gate is the bit's own inverter output (Bi inverted:
*   Bi=0 -> gate high -> switch on). Junction areas: ad/as = w x 0.29 um, pd/ps = 2w + 0.58 um.
* Switched out, a unit leaves its MIM in series with the switch's drain junction and the bottom plate's wire:
*   the residual load of the fastest band.
* Bit inverters: nfet 0.42 / pfet 0.84 l=0.15 (static while the ring runs; bit 4 drives 2 x 9.6 um of gate,
*   about 30 fF, in under 0.3 ns at a band change).
* Wire loads: none in this file; every run of the IP simulates the drawn layout's extraction (layout/ring.py), whose wiring replaces the estimates that stood here.
.subckt mdll_band VDD VSS B0 B1 B2 B3 B4 NA NB
* bit 0: weight 1 (unit 1.71 um: sized for its fixed bottom-plate load, above)
xbn0 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0 bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0a NA m0a sky130_fd_pr__cap_mim_m3_1 w=1.71 l=1.71 mf=1 m=1
xs0a m0a bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc0b NB m0b sky130_fd_pr__cap_mim_m3_1 w=1.71 l=1.71 mf=1 m=1
xs0b m0b bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* bit 1: weight 2 (units 1.67 um: sized for its fixed bottom-plate load, above)
xbn1 bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1a NA m1a sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67 mf=2 m=2
xs1a m1a bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc1b NB m1b sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67 mf=2 m=2
xs1b m1b bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* bit 2: weight 4
xbn2 bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2a NA m2a sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=4 m=4
xs2a m2a bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc2b NB m2b sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=4 m=4
xs2b m2b bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* bit 3: weight 8
xbn3 bb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 bb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3a NA m3a sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=8 m=8
xs3a m3a bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xc3b NB m3b sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=8 m=8
xs3b m3b bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* bit 4: weight 16
xbn4 bb4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4 bb4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4a NA m4a sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=16 m=16
xs4a m4a bb4 VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xc4b NB m4b sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 mf=16 m=16
xs4b m4b bb4 VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends mdll_band
