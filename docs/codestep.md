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
own 63 % point (a one-period mean: the DAC filter's share), na's (the generator's V-to-I diode node) and VCP1's,
and the largest move the wrong way before the 63 % point of VCTRL and of the period. A reference cycle is 10 ns.

## The logic's part (rtl/)

From the sample to the DAC code: **one REF cycle**. The quantizer samples at REF edge k; the logic takes the sample
at edge k + 1, where the integrator updates and, since mdll_dsm acts on the integrator's next value (docs/logic.md,
"The delta-sigma on the integrator's next value"), the DAC code changes at the same edge, from one output register.
Until commit 4a65497 the modulator's code was a register behind the integrator's: two REF cycles.

## Figures

Bench figures (extracted ring; every other cell its schematic) from the runs below. Times are from the step's REF
edge at the core's pin; a reference cycle is 10 ns. "first" is the ten-cycle mean period's first move of 5 % of the
step; "VCTRL first" the same for VCTRL; "gen" is ring 63 % less VCTRL 63 %, the current generator's share (the
V-to-I's na node, VCP1 and the starve mirrors). "Loop" is the whole loop's delay from the sample to the ring's
63 %: the RTL's one REF cycle plus the code's.

| corner | step | period (ps) | first, ns (cycles) | VCTRL first, ns | VCTRL 63 %, ns | na 63 %, ns | VCP1 63 %, ns | **ring 63 %, ns (cycles)** | gen, ns | VCTRL wrong way, mV at ns | period wrong way, ps at ns | loop, cycles |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | up 14->15 (band 26) | 1007.76 -> 1000.65 | 11.4 (1.14) | 1.48 | 27.6 | 48.2 | 50.3 | **51.9 (5.19)** | 24.3 | 0.0 | 0.00 | 6.19 |
| tt | down 15->14 (band 26) | 1000.47 -> 1007.57 | 11.7 (1.17) | 1.63 | 27.4 | 48.2 | 50.3 | **53.3 (5.33)** | 25.9 | 0.0 | 0.00 | 6.33 |
| tt | carry_up 15->16 (band 26) | 1000.47 -> 993.68 | 6.1 (0.61) | 0.63 | 70.2 | 92.3 | 93.8 | **95.8 (9.58)** | 25.7 | 16.5 at 9.45 | 4.25 at 28.35 | 10.58 |
| tt | carry_down 16->15 (band 26) | 993.53 -> 1000.31 | 6.7 (0.67) | 0.68 | 64.6 | 86.6 | 88.4 | **91.2 (9.12)** | 26.6 | 14.0 at 9.07 | 3.23 at 26.71 | 10.12 |
| ss | up 16->17 (band 31) | 1002.42 -> 994.09 | 16.9 (1.69) | 2.55 | 48.3 | 72.8 | 74.9 | **77.3 (7.73)** | 29.0 | 0.0 | 0.00 | 8.73 |
| ss | down 17->16 (band 31) | 993.47 -> 1001.78 | 17.3 (1.73) | 2.64 | 48.6 | 73.4 | 75.9 | **79.5 (7.95)** | 30.9 | 0.0 | 0.00 | 8.95 |
| ss | carry_up 15->16 (band 31) | 1011.32 -> 1002.50 | 10.2 (1.02) | 1.08 | 108.6 | 133.5 | 135.4 | **138.2 (13.82)** | 29.6 | 16.0 at 14.63 | 5.62 at 38.37 | 14.82 |
| ss | carry_down 16->15 (band 31) | 1002.42 -> 1011.23 | 10.0 (1.00) | 0.90 | 103.8 | 129.2 | 131.3 | **136.0 (13.60)** | 32.1 | 15.8 at 12.58 | 4.51 at 37.40 | 14.60 |
| ff | up 13->14 (band 15) | 999.86 -> 996.04 | 8.6 (0.86) | 1.28 | 18.4 | 35.4 | 37.1 | **38.8 (3.88)** | 20.3 | 0.0 | 0.00 | 4.88 |
| ff | down 14->13 (band 15) | 995.62 -> 999.44 | 8.6 (0.86) | 1.02 | 18.1 | 35.1 | 36.8 | **39.2 (3.92)** | 21.1 | 0.0 | 0.00 | 4.92 |
| ff | carry_up 15->16 (band 15) | 992.53 -> 988.90 | 3.7 (0.37) | 0.35 | 46.6 | 65.2 | 66.6 | **68.0 (6.80)** | 21.4 | 14.6 at 6.38 | 2.00 at 18.74 | 7.80 |
| ff | carry_down 16->15 (band 15) | 988.93 -> 992.55 | 4.0 (0.40) | 0.41 | 43.5 | 62.1 | 63.5 | **65.4 (6.54)** | 21.9 | 13.6 at 5.91 | 1.65 at 20.42 | 7.54 |

Per corner, the delay from the code's change to the ring's 63 % and the whole loop's (sample to ring's 63 %), against
the target of at most 5 reference cycles for the whole loop at tt:

