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
- Load: the ring's voltage-to-current stage, a few tens of fF and a DC current of about -0.5 to +1.4 uA
  (up to about 35 mV at VCTRL at the top code), through a switch that RUN opens in standby so that the held
  VCTRL is not drained.

## Ring (mdll_ring)
- Higher VCTRL -> more current -> higher frequency. Band code B4..B0: 0 is the slowest band (all MIM switched
  in), 31 the fastest; bit Bi=1 switches out 2^i MIM units on each of the mux's and stage 2's outputs (and,
  through the generator, raises the DAC's gain in that band).
- The ring is lightly starved: its range (3.3-3.5x at tt, 2.8-4.2x over the corners, band 0 code 0 to band 31
  code 31) is the band bank's; the DAC trims 7.5-32% within a band over the corners (8.5-16% at tt -40 C,
  18.5-26% at tt 125 C), against band steps of 1.8-8.2% (docs/bands.md). Every stage and the mux are starved by 16 units a side
  (nfet w=2 l=0.5 / pfet w=4 l=0.5) from the ring's own generator: I_gen = I_rep + K(band)(VCTRL - vref)/R_L.
- VCTRL: drives R_L = 3 x res_high_po w=0.35 l=203 (about 610 kOhm) into an nmos diode, through a transmission
  gate that RUN opens in standby. DC load on VCTRL: -0.5 .. +1.4 uA over codes and corners (negative: current
  out of the ring's input at code 0 when cold), a few tens of fF of gate and wire. Through the DAC's 20-25 kOhm
  output this lowers VCTRL by up to about 35 mV at the top code (a monotonic gain loss of a few %).
- VBP: feeds the ring's replica of the DAC's string (one unit pfet, vref = the DAC's code-16 level) and two
  quarter-unit sources (pfet w=1 l=1); gate load only (about 30 fF).
- VBN: not used inside the ring (a port of the block interface). The fixed part of the current is a drive
  replica (nfet w=0.5 l=1, gate on RUN), not a bias-unit mirror: the bias unit moves against the ring's needs
  over the corners (docs/failures/ring-bias-unit-corners.md).
- RUN=0 stops the ring at a fixed phase (n1 high, n2 low, RING high), turns the drive replica off and opens the
  VCTRL gate; RUN rising restarts it with a clean first edge, but the generator restarts from zero current: the
  first period is about 60% long and the frequency settles over 10-20 ns (docs/failures/ring-restart-generator.md,
  open for wake). The ring then draws no static current but the
  replica string's and the quarter units' (gated by the bias's EN through VBP).
- SEL=1 makes stage 1 (the injection mux) pass REF, SEL=0 the ring's feedback. REF's level moves the mux's
  delay by a few % while SEL=0 (docs/failures/ring-ref-level.md).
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
