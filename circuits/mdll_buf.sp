* mdll_buf: inverter-chain output buffer, RING (0.8-1.0 GHz) -> serializer clock load
* Ports: VDD VSS IN OUT
* Topology: two inverters (an even number of inversions, OUT follows IN), tapered.
*   Stage 1: near minimum (nfet w=0.42, pfet w=0.84, l=0.15): the ring's output node drives it,
*   so its input capacitance (about 1.5 fF) loads the ring little.
*   Stage 2: nfet w=1.26, pfet w=3.15 (3x stage 1 in nfet, p/n = 2.5): fan-out about 3 from
*   stage 1, drives the serializer's clock input (four kit flip-flop CLK pins plus about 30 fF
*   of wire, about 40 fF) with edges near 50 ps.
*   p/n ratios set for balanced rise and fall, so the duty cycle at OUT stays near that at IN.
.subckt mdll_buf VDD VSS IN OUT
xn1 M IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 M IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
* estimated wire load (short net between the stages)
cw_m M VSS 1f
.ends mdll_buf
