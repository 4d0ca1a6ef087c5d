# Block interfaces: the electrical contract between the blocks

Ports are those of the block table (README); this page gives the levels and timing each block holds to its
neighbours, so that blocks designed side by side join. Figures here are design targets; measured figures are
in the datasheet with the run that made them.

## Supplies
VDD = 1.8 V +-5% (1.71 V at ss, 1.89 V at ff), VSS = 0 V. Temperature -40 to 125 C.

## Bias (mdll_bias -> VBN, VBP)
- Unit current I_u = 10 uA at tt (about +-30% over corners is accepted).
- VBN: the gate voltage at which sky130_fd_pr__nfet_01v8 w=2 l=1 (source at VSS) sinks I_u in saturation.
- VBP: the gate voltage at which sky130_fd_pr__pfet_01v8 w=4 l=1 (source at VDD) sources I_rep/7 in saturation,
  a seventh of a drive replica's current (nfet w=0.5 l=1 at full gate drive, the ring's fixed part): 6.9 uA
  at tt 27 C. It follows the ring's fixed part, not I_u, so that the DAC's span (its string is fed from VBP) is a
  fixed share of the ring's current at every corner and temperature (docs/attempts/lsb_q_n10-1.md).
- Consumers mirror it with m= or wider devices at l=1.
- EN=1 runs; EN=0 cuts every branch, pulls VBN to VSS and VBP to VDD (consumers then carry no current).
- Starts from all nodes at 0 V at every corner; settles within 200 ns of EN rising.

## DAC (mdll_dac: D4..D0 -> VCTRL)
- Binary code D4..D0 (D0 the LSB), 0/VDD levels from kit standard-cell buffers.
- VCTRL rises monotonically with the code: about 0.55 V at code 0 to 1.05 V at code 31 at tt.
- First-order RC filter (res_high_po and cap_mim_m3_1), pole 3 to 5 MHz: it smooths the delta-sigma
  modulator's LSB toggling at the 100 MHz reference rate.
