# The loop's delay: DAC code steps at a reference edge (benches/codestep.py)

The bang-bang loop is a gain behind a delay: the quantizer's sample, the logic's registers, the DAC code, the DAC's
RC filter and the ring's current generator. This page gives that delay, measured: the logic's part from the RTL,
the analog part from the code-step bench on the transistors, and which part sets it.

## What the bench does

`signoff sim signoff/mdll.toml codestep --corner C --at nsel=10` (`make codestep CORNER=C`), a design bench of
signoff/mdll.toml that no locked row names. The whole analog core in transistors (circuits/mdll_core.sp with the six
leaf cells; mdll_ring the drawn layout's merged extraction, build/extracted/mdll_ring.merged.spice, every other cell
its schematic), open loop as the injection bench builds it: static logic levels through kit buffers, injection off,
N = 10, the band and lock code that the loop bench's preset search (loop.find_presets) gives for 1.0 GHz. The ring
starts at 1 ns from its stopped phase on an operating point at the step's first code. The DAC's code bits come from
sources through kit buffers (sky130_fd_sc_hd__buf_2, as the logic's output cells) that all switch 0.15 ns after one
REF rising edge at the core's pin (52.05 ns), as the logic's output register changes them. Steps, one deck each:
one LSB up and down at the lock code (14 to 15 and back when the lock code lies between 15 and 16), and the 15/16
carry both ways (every bit changes).

Two things that are not the step are taken out (docs/failures/codestep-drift-and-beat.md):
- the ring's own start-up drift (its ten-cycle mean still falls by about 1 ps over the 30 ns before the step): each
  start code's deck also runs with no step (a still run), and every series is the stepped run's less the still
  run's, zero before the step to 1.5 fs;
- the reference's beat: a REF edge moves the ring period it falls in by a few ps, and the ring's ten cycles
  (10.07 ns) beat against the 10 ns reference in some 150 ns, so the ten-cycle mean wanders by +-0.3 ps (5 % of a
  step). The reference stops after the step's edge and the falling edge after it, in both runs.

Each step prints the ring's period cycle by cycle from the step's edge (with the still run's and the difference),
the mean period in each reference cycle, and (benches/codestep.py step_figures, tests/test_codestep.py): the first
effect (the ten-cycle mean period leaving its value by 5 % of the step, either way), the ring's 63 % point, VCTRL's
own 63 % point (a one-period mean: the DAC's share, its switches and filter), na's (the generator's V-to-I diode
node) and VCP1's, the generator's share (ring 63 % less VCTRL 63 %), and the largest move the wrong way before the
63 % point of VCTRL and of the period. A reference cycle is 10 ns. The DAC alone, on a copy of the ring's V-to-I
input, has its own bench (benches/dacstep.py, below).

## The logic's part (rtl/)

From the sample to the DAC code: **one REF cycle**. The quantizer samples at REF edge k; the logic takes the sample
at edge k + 1, where the integrator updates and, since mdll_dsm acts on the integrator's next value (docs/logic.md,
"The delta-sigma on the integrator's next value"), the DAC code changes at the same edge, from one output register.
Until commit 4a65497 the modulator's code was a register behind the integrator's: two REF cycles.

## Figures

Bench figures (extracted ring; every other cell its schematic) from the runs below, with this tree's DAC
(circuits/mdll_dac.sp: one transmission gate per tap behind a deglitched predecoder, a two-pole filter; docs/attempts/
loop-delay-2.md); in brackets the one-pole DAC's figures of commit 15291e2 (five-level switch tree, 14 kOhm into
1 pF; docs/attempts/loop-delay-1.md). Times are from the step's REF edge at the core's pin; a reference cycle is
10 ns. "first" is the ten-cycle mean period's first move of 5 % of the step; "VCTRL first" the same for VCTRL; "gen"
is ring 63 % less VCTRL 63 %, the current generator's share (the V-to-I's na node, VCP1 and the starve mirrors);
"DAC share" is VCTRL 63 % over ring 63 %. "Loop" is the whole loop's delay from the sample to the ring's 63 %: the
RTL's one REF cycle plus the code's.

