# Block interfaces: the electrical contract between the blocks

Ports are those of the block table (README); this page gives the levels and timing each block holds to its
neighbours, so that blocks designed side by side join. Figures here are design targets; measured figures are
in the datasheet with the run that made them.

## Supplies
VDD = 1.8 V +-5% (1.71 V at ss, 1.89 V at ff), VSS = 0 V. Temperature -40 to 125 C.

## Bias (mdll_bias -> VBN, VBP)
- Unit current I_u = 10 uA at tt (about +-30% over corners is accepted).
- VBN: the gate voltage at which sky130_fd_pr__nfet_01v8 w=2 l=1 (source at VSS) sinks I_u in saturation.
- VBP: the gate voltage at which sky130_fd_pr__pfet_01v8 w=4 l=1 (source at VDD) sources I_u in saturation.
- Consumers mirror it with m= or wider devices at l=1.
- EN=1 runs; EN=0 cuts every branch, pulls VBN to VSS and VBP to VDD (consumers then carry no current).
- Starts from all nodes at 0 V at every corner; settles within 200 ns of EN rising.

## DAC (mdll_dac: D4..D0 -> VCTRL)
- Binary code D4..D0 (D0 the LSB), 0/VDD levels from kit standard-cell buffers.
- VCTRL rises monotonically with the code: about 0.55 V at code 0 to 1.05 V at code 31 at tt.
- First-order RC filter (res_high_po and cap_mim_m3_1), pole 3 to 5 MHz: it smooths the delta-sigma
  modulator's LSB toggling at the 100 MHz reference rate.
- EN=0 gates the string current and isolates the filter capacitor, which holds VCTRL for a fast wake.
- Load: the ring's voltage-to-current stage, a few tens of fF and a DC current of about -0.3 to +1.5 uA
  (a few mV at VCTRL), through a switch that RUN opens in standby so that the held VCTRL is not drained.

## Ring (mdll_ring)
- Higher VCTRL -> more current -> higher frequency. Band code B3..B0: 0 is the slowest band (all MIM switched
  in), 15 the fastest; bit Bi=1 switches out a capacitor of weight 2^i (and adds a current leg).
- The ring's starving current comes from its own generator: a fixed part from a res_high_po resistor and a
  DAC part from VCTRL against a replica of the DAC's mid-code level; VBP feeds the replica and the
  generator's bias legs. VBN is a port that the ring does not use now (kept for the block interface).
- RUN=0 stops the ring at a fixed phase; RUN rising restarts it with a clean first edge.
- SEL=1 makes stage 1 (the injection mux) pass REF, SEL=0 the ring's feedback.
- RING is the feedback edge at the mux. In lock, REF's rising edge lines up with RING's rising edge.
- The ring's output RING loads: mdll_count CLK, mdll_tspc D and mdll_buf IN.

## SEL window (mdll_count -> mdll_ring SEL)
Call t0 the RING rising edge, every N-th, that the reference edge lines up with, and T the ring period.
- SEL rises after the RING falling edge that precedes t0: inside (t0 - T/2, t0), where RING and REF are
  both low.
- SEL falls after t0: inside (t0, t0 + T/2), where RING and REF are both high.
- DIV = RING / N clocks the logic. N1 N0 = 00, 01, 10 give N = 8, 9, 10. RSTB=0 resets the counter.
- INJ gates SEL in the core with a kit and2_4 (the mux's select inputs are some 40 fF of gate); the gate
  delays both window edges (about 180 ps at tt), so at the mux the window reaches further after t0
  than before it. The logic raises INJ on REF's falling edge, between windows.

## Phase quantizer (mdll_tspc)
- CLK = REF, D = RING. Q = 1 when RING was already high at REF's rising edge: the ring is early (too fast),
  so the integrator lowers the DAC code.
- Q holds for the whole reference period; it feeds the logic through a kit buffer.

## Logic (rtl/, co-simulated through d_cosim and Verilator)
- Clocked by REF (and DIV), never by the ring. Its outputs reach the analog pins through kit
  standard-cell buffers (sky130_fd_sc_hd__buf_2), never straight from a bridge.