- EN=0 gates the string current and isolates the filter capacitor, which holds VCTRL for a fast wake.
- Load: the ring's voltage-to-current stage, a few tens of fF and a DC current of about -1.7 to +1.0 uA
  (VCTRL up to about 26 mV over the DAC's tap at code 0, ss -40 C), through a switch that EN opens in standby so
  that the held VCTRL is not drained.

## Ring (mdll_ring)
- Higher VCTRL -> more current -> higher frequency. Band code B4..B0: 0 is the slowest band (all MIM switched
  in), 31 the fastest; bit Bi=1 switches out 2^i MIM units on each of the mux's and stage 2's outputs (and,
  through the generator, raises the DAC's gain in that band).
- The ring is lightly starved: its range (band 0 code 0 to band 31 code 31) is the band bank's; the DAC trims
  7-15% of a band's frequency over the corners (docs/bands.md, the six band runs of the plant's span), against band
  steps of 1.6-7.0%. Every stage and the mux are starved by 16 units a side (nfet w=2 l=0.5 / pfet w=4 l=0.5) from
  the ring's own generator: I_gen = I_rep + K(band)(VCTRL - vref)/(4 R_L) plus a fixed part that grows with the band.
- VCTRL: drives R_L = 3 x res_high_po w=0.35 l=58 (about 190 kOhm) into an nmos diode, through a transmission
  gate that EN opens in standby (open item: the gate closes as soon as EN rises, while the DAC's filter is still
  isolated by its hold timer, so the held VCTRL sags on wake: docs/failures/dac-wake-ring-load.md). DC load on VCTRL: -1.7 .. +1.0 uA over codes and corners (negative: current
  out of the ring's input at the low codes), a few tens of fF of gate and wire. Through the DAC's 18-36 kOhm
  output this raises VCTRL by up to about 26 mV at code 0 (a monotonic gain loss of a few %).
- VBP: feeds the ring's replica of the DAC's string (one unit pfet, vref = the DAC's code-16 level) and two
  one-unit sources of the V-to-I's diodes (pfet w=4 l=1); gate load only (about 50 fF).
- VBN: one nfet w=0.84 l=1 (0.42 I_u) on it adds a share of the bias unit to the ring's fixed part, 5-6 % of it
  at -40 C and 12-13 % at 125 C; the fixed part itself is a drive replica (nfet w=0.5 l=1, gate on EN), not a
  bias-unit mirror: the bias unit moves against the ring's needs over the corners
  (docs/failures/ring-bias-unit-corners.md).
- EN (the bias's enable, a port added to mdll_ring) gates the ring's generator: with EN=1 and RUN=0 the generator
  runs and the ring restarts at its settled frequency (first periods within 2% of the settled one at tt; with RUN
  gating it they were 60% long, docs/failures/ring-restart-generator.md). EN=0 (standby) leaves only the replica
  string's and the V-to-I sources' branches, which VBP (the bias off) cuts too.
- RUN=0 stops the ring at a fixed phase (n1 high, n2 low, RING high) after a whole phase (the mux's run latch).
  RUN rising with REF high restarts it at once through its feedback; RUN rising with REF low (the logic raises RUN
  on REF's falling edge) makes its first edge on REF's next rise (the mux's start through the reference).
- SEL (from the counter) and the mux's select latch: see below. With the select latch's own stacks, REF's level no
  longer moves the free-running ring's period (docs/failures/ring-mux-reference-level.md).
- RING is the feedback edge at the mux. In lock, REF's rising edge lines up with RING's rising edge.
- The ring's output RING loads: mdll_count CLK, mdll_tspc D and mdll_buf IN.

## SEL window (mdll_count -> mdll_ring SEL, and the mux's select latch)
Call t0 the RING rising edge, every N-th, that the reference edge lines up with, and T the ring period.
- SEL is the counter's state 10000 gated by INJ (INJ enters the counter): high from just after t0 - T (about
  350 ps at tt) to just after t0. It must be high at the RING falling edge before t0 (t0 - T/2): 163 ps of margin
  at 1.0 GHz, 288 ps at 0.8 GHz at tt (benches/count.sp).
- The mux's select latch opens on that RING falling edge while REF is still low, and closes once REF and RING are
  both high (or on a time-out of about 0.5 ns after RING's rise, or by its escape): its timing, not SEL's, sets the
  window at the mux. Measured capture range at tt, 1.0 GHz: -0.126 T to +0.5 T (docs/injection.md).
- The counter resets to state 11000, so after a restart the first window ends on the ring's N-th rising edge.
- DIV = RING / N clocks the logic. N1 N0 = 00, 01, 10 give N = 8, 9, 10. RSTB=0 resets the counter. The logic
  raises INJ and RUN on REF's falling edge.

## Window-hit sample (mdll_core's HIT: a second mdll_tspc)
- CLK = refi (the reference edge the mux and the quantizer see), D = the counter's SEL. HIT = 1 when SEL was high at
  REF's rising edge: the edge fell inside the window. Q holds for the whole reference period; it feeds the logic
  through a kit buffer (buf_2), like EARLY, and the logic reads it at the next REF rising edge.
- With the window on the reference SEL opens 0.56 to 0.73 ns before refi's rising edge and closes 0.25 to 0.44 ns
  after it (tt, N = 10, the 28 windows after the restart of benches/realign.py's run, commit 546c226; SEL opens about
  0.3 ns after the ring edge t0 - T and closes about 0.3 ns after the ring edge that the reference makes), so the
  sample sits far from both of SEL's edges; HIT agreed with SEL at all 36 reference edges of that run. A reference
  edge before SEL opens or after it has closed reads 0; with INJ = 0 SEL is low and HIT reads 0.
- The logic (rtl/mdll_winwatch.sv, in mdll_ctrl) counts misses while injection is on (CLOSE and TRACK, from the
  integrator's first sample) and, at the second in a row, restarts the ring: INJ low, RUN low for two reference
  cycles (cnt_rstb = RUN holds the counter in its reset state 11000), RUN high while REF is low (the ring's first edge
  on REF's rise, the counter's first window on the next reference edge), then the acquisition as after a wake
  (rtl/mdll_ctrl.sv, RE_INJOFF and RE_STOP). mdll_count is unchanged: its RSTB is the restart's reset. The third loss
  in a row with no close of the loop between (two restarts that could not hold the window: a ring out of the boost's
  and the capture's reach) starts again from the band search, as CTRL.recal does.
- What the window must hold for the watch to stay quiet: in lock and through an acquisition that captures, REF's
  rising edge inside SEL (SEL open from about 0.3 ns after the ring edge t0 - T to about 0.3 ns after the injected
  edge), at every sample. The logic bench's cold starts, wakes, standby and 1 % step never fire it (check_pins).
- Loads: about 2 fF on SEL (one near-minimum gate pair, mn1 0.42 + mp1 0.84 um) and about 5 fF on refi (3.6 um of
  gate), beside the mux's 35 fF.

## Phase quantizer (mdll_tspc)
- CLK = the core's buffered reference refi (the same edge the mux sees), D = RING. Q = 1 when RING was already
  high at REF's rising edge: the ring is early (too fast),
  so the integrator lowers the DAC code.
- Q holds for the whole reference period; it feeds the logic through a kit buffer.

## Logic (rtl/, co-simulated through d_cosim and Verilator)
- Clocked by REF (and DIV), never by the ring. Its outputs reach the analog pins through kit
  standard-cell buffers (sky130_fd_sc_hd__buf_2), never straight from a bridge.