| corner | code to ring 63 %, one-LSB steps (cycles) | whole loop, one-LSB steps (cycles) | across the 15/16 carry: code to 63 %, whole loop | target at tt |
|---|---|---|---|---|
| tt (1.8 V, 27 C; band 26) | 5.19 (up), 5.33 (down) | **6.19, 6.33** | 9.58 / 9.12 (up / down); 10.58 / 10.12 | at most 5: **missed** |
| ss (1.71 V, 125 C; band 31) | 7.73, 7.95 | 8.73, 8.95 | 13.82 / 13.60; 14.82 / 14.60 | (tt only) |
| ff (1.89 V, -40 C; band 15) | 3.88, 3.92 | 4.88, 4.92 | 6.80 / 6.54; 7.80 / 7.54 | (tt only) |

At tt the whole loop's delay is 6.2 to 6.3 reference cycles for a one-LSB step (7.2 to 7.3 with the modulator's
register that the RTL had until commit 4a65497), against the target of at most 5: **missed**, by the analog path.
Across the 15/16 carry it is 10.1 to 10.6 cycles. The RTL's one cycle is the least a sampled loop can have (the
sample taken at edge k cannot move the code before edge k + 1), so the rest of the target lies in the filter and
the generator (docs/attempts/loop-delay-1.md).

The single periods from the tt up step's record (the stepped run, the still run, their difference; cycle 49 is the
first that starts after the step's edge): cycles 49-53 read 1011.3-1011.4 ps in both runs (the counter's 5-and-5
pattern: the other five read 1003.9-1004.2), the difference -0.02 to -0.06 ps; from cycle 55 (6.8 ns) it grows
steadily: -0.10, -0.14, -0.18, -0.25, -0.34, -0.40 ps at 11.8 ns, -0.98 ps at 18.8 ns, -1.35 ps at 20.8 ns, of a
7.11 ps step. The mean period in each reference cycle from the edge (the stepped run, which also carries the
reference's stop: the still run's period falls by some 4 ps within 20 ns of it, both runs alike): 1007.56, 1003.19,
1001.99, 1000.78, 999.74, 998.94, 998.30, 997.81, 997.43, 997.16 ps over the first ten cycles.

## Which part sets it

The split at tt, one-LSB steps (code to the ring's 63 %, 51.9 and 53.3 ns):

- **The DAC's filter**: VCTRL's own 63 % at 27.4-27.6 ns, 2.7 cycles, about 52 % of the delay. This is the
  filter at codes 14-15 with a one-LSB step (the tap and switch resistance of the tree into the 14 kOhm and 1 pF of
  circuits/mdll_dac.sp); the DAC-filter bench's 51 ns at tt is a fitted 10-90 % time constant of its step from code 16
  to 30, where the switch resistance near 1 V is higher. At ss (codes 16-17, 125 C) it is 48.3-48.6 ns.
- **The generator's V-to-I diode node na** (circuits/mdll_ring.sp: VCTRL through R_L = 3 res_high_po units,
  about 610 kOhm, into the nmos diode xda, w=2 l=1, fed also by a quarter-unit VBP source): na's 63 % comes
  20.5-20.9 ns after VCTRL's (48.2 ns), about 39 % of the delay. Its capacitance is the diode's and its copies'
  gates: the K0 copies xma (22 x w=2 l=1), the five band legs xka0..xka4 (31 x w=1.5 l=1, on na whatever the
  band code: their switches are in the drains) and the top leg xkat (5 x w=3 l=1), some 108 um^2 of gate, about
  0.9-1 pF; its resistance the diode's 1/gm (some 20 kOhm at the diode's 2.5-3 uA, in moderate inversion) in
  parallel with R_L. nb and its copies (the vref side, through the pmos diode VCQ) do not move in a code step.
