* mdll_stage: current-starved inverter (stages 2 and 3 of the ring)
* ports: VDD VSS IN OUT VCN VCP
* Topology: starve pfet (gate VCP) - inverter pfet - OUT - inverter nfet - starve nfet (gate VCN).
* Inverter: nfet w=5 l=0.2 / pfet w=10 l=0.15. pfet twice the nfet for about equal edges. l=0.2, not 0.3 (twice
*   minimum): with l=0.3 the bare, unstarved ring ran 1.10-1.17 GHz at ss (125 C / -40 C), no room for the band
*   bank's residual load, the ring's loads and the layout's wiring (docs/failures/ring-speed-length.md); l=0.2
*   gives 1.8-1.9 GHz bare at ss. The devices that set the current (the starve mirrors) are the longer ones.
*   The pfet at the minimum l=0.15: on the drawn ring the rises were 65 % of the period at ss -40 C (band 31,
*   DAC code 16: stage 2's rise 212 ps and stage 3's 189 ps against falls of 114-137 ps), with the pfet's starve
*   mirror nearly fully on (VCP 0.28 V), so the inverter pfet set the rise; l=0.15 gives it more drive and a
*   quarter less gate on n1 and n2. On the drawn ring, extracted: band 31 at DAC code 16 941.8 -> 1074.4 MHz at
*   ss -40 C and 955.7 -> 1100.3 MHz at ss 125 C, band 0 at code 0 652.6 -> 753.9 MHz at ff -40 C (at most 800;
*   docs/attempts/band31_mid_scale-1.md). A wider pfet (w=14 at l=0.2) was slower, 935.9 MHz at ss -40 C on an
*   edited copy of the extraction: its gate loads n1 and n2 more than its drive gains. Its flicker share is
*   small: the stage devices give 1.3 of the 27.3 ps jitter estimate (docs/jitter.md), the generator's V-to-I
*   diodes most of it.
* Starve: m=16 x (nfet w=2 l=0.5 on VCN | pfet w=4 l=0.5 on VCP), unit-matched to mdll_ring's VCN/VCP diodes
*   (nfet w=2 l=0.5, pfet w=4 l=0.5). Wide on purpose (light starving): 32 um / 64 um a side, so the starve
*   device needs little headroom and the stage swings rail to rail at every band; at m=8 the same current left
*   the fastest band at ss -40 C some 13% slower (1142 against 1306 MHz, exploration with an ideal current).
*   l=0.5: 2.5x minimum for flicker and matching; l=1 doubles the area and the starve nodes' charge reservoir.
*   The whole ring (three stages, generator, replica string) draws 1.1-2.2 mA at band 31, code 31 over the
*   corners (benches/ring_alone.sp on the drawn ring with the l=0.15 pfets: 1.09-1.30 mA at ss, 1.47-1.69 mA
*   at tt, 1.99-2.19 mA at ff, -40 and 125 C), about half of that in band 0.
* Junction areas: ad/as = w x 0.29 um, pd/ps = 2w + 0.58 um (each finger its own diffusion).
* Wire loads: none in this file; every run of the IP simulates the drawn layout's extraction (layout/ring.py), whose wiring replaces the estimates that stood here.
.subckt mdll_stage VDD VSS IN OUT VCN VCP
xmn OUT IN vn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp OUT IN vp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* starving mirrors
xmnv vn VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xmpv vp VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
.ends mdll_stage
