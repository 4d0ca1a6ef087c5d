# loop delay, attempt 2: the DAC's switches and filter

Aim: the whole loop's delay, from the quantizer's sample to the ring period's 63 % after the code it causes, at most
5 reference cycles at tt (N = 10, the band nearest 1.0 GHz); here the DAC's part of it: (a) the filter chosen from
the delta-sigma's ripple at half the reference rate and the delay together, (b) the code monotonic through the 15/16
carry, (c) the code-step bench at tt, ss and ff. Attempt 1 (docs/attempts/loop-delay-1.md) left 6.19-6.33 cycles at
tt, the DAC's filter 52 % of it (VCTRL's 63 % at 27.4-27.6 ns) and the generator's na node 39 %; across the carry
10.1-10.6 cycles, VCTRL first moving the wrong way by 14-16.5 mV.

## What was tried

1. **The DAC alone on its real load first** (benches/dacstep.py, new: mdll_dac and mdll_bias with VCTRL on a copy of
   the ring's own V-to-I input read from circuits/mdll_ring.sp: the EN gate, R_L, the na diode with its VBP source
   and its copies' gates). On commit 15291e2's netlist it reproduces the code-step bench's VCTRL: 27.2-27.5 ns to
   63 % at tt (the code-step bench: 27.4-27.6) and 16.5 / 14.0 mV the wrong way across the carry (16.5 / 14.0). It
   showed where the carry's dip comes from: TOUT 57-88 mV outside its start and final levels within a few hundred
   ps at every corner, also 40-71 mV on a one-LSB step (the root level alone): the tree's internal nodes (the 16
   leaves of the MSB level move 16 LSB at the carry) and the overlap of each level's two gate lines
   (docs/failures/dac-major-carry-dip.md).
2. **One transmission gate per tap, behind a deglitched predecoder** (circuits/mdll_dac.sp, now written by
   scripts/gen_dac.py): 32 gates from the taps to TOUT; two predecoders (D1 D0 to four lines, D4 D3 D2 to eight),
   each line turned on only after two long-channel inverter delays and off at once, and an AND of one line of each
   per tap. At a code change the old tap opens before the new one closes, and the 19-20 ps of code 31 that the kit
   buffers put on the pins at the carry (D4 crosses 20.4 ps before D0, dacstep at tt) never reaches a tap. It also
   takes four series gates out of the filter's resistance (5-20 kOhm, the most near 1 V at ss).
3. **A two-pole filter with the same resistance** (xcf1 at F behind the isolation gate, xrf unchanged, xcf at
   VCTRL): at equal ripple at 50 MHz a second pole reaches 63 % sooner than one pole. The capacitors were sized by
   the ripple: first 20 x 20 and 17 x 17 um (0.82 and 0.59 pF): 26.2 ns to 63 % at tt and 2.28 mV of ripple at code
   14/15, under the one-pole filter's 3.67 mV; then 19 x 19 and 15.5 x 15.5 um (0.74 and 0.49 pF), where the ripple
   at the tightest case, ff at code 0/1, reaches the one-pole filter's (4.91 against 5.04 mV).
4. **The DAC-filter bench's lower bound** (benches/dacfilter.py): its first-order time constant of at least 20 ns
   stood for a quarter-LSB ripple of a one-pole filter; with two poles the 10-90 % fit reads 17.7 ns at ff while the
   ripple is lower than before. The bench now measures the 16/17 dither's ripple itself and holds it at each corner
   to the one-pole filter's there (0.218, 0.138, 0.336 LSB at tt, ss, ff, commit 15291e2's netlist on the same
   bench); the upper bound on the time constant stays. The planted fault (tests/faults/dac_filter_cap_small.patch)
   is now the capacitor at VCTRL at a hundredth of its area: 0.446 LSB at tt, caught (the same fault on xcf1 reads
   0.316 LSB, caught by the tt bound as well).

## Figures

The DAC alone (benches/dacstep.py on the ring's V-to-I input; `signoff sim signoff/mdll.toml dacstep --corner C`,
this tree's netlist, the one-pole filter's figures in brackets from the same bench on commit 15291e2's):

| corner | VCTRL 63 %, one LSB | VCTRL 63 %, 15/16 carry | VCTRL wrong way at the carry | ripple, codes k/k+1 every 10 ns (k = 0, lock, 30) |
|---|---|---|---|---|
| tt | 23.1 ns (27.2-27.5) | 23.6 ns (64.4-70.0) | 0.11 mV (14.0-16.5) | 3.80, 2.80, 1.74 mV (4.35, 3.67, 2.50) |
| ss | 35.6-36.3 ns (48.0-48.3) | 35.7-36.4 ns (103-108) | 0.03 mV (15.8-16.0) | 2.72, 1.72, 1.91 mV (3.45, 2.50, 3.42) |
| ff | 15.7-16.0 ns (17.9-18.3) | 16.1-16.5 ns (43.4-46.4) | 0.24 mV (13.6-14.6) | 4.91, 3.95, 2.94 mV (5.04, 4.34, 3.98) |

The code-step bench on main's ring (docs/codestep.md, the drawn ring's extraction): see the tables there. At tt the
code-to-ring-63 % is 4.74-4.80 cycles for one-LSB steps (5.19-5.33) and 4.80-4.86 across the carry (9.12-9.58), so
the whole loop's delay is **5.74-5.80 cycles** (6.19-6.33) and **5.80-5.86 across the carry** (10.12-10.58).
At ss the whole loop reads 7.59-7.63 cycles for one-LSB steps (8.73-8.95) and 7.62-7.72 across the carry
(14.60-14.82); at ff 4.58-4.67 (4.88-4.92) and 4.63-4.69 across the carry (7.54-7.80). With the
na pole at 8 ns the estimate reads 6.03-6.14 cycles at ss and 3.86-3.97 at ff.

The merged estimate (docs/codestep.md, "The merged estimate"): with the generator's na pole at 8 ns and this DAC,
the whole loop at tt reads 4.65-4.77 cycles (the one-pole DAC with the same generator: about 5.06).

## Outcome

(b) is met: across the 15/16 carry VCTRL moves at most 0.24 mV the wrong way at any corner (the DAC alone) and the
carry's delay is that of a one-LSB step. (a): the filter's share at tt is 23.2-23.7 ns (from 27.4-27.6), its ripple
at 50 MHz at or under the one-pole filter's at every code and corner measured. The whole loop at tt on main's ring
is 5.74-5.86 cycles: **missed** on this ring alone, by the generator's 24-25 ns (na 20 ns after VCTRL); with the na
pole at 8 ns the estimate is within the target. Not run: the band bench (VCTRL's levels move by -0.5 to +6.6 mV,
the span a little wider: range_low, range_high and band_overlap move the way that keeps them met, but no band run
shows it), the model bench (its DAC pole is a first-order fit of this filter now), the loop and agreement benches,
other temperatures, N = 8 and 9.