- **VCP1** (the 28-unit pmos diode that sums the fixed and DAC parts) and **the starve mirrors** (VCN, VCP):
  2.0-2.1 ns (VCP1's 63 % at 50.3 ns) and 1.6-3.0 ns more, about 8 %.

So the filter's RC and the na/nb diodes with their copies set the delay, in that order; VCP1 and the mirrors add
little. The generator's share (ring 63 % less VCTRL 63 %) is 24-26 ns at tt, 29-32 ns at ss, 20-22 ns at ff;
the filter's VCTRL 63 % is 27.4-27.6, 48.3-48.6 and 18.1-18.4 ns. At ss the filter's share grows to 62 %; at ff, where the whole loop reads 4.9 cycles, the generator's
is 53 %.

**What the generator would need** (the ring's circuit is not changed here; estimates, not simulated): the whole
loop within 5 cycles at tt needs the code-to-63 % within 40 ns; with the filter's 27.5 ns that leaves 12.5 ns for
the generator, against 24-26 now: the na pole from about 21 ns to at most some 8 ns, a gm/C at na some 2.6 times
today's (the model's plant that locks has a 4 ns generator pole: 5 times). Ways to it: the diode's current (the
quarter-unit VBP sources of na and nb to a full unit raise the diode's gm some 2 to 2.5 times in moderate
inversion, and add K(band) x 7.5 uA through both sides' copies, up to some 350 uA more at band 31 through VCQ,
whose headroom at ss the ring's header already names); the copies' gate area (the diode and every copy at half W
and half L keep K and quarter the gate area, with their matching some 2 times worse); the band legs' gates off na
when their band bit is 0 (gate switches instead of drain switches: 62 of the 108 um^2 are band legs). Two of these
together give some 8 to 10 times, a 2-3 ns pole. A faster filter (a smaller RC in circuits/mdll_dac.sp) is the
other half of the delay.

**The 15/16 carry.** Every bit changes (01111 to 10000). At the core's pins the code bits from the kit buffers
change 19 ps apart (rises at 259.7 ps after the REF edge, falls at 278.9 ps, tt), so the code passes through 31
for 19 ps both ways; the DAC's tap node TOUT then dips the wrong way: carry up, 784.7 mV before, first up to 847.7
mV (the order of the bits' changes passes the code through 31 first), then down to 712.6 mV at 0.62 ns, and, the
still run's subtracted, -36 mV at 5 ns, -15.5 mV at 10 ns, back at about 20 ns; carry down, a spike to 870.5 mV. Through the filter VCTRL moves 16.5 mV the wrong way at
9.5 ns (carry up) and 14.0 mV at 9.1 ns (carry down), over a one-LSB step of 15.3 mV; the ring's period moves 4.2
and 3.2 ps the wrong way (of a 6.8 ps step) at 27-28 ns, and its 63 % point comes at 91-96 ns (9.1-9.6 cycles)
instead of 52-53. At ss: 16.0 and 15.8 mV, 5.6 and 4.5 ps, 13.6-13.8 cycles; at ff: 14.6 and
13.6 mV, 2.0 and 1.65 ps, 6.5-6.8 cycles. The dip is the switch tree's transient (docs/failures/dac-major-carry-dip.md): the tap node's wrong-way excursion lasts some 20 ns, far
longer than the 19 ps of the intermediate code, so the output register that now drives all five bits (docs/logic.md)
removes the logic's share of the intermediate values but not the dip; a make-before-break tree or a deglitch in
circuits/mdll_dac.sp would.

## Runs

All on the drawn ring's merged extraction (build/extracted/mdll_ring.merged.spice, made by `make extracted` from the
layout of commit 448fb89, the tree's layout/ring.py and ring circuits; the other cells their schematics with their
estimated wire loads), the bench of commit e688763, the corners one after another, one ngspice thread each,
beside other simulations on the machine:

| corner | command | presets | wall | CPU |
|---|---|---|---|---|
| tt | `CODESTEP_PRESET=26,15 signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10 --out build/signoff/codestep_tt` | band 26, lock code 15.44, from the bench's own preset search at tt on the same netlist (its first run, 71 s CPU, at least 54 time points a ring cycle), given to the final run | 14 min 29 s | 861 s |
| ss | `signoff sim signoff/mdll.toml codestep --corner ss --at nsel=10 --out build/signoff/codestep_ss` | band 31, lock code 16.65 (search 70 s CPU, at least 53 points a cycle) | 15 min 7 s | 890 s |
| ff | `signoff sim signoff/mdll.toml codestep --corner ff --at nsel=10 --out build/signoff/codestep_ff` | band 15, lock code 13.93 (search 99 s CPU, at least 55 points a cycle) | 19 min 27 s | 1163 s |

Seven decks a corner at tt and ss (three still runs and four steps), eight at ff (the plain steps 13 to 14 and back
need a still run at 13 and 14 besides the carry's 15 and 16), each 402 ns at a largest step of T/53 (18.87 ps at
1 GHz). The final levels are the difference's mean over the run's last 100 ns (250-350 ns after the step): the
slowest response read, across the carry at ss, may still hold some 0.5 % of its step there, about 1 ns on its 63 %
point. Not run: other temperatures, N = 8 and 9, other bands, the schematic ring.