| corner | step | period (ps) | first, ns (cycles) | VCTRL first, ns | **VCTRL 63 %, ns** (before) | na 63 %, ns | VCP1 63 %, ns | **ring 63 %, ns (cycles)** (before) | gen, ns | DAC share | VCTRL wrong way, mV | period wrong way, ps | **loop, cycles** (before) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | up 14->15 (band 26) | 1007.55 -> 1000.39 | 13.9 (1.39) | 3.96 | **23.2** (27.6) | 43.4 | 45.4 | **47.4 (4.74)** (51.9) | 24.1 | 49 % | 0.08 | 0.000 | **5.74** (6.19) |
| tt | down 15->14 (band 26) | 1000.20 -> 1007.36 | 13.8 (1.38) | 3.76 | **23.2** (27.4) | 43.5 | 45.5 | **48.0 (4.80)** (53.3) | 24.8 | 48 % | 0.00 | 0.000 | **5.80** (6.33) |
| tt | carry_up 15->16 (band 26) | 1000.20 -> 993.34 | 13.8 (1.38) | 4.03 | **23.7** (70.2) | 44.1 | 45.8 | **48.0 (4.80)** (95.8) | 24.2 | 49 % | 0.09 | 0.001 | **5.80** (10.58) |
| tt | carry_down 16->15 (band 26) | 993.22 -> 1000.07 | 13.9 (1.39) | 3.82 | **23.7** (64.6) | 43.9 | 45.9 | **48.6 (4.86)** (91.2) | 24.9 | 49 % | 0.00 | 0.009 | **5.86** (10.12) |
| ss | up 16->17 (band 31) | 1000.31 -> 992.02 | 20.0 (2.00) | 6.16 | **36.4** (48.3) | 61.0 | 63.1 | **65.9 (6.59)** (77.3) | 29.5 | 55 % | 0.00 | 0.000 | **7.59** (8.73) |
| ss | down 17->16 (band 31) | 992.01 -> 1000.30 | 20.0 (2.00) | 5.83 | **35.7** (48.6) | 60.5 | 63.0 | **66.3 (6.63)** (79.5) | 30.6 | 54 % | 0.03 | 0.009 | **7.63** (8.95) |
| ss | carry_up 15->16 (band 31) | 1009.34 -> 1000.45 | 20.3 (2.03) | 6.22 | **36.5** (108.6) | 61.4 | 63.5 | **66.2 (6.62)** (138.2) | 29.7 | 55 % | 0.00 | 0.000 | **7.62** (14.82) |
| ss | carry_down 16->15 (band 31) | 1000.31 -> 1009.19 | 20.2 (2.02) | 5.86 | **35.8** (103.8) | 60.7 | 63.2 | **67.2 (6.72)** (136.0) | 31.4 | 53 % | 0.02 | 0.002 | **7.72** (14.60) |
| ff | up 13->14 (band 15) | 999.90 -> 996.07 | 9.8 (0.98) | 2.76 | **15.8** (18.4) | 32.3 | 34.0 | **35.8 (3.58)** (38.8) | 20.0 | 44 % | 0.15 | 0.000 | **4.58** (4.88) |
| ff | down 14->13 (band 15) | 995.67 -> 999.50 | 9.9 (0.99) | 2.53 | **16.2** (18.1) | 32.7 | 34.4 | **36.7 (3.67)** (39.2) | 20.5 | 44 % | 0.00 | 0.001 | **4.67** (4.92) |
| ff | carry_up 15->16 (band 15) | 992.55 -> 988.92 | 9.6 (0.96) | 2.80 | **16.2** (46.6) | 32.7 | 34.3 | **36.3 (3.63)** (68.0) | 20.1 | 45 % | 0.16 | 0.000 | **4.63** (7.80) |
| ff | carry_down 16->15 (band 15) | 988.94 -> 992.57 | 9.7 (0.97) | 2.55 | **16.6** (43.5) | 33.1 | 34.6 | **36.9 (3.69)** (65.4) | 20.3 | 45 % | 0.00 | 0.000 | **4.69** (7.54) |

Per corner, the delay from the code's change to the ring's 63 % and the whole loop's (sample to ring's 63 %), against
the target of at most 5 reference cycles for the whole loop at tt:

| corner | code to ring 63 %, one-LSB steps (cycles) | whole loop, one-LSB steps (cycles) | across the 15/16 carry: code to 63 % (up / down), whole loop | one-pole DAC (commit 15291e2): one-LSB steps; carry | target at tt |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C; band 26) | 4.74 (up), 4.80 (down) | **5.74, 5.80** | 4.80 / 4.86; 5.80 / 5.86 | 5.19, 5.33; 9.58 / 9.12 | at most 5: **missed** on this ring |
| ss (1.71 V, 125 C; band 31) | 6.59 (up), 6.63 (down) | **7.59, 7.63** | 6.62 / 6.72; 7.62 / 7.72 | 7.73, 7.95; 13.82 / 13.60 | (tt only) |
| ff (1.89 V, -40 C; band 15) | 3.58 (up), 3.67 (down) | **4.58, 4.67** | 3.63 / 3.69; 4.63 / 4.69 | 3.88, 3.92; 6.80 / 6.54 | (tt only) |

At tt the whole loop's delay is 5.74 to 5.80 reference cycles for a one-LSB step (6.19 to 6.33 with the one-pole
DAC) and 5.80 to 5.86 across the 15/16 carry (10.12 to 10.58): the target of at most 5 is **missed** on this ring,
by the generator's share (below); the DAC's part of the miss is gone in the estimate with a faster generator.

The single periods from the tt up step's record (the stepped run, the still run, their difference; cycle 49 is the
first that starts after the step's edge): cycles 49-53 read 1010.8-1011.2 ps in both runs (the counter's 5-and-5
pattern: the other five read 1003.7-1004.1), the difference within +-0.03 ps; from cycle 55 (6.8 ns) it grows
steadily: -0.03, -0.06, -0.09, -0.12, -0.17, -0.21 ps at 11.8 ns, -0.87 ps at 18.8 ns, -1.18 ps at 20.8 ns, -1.96
ps at 26.8 ns, of a 7.16 ps step. The mean period in each reference cycle from the edge (the stepped run, which also
carries the reference's stop: the still run's period falls by some 4 ps within 20 ns of it, both runs alike):
1007.40, 1003.17, 1001.87, 1000.40, 999.14, 998.22, 997.54, 997.06, 996.75, 996.52 ps over the first ten cycles.

## The DAC alone (benches/dacstep.py)

`signoff sim signoff/mdll.toml dacstep --corner C`: mdll_dac and mdll_bias as in the core, the code bits from
sources through 1 kOhm and kit buf_2 cells, VCTRL on a copy of the ring's own V-to-I input (every element of
circuits/mdll_ring.sp on vcs, la1, la2 and na: the EN gate, R_L, the diode with its VBP source and its copies'
gates, the copies' drains on VDD), one deck a case from the operating point at its first code. It reads the
dither's ripple (the code toggling k, k + 1 every reference cycle: the 50 MHz square wave of one LSB at a code
fraction of one half; VCTRL peak to peak over 100 ns), a single one-cycle pulse of one LSB, one-LSB steps at the
corner's lock code and the 15/16 carry both ways (VCTRL's 63 % from the sources' edge, its wrong-way move, VCTRL's
and TOUT's excursion outside their start and final levels, the pins' skew across the carry). Its tests:
tests/test_dacstep.py. The two-pole filter behind the one-gate-a-tap decoder, on the bias before the drive-replica VBP
(the string's levels then 0.55-1.05 V at tt), the one-pole DAC's (commit 15291e2, the same bench) in brackets; this
tree's two-level matrix is in The serpentine two-level DAC, below:

| corner | VCTRL 63 %, one LSB, ns | VCTRL 63 %, 15/16 carry, ns | VCTRL wrong way at the carry, mV | TOUT outside its levels at the carry, mV | ripple, k/k+1 every 10 ns, k = 0, lock code, 30, mV | one-cycle pulse at code 0, mV | levels at codes 0 and 30, mV |
|---|---|---|---|---|---|---|---|
| tt | 23.1 (27.2-27.5) | 23.6 (64.4-70.0) | 0.11 (14.0-16.5) | 2.3-3.8 (57 before its 63 %) | 3.80, 2.80, 1.74 (4.35, 3.67, 2.50) | 6.75 (6.16) | 551.9, 1014.7 (552.3, 1008.1) |
| ss | 35.6-36.3 (48.0-48.3) | 35.7-36.4 (103.1-107.8) | 0.03 (15.8-16.0) | 3.0-6.9 (65-79) | 2.72, 1.72, 1.91 (3.45, 2.50, 3.42) | 5.79 (5.29) | 645.1, 1191.3 (645.3, 1187.7) |
| ff | 15.7-16.0 (17.9-18.3) | 16.1-16.5 (43.4-46.4) | 0.24 (13.6-14.6) | 2.7-5.6 (87-88) | 4.91, 3.95, 2.94 (5.04, 4.34, 3.98) | 7.54 (6.69) | 478.8, 880.7 (479.2, 879.7) |

The lock codes are 14 (tt), 16 (ss) and 13 (ff). The tt row is the bench's run on that tree (`signoff sim
signoff/mdll.toml dacstep --corner tt`, 181 s); the ss and ff rows are from its run on the same netlist before its
toggle count was fixed (docs/failures/dacstep-ripple-after-toggling.md), the ripple read over 200-300 ns of those
records (194 and 196 s); the one-pole figures from its runs on commit 15291e2's netlist (199, 194 and 210 s). The
mean delay (the integral of one less the normalised response) of VCTRL on the code-step bench's tt up step is
23.1 ns, as its 63 % point (a one-pole filter's is its time constant, 27.5 ns); the second pole delays the first
effect instead (VCTRL's 5 % at 3.8-4.0 ns, 1.3-1.6 before), and the ring's first 5 % comes at 13.8-13.9 ns (11.4-11.7).

So the DAC's filter share falls by 4.2 ns at tt, 12 ns at ss and 2 ns at ff, its ripple at 50 MHz is at or under
the one-pole filter's at every code and corner (the tightest, ff at code 0/1, 4.91 against 5.04 mV), and the carry
is a one-LSB step. The price is a single one-cycle pulse of one LSB (the dither at a small code fraction), which
moves VCTRL by 6.75 mV at tt, code 0 (6.16) and 7.54 mV at ff (6.69): its peak follows the total capacitance and
the delay. The reasons for the sizes are in circuits/mdll_dac.sp's header.

## Which part sets it

The split at tt, one-LSB steps (code to the ring's 63 %, 47.4 and 48.0 ns):

- **The DAC** (its tap switch and two-pole filter): VCTRL's own 63 % at 23.2 ns, 49 % of the delay (27.4-27.6 ns
  and 52 % with the one-pole DAC). On the DAC's own bench at the same codes 23.1 ns, so the ring's input does not
  slow it.
- **The generator's V-to-I diode node na** (circuits/mdll_ring.sp, unchanged here): na's 63 % comes 20.2 ns after
  VCTRL's (43.4-43.5 ns); on this VCTRL's measured response, a single first-order pole of 17.6-17.7 ns gives na's
  63 % to 0.1 ns. Its causes and what would bring it down are in docs/attempts/loop-delay-1.md and the previous
  version of this page (the diode's current, its copies' gate area, the band legs' gates).
- **VCP1 and the starve mirrors**: 2.0 ns (VCP1's 63 % at 45.4-45.5 ns) and 2.0-2.5 ns more.

The generator's share (ring 63 % less VCTRL 63 %) is 24.1-24.9 ns at tt, 29.5-31.4 ns at ss and 20.0-20.5 ns at ff (24.3-26.6,
29.0-32.1 and 20.3-21.9 ns with the one-pole DAC): the DAC's change moves only its own share.

## The merged estimate

With the generator's na pole brought down (a change of circuits/mdll_ring.sp not in this tree), the delay is
estimated from this run's own records: VCTRL's measured response (the stepped run less the still run), through a
first-order pole for na, plus the run's own lag from na's 63 % to the ring's (3.9-4.7 ns at tt: VCP1 and the
mirrors). With the pole at 17.6-17.7 ns this reproduces the run's ring 63 % to 0.1 ns.

| corner | step | na pole fitted to the run, ns | lag na to ring, ns | ring 63 % measured, ns (whole loop, cycles) | estimate, na pole 8 ns: ring 63 %, ns (whole loop, cycles) | na pole 4 ns (whole loop, cycles) |
|---|---|---|---|---|---|---|
| tt | up | 17.6 | 4.0 | 47.4 (5.74) | 36.5 (**4.65**) | 31.6 (4.16) |
| tt | down | 17.7 | 4.5 | 48.0 (5.80) | 37.0 (**4.70**) | 32.2 (4.22) |
| tt | carry_up | 17.7 | 3.9 | 48.0 (5.80) | 36.9 (**4.69**) | 32.0 (4.20) |
| tt | carry_down | 17.6 | 4.7 | 48.6 (5.86) | 37.7 (**4.77**) | 32.9 (4.29) |
| ss | up | 21.3 | 4.9 | 65.9 (7.59) | 50.3 (**6.03**) | 45.5 (5.55) |
| ss | down | 21.4 | 5.8 | 66.3 (7.63) | 50.6 (**6.06**) | 45.8 (5.58) |
| ss | carry_up | 21.5 | 4.8 | 66.2 (7.62) | 50.4 (**6.04**) | 45.6 (5.56) |
| ss | carry_down | 21.5 | 6.5 | 67.2 (7.72) | 51.4 (**6.14**) | 46.6 (5.66) |
| ff | up | 14.5 | 3.5 | 35.8 (4.58) | 28.6 (**3.86**) | 23.9 (3.39) |
| ff | down | 14.7 | 4.0 | 36.7 (4.67) | 29.5 (**3.95**) | 24.7 (3.47) |
| ff | carry_up | 14.4 | 3.6 | 36.3 (4.63) | 29.2 (**3.92**) | 24.4 (3.44) |
| ff | carry_down | 14.6 | 3.8 | 36.9 (4.69) | 29.7 (**3.97**) | 25.0 (3.50) |

So with the na pole at 8 ns the whole loop at tt is estimated at 4.65-4.77 cycles, the target met (6.03-6.14 at ss,
3.86-3.97 at ff); with the one-pole
DAC and the same generator it would be about 5.06 (two ideal poles, 27.5 and 8 ns: 36.7 ns to 63 %, plus the 4 ns
lag and the RTL's cycle). An estimate, not a simulation of a merged netlist.

## The 15/16 carry

Every bit changes (01111 to 10000). At the core's pins the code bits from the kit buffers still change some 20 ps
apart (D4 crosses 20.4 ps before D0 at tt, the DAC's own bench), so the code on the pins passes through 31 for
those 20 ps both ways. Inside the DAC that never reaches a tap: each predecoded line turns on only after two
long-channel inverter delays and off at once, so the old tap's gate opens first and the new tap's closes a delay
later, with no tap selected in between (TOUT held by its own capacitance). The tap switches are one gate per tap,
so no internal node swings by more than an LSB. On the code-step bench VCTRL moves 0.09 mV the wrong way at most
across the carry at tt (16.5 and 14.0 mV with the five-level tree), the period 0.001-0.009 ps (4.2 and 3.2 ps), and
the carry's ring 63 % (4.80-4.86 cycles) is that of a one-LSB step. At ss VCTRL moves 0.02 mV the wrong way at most across the carry (16.0 and 15.8 mV before), the period 0.000-0.002 ps (5.6 and 4.5 ps), the carry's 63 % at 6.62-6.72 cycles (13.6-13.8); at ff 0.16 mV (14.6 and 13.6 mV), 0.000 ps (2.0 and 1.65 ps), 3.63-3.69 cycles (6.54-6.80). The old dip's cause is in
docs/failures/dac-major-carry-dip.md.

## The merged plant at tt (commit 8455de0)

`signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10` at commit 8455de0 (the plant's generator of
docs/attempts/lsb_q_n10-1.md, its bias, and the two-pole DAC above; the drawn ring extracted, the bench's own preset
search: band 25, lock code between 16 and 17), one ngspice thread beside six to ten other simulations, 1681 CPU s:

| step | VCTRL 63 % (ns) | generator, ring 63 % - VCTRL 63 % (ns) | code to ring 63 % (cycles) | whole loop (cycles) | VCTRL the wrong way (mV) |
|---|---|---|---|---|---|
| one LSB up | 21.15 | 8.45 | 2.96 | 3.96 | 0.098 |
| one LSB down | 22.00 | 8.77 | 3.08 | 4.08 | 0.0003 |
| 15/16 carry up | 20.80 | 8.74 | 2.95 | 3.95 | 0.105 |
| 15/16 carry down | 21.88 | 8.80 | 3.07 | 4.07 | 0.00003 |

The whole loop's delay from a sample to the ring's 63 % is 3.95-4.08 reference cycles at tt: the target of at most
5 is met on the merged plant (the generator's share 8.4-8.8 ns against 24.1-24.9 ns on the old generator; the
estimate of The merged estimate above, 4.65-4.77 cycles with an 8 ns pole, was pessimistic by about 0.7 cycle).

## The merged plant at ss and ff (commit c7075bf)

`signoff sim signoff/mdll.toml codestep --corner C --at nsel=10 --out build/signoff/codestep_C` at commit c7075bf
(the circuits of 8455de0 above; drawn ring extracted, the bench's own preset search), ss and ff started together at
16:17 UTC on 22 December beside four one-thread loop runs and, from 16:37, the clean-clone CI run of 3cb9dea:

| corner | presets | step | VCTRL 63 % (ns) | generator (ns) | code to ring 63 % (cycles) | whole loop (cycles) | VCTRL the wrong way (mV) |
|---|---|---|---|---|---|---|---|
| ss | band 31, lock code 15.49 | one LSB up | 27.18 | 11.65 | 3.88 | 4.88 | 0.076 |
| ss | | one LSB down | 29.01 | 15.01 | 4.40 | 5.40 | 0.0004 |
| ss | | 15/16 carry up | 27.31 | 12.59 | 3.99 | 4.99 | 0.080 |
| ss | | 15/16 carry down | 29.56 | 15.63 | 4.52 | 5.52 | 0.0001 |
| ff | band 13, lock code 16.64 | one LSB up | 16.06 | 6.10 | 2.22 | 3.22 | 0.120 |
| ff | | one LSB down | 16.33 | 6.06 | 2.24 | 3.24 | 0.0003 |
| ff | | 15/16 carry up | 15.82 | 5.44 | 2.13 | 3.13 | 0.139 |
| ff | | 15/16 carry down | 16.19 | 5.79 | 2.20 | 3.20 | 0 |

The whole loop's delay on the merged plant: 3.13-3.24 reference cycles at ff, 3.95-4.08 at tt, 4.88-5.52 at ss
(the target of at most 5 is tt's; on the old generator ss took 7.59-7.72 and ff 4.58-4.69, commit 4c80a0b). At ss
the down steps are the slow ones (the generator's share 15.0-15.6 ns against 11.7-12.6 up). VCTRL moves the wrong way
by 0.14 mV at most at the carry, at every corner. Wall time: 38 minutes at ss (2294 CPU s) and 43 at ff (2633 CPU s),
beside the other simulations named above.

## The serpentine two-level DAC (the working tree after commit 8d86dab)

circuits/mdll_dac.sp now switches the string through two levels (a column gate from each tap to its group's node, a
row gate from each of the eight group nodes to TOUT, the columns in serpentine order so that every code step
switches one level only: its header, and docs/attempts/ci_time-5.md), 259 transistors against the one-gate-a-tap
decoder's 451. The DAC alone, `signoff sim signoff/mdll.toml dacstep --corner C` on that tree and on commit 8d86dab
(the one-gate-a-tap decoder) the same day, in brackets:

| corner | VCTRL 63 %, one LSB up / down, ns | 15/16 carry up / down, ns | first 5 %, ns | VCTRL the wrong way, mV | TOUT outside its levels, one LSB / carry, mV | ripple k/k+1, k = 0, lock code, 30, mV | one-cycle pulse, code 0, mV | bench CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 20.25 / 20.12 (20.00 / 20.93) | 20.59 / 20.84 (20.13 / 21.25) | 2.27-2.63 (3.21-3.35) | 0.105 (0.129) | 1.6-1.7 / 5.6-12.0 (3.2-5.5 / 3.8-4.8) | 2.68, 2.11, 1.51 (2.84, 2.21, 1.67) | 4.69 (5.09) | 108.3 (185.4) |
| ss | 28.03 / 27.90 (27.06 / 28.90) | 27.92 / 28.24 (26.53 / 28.83) | 3.11-3.49 (4.05-4.84) | 0.071 (0.091) | 1.3-2.2 / 4.3-9.4 (3.5-5.0 / 4.2-4.9) | 1.34, 1.08, 0.83 (1.51, 1.14, 0.92) | 2.75 (3.25) | 105.8 (177.4) |
| ff | 14.73 / 14.75 (14.89 / 15.26) | 15.35 / 15.42 (15.28 / 15.67) | 1.66-2.05 (2.36-2.61) | 0.148 (0.221) | 1.5-2.4 / 6.2-14.6 (3.1-5.8 / 2.7-5.3) | 5.01, 3.95, 2.26 (5.16, 4.08, 2.84) | 7.61 (7.93) | 113.1 (190.1) |

(bench CPU: the bench's bench_cpu.txt; each side's three corners run side by side, beside the other DAC benches.) The four steps' 63 % times lie within 0.7 ns of each other at tt (1.3 ns before), the
ripple and the one-cycle pulse are lower at every code and corner, and VCTRL's wrong-way move is smaller. TOUT, before
the filter, moves further at the carry: there the off-going row gate's channel charge lands on TOUT before the new row
gate closes (a scratch copy of the carry-up deck with every row line saved: the other six rows' lines rise by 30 mV
at most, so no other group's node reaches TOUT).

The loop's delay on this DAC, `signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10 --out
build/signoff/codestep_tt` on the same tree (presets: band 25, lock code 16.05), one thread beside a loop run and two
injection runs for its first 7 minutes, 21 min 18 s wall, 1274 CPU s (1681 for commit 8455de0):

| step | VCTRL 63 % (ns) | generator, ring 63 % - VCTRL 63 % (ns) | code to ring 63 % (cycles) | whole loop (cycles) | VCTRL the wrong way (mV) |
|---|---|---|---|---|---|
| one LSB up | 21.35 | 8.37 | 2.97 | 3.97 | 0.0004 |
| one LSB down | 21.22 | 8.71 | 2.99 | 3.99 | 0.0003 |
| 15/16 carry up | 21.26 | 8.16 | 2.94 | 3.94 | 0.063 |
| 15/16 carry down | 21.51 | 8.63 | 3.01 | 4.01 | 0.0003 |

The whole loop: 3.94-4.01 reference cycles at tt (3.95-4.08 with the one-gate-a-tap decoder, The merged plant at tt
above); ss and ff were not rerun with this DAC.

## Runs

All on the drawn ring's merged extraction (build/extracted/mdll_ring.merged.spice, made by `make extracted` from the
layout of this tree, the tree's layout/ring.py and ring circuits, unchanged from commit 15291e2; the other cells
their schematics with their estimated wire loads), the bench of commit 15291e2, this tree's circuits/mdll_dac.sp,
the corners one after another, one ngspice thread each, beside other simulations on the machine. The presets are
those the bench's own preset search gave with the one-pole DAC (docs/attempts/loop-delay-1.md: band 26, lock code
15.44 at tt; band 31, 16.65 at ss; band 15, 13.93 at ff), given to each run: the DAC's levels at these codes moved by
under 1 mV (tt, ff) and 4.3 mV (ss, code 16) with this DAC.

| corner | command | wall | CPU |
|---|---|---|---|
| tt | `CODESTEP_PRESET=26,15 signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10 --out build/signoff/codestep_tt` | 30 min 7 s | 1800 s |
| ss | `CODESTEP_PRESET=31,16 signoff sim signoff/mdll.toml codestep --corner ss --at nsel=10 --out build/signoff/codestep_ss` | 26 min 35 s | 1582 s |
| ff | `CODESTEP_PRESET=15,13 signoff sim signoff/mdll.toml codestep --corner ff --at nsel=10 --out build/signoff/codestep_ff` | 32 min 15 s | 1933 s |

Seven decks a corner at tt and ss (three still runs and four steps), eight at ff, each 402 ns at a largest step of
T/53 (18.87 ps at 1 GHz). The final levels are the difference's mean over the run's last 100 ns (250-350 ns after the
step). The DAC-step bench: 181 s at tt on this tree (docs above). Not run: other temperatures, N = 8 and 9, other bands, the schematic ring,
the band bench with this DAC (a run at ff -40 C was stopped after 256 s unfinished: the bench runs two decks side by side).
