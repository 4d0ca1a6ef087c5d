# The band bench on the buffered-mux ring at ss: the ring's frequency still drifting after a band change

**Seen** (`make bands CORNER=ss` on the drawn ring of e2d324b, its merged extraction): at ss -40 C the code-0 deck's
worst band read -1.216 % between its two 4 ns windows (band 29; the bench's bound 0.5 %), and at ss 125 C the
code-0 deck stopped on a failed pacer measure; with GEN_K 2.4 instead of 10/3 (0b58d7a) -0.523 % (band 28, -40 C)
and -1.127 % (band 8, 125 C). The ring against main's: both mux data inputs buffered, stages 2 and 3 x 1.5 with 32
starve units each (VCN carries 96 starve units' gates w=2 l=0.5, VCP 112 w=4 l=0.5, layout/ring.py), and the generator's one multiplier
GEN_K = 10/3 (V-to-I diodes w = 0.6, the VCQ pair 40 units).

## How it was read

- The bench's own code-0 deck at ss -40 C (bands_c0.sp and cells.spice of this tree's bench folder, from the
  merged extraction build/extracted/mdll_ring.merged.spice of e2d324b, 10:46 UTC), run by `ngspice -b` on a
  copy with the generator's nodes added to its `save` and `wrdata` (na, nb, VCQ, VCP1, VCN, VCP, VBP; about
  4 min wall). A node's value below is its mean over one ring cycle.
- Mini decks: the same deck with the band held at A from the operating point and stepped to B at 45 ns (the bench's
  kit buffers, 0.2 ns edges), 26 ns on, a fixed 8 ps step, the two windows at the bench's times after the change
  (10 ns, plus 3 ns for an odd band); about 30 s each. They miss the run's history (see below), so they only rank
  what-ifs.
- Whole code-0 decks on edited copies of the extraction (device lines' w, l or m changed, or coupling
  capacitors moved to ground): the bench's own bands_c0.sp with its cells.spice include pointed at the copy, and
  each band's two windows computed from its wrdata file as the bench does (the band's start, 10 ns + its extra
  settling, two 4 ns windows, the cycle count interpolated between edges). On the unedited decks this reads
  -0.520 % (band 28) and -1.115 % (band 8) for the GEN_K 2.4 run (the bench: -0.523 %, -1.127 %) and -1.234 %
  (band 31; -1.12 % at band 29) for this tree at ss -40 C (the bench: -1.216 %, band 29). Each whole deck: about
  85 s of ngspice's elapsed time (its log), three at a time; only the code-0 decks were run.

## What moves

1. **The V-to-I diodes na and nb: a pole of about 40 ns.** At ss -40 C code 0 each diode (w=0.6 l=1) carries
   about 2 uA (its quarter-unit source less (V(na) - VCTRL)/R_L) and holds the gates of 22 copies w=2, 31 leg units
   w=1.5 and 5 w=3, all l=1: about 105 um2 of gate. Each band change kicks both up or down by 1-2 mV (B0's rise:
   na +1.3 mV, nb +1.1 mV; the B wires couple 0.15-0.28 fF each straight to na and nb, more into the legs' drains),
   and they return with about 40 ns: in band 29 na went 0.8111 -> 0.8102 V over 20 ns against its operating point
   0.8087 V. The kicks do not die within a 22-25 ns slot, so they pile up over the run: after 28 bands na and nb
   sat 1.3 and 0.8 mV above their operating point, and band 28 ran at 2300 ps in the run against 2530 ps from its
   own operating point. The copies carry GEN_K x K x I(n) on each side (about 300 uA at band 29), and the
   generator's current is the difference of the two sides plus the drive replica (some 80 uA), so a millivolt on na
   against nb moves I_gen by several percent: in band 29 the ring's period went 2171 -> 2247 ps from 9 to 22 ns
   after the change, VCP1 0.5741 -> 0.5769 V and VCN 0.8194 -> 0.8149 V following na and nb.
2. **The generator's step through VCP1, VCN and VCP.** A band change moves K and so, at code 0, steps I_gen down
   by GEN_K x dK x (vref - VCTRL)/R_L, 10/3 times the step at GEN_K = 1, while the bank's capacitor step is
   immediate; VCP1 (28 + 46 units' gates w=4 l=1 and the VCQ pair's drains), VCN and VCP (stages 2 and 3 at
   1.5 x their former starve units) then settle in series, each a few ns. At ss 125 C code 0 VCTRL (0.667 V) sits above vref and the step
   is upward: band 15 -> 16 (bits 0-3's legs out, bit 4's in) takes the ring from 288 to 377 MHz on this tree,
   and band 16 drifts +2.70 %. With na and nb made fast (below) this is what remains: -0.2 to -1.0 % in most
   bands at ss 125 C code 0.
3. **Bit 3's floating bottom plate at band 8.** Band 7 -> 8 puts bits 0-2's capacitors in and takes bit 3's
   out for the first time in the run: its bottom plate (xband_m3a) is thrown to -0.15 V as its switch's gate falls
   and then rises, 0.11 -> 0.20 V from 8 to 24 ns after the change (mini deck, LRP below, ss 125 C), and the
   ring, first slowed, speeds up for 20 ns: +1.2..+1.6 % in band 8 once na and nb are fast. Not the bits' wires
   into the generator: with every B0-B4 coupling capacitor to na, nb, VCQ, VCP1, VCN and VCP moved to ground
   (LRPg below) band 8 still read +1.19 % (-40 C) and +0.72 % (125 C); with only B1's 1.85 fF and B2's 1.37 fF
   to VCN moved, +1.20 % and +1.76 % in the mini deck (+1.23 % and +1.84 % with them).

## What-ifs (whole code-0 decks at ss, worst band's drift; edited copies of the extraction)

| what-if | -40 C | 125 C |
|---|---|---|
| this tree | -1.234 % (band 31); -1.0..-1.2 % in bands 5, 8, 15, 27, 29 | +2.701 % (band 16), -2.45 % (band 8); -0.5..-1.2 % in most of bands 0-23 (this deck ran to its end here) |
| LR: R_L 3 x l=61 (GEN_K's gain moved into R_L: 203/61 = 3.33), quarter sources x 3 (m=3), the V-to-I nfets at l=0.5 with the same W/L as main's (diodes w=1, copies w=1, legs 0.75, w=1.5 x 5) | +1.289 % (band 8); -0.8..-1.2 % bands 25-31 | -1.347 % (band 3); -0.5..-1.3 % most bands |
| LRP: LR and the VCP1 diode, the VCN mirror and the VCQ pair at w=2 l=0.5 (the same W/L) | +1.323 % (band 8); others -0.8..+0.3 % | +1.633 % (band 8); others -0.7..+0.1 % |
| LRp: LR and only the VCP1 diode and the VCN mirror at w=2 l=0.5 | -1.374 % (band 28), +1.19 % (band 8) | +1.095 % (band 8); others -0.99..+0.04 % |
| LRPNQ: LRP, the VCN diode and the VCP diode 4 units each (their mirrors' currents x 2: the VCN mirror 92 units, VCP's nfet copy 4) | +1.621 % (band 8); -1.13 % (band 28), -1.07 % (band 30) | +2.504 % (band 8); others -0.84..+0.13 % |
| LRPg: LRP with the band bits' coupling capacitors to the generator's nodes moved to ground | -1.816 % (band 28), +1.19 % (band 8) | -1.202 % (band 28), +0.72 % (band 8) |

LR makes na and nb settle within about 5 ns (mini deck, band 28 -> 29 at -40 C: 0.8320 -> 0.8306 V by 5 ns), so
cause 1 is gone there, but it alone leaves causes 2 and 3. LRP (VCP1 four times less gate area) brings most bands
under 0.5 % at -40 C and under 0.7 % at 125 C, and leaves band 8 at +1.3..+1.6 %. The bits' couplings into
the generator partly cancel the generator's own step (LRPg: bands 26-30 worse without them).

## Cause

The variant's higher DAC gain was taken from the V-to-I diodes' width (GEN_K = 10/3: w = 0.6 diodes under
copies 3.3 x heavier per diode): na and nb became a 40 ns pole under 3.3 x the common-mode copy current, and the
band bits' small kicks to them outlast a 22-25 ns slot, add up over the run and are amplified into I_gen. Behind it: the generator's band step is 3.3 x larger and has to pass VCP1, VCN and VCP
(stages 2 and 3 with 1.5 x the starve gates), and bit 3's floating bottom plate drifts through band 8's windows.

## Fix

Not made on this tree: no what-if above brings every band under 0.5 % at both temperatures. What the
measurements point to, in order: the DAC gain in R_L rather than in the diodes (LR: R_L l=61, GEN_K = 1 at
l=0.5, the quarter sources x 3), VCP1's mirror at l=0.5 (P), then band 8's floating plate (bit 3's plate held,
or its drift read in the bank bench) and the remaining generator step (VCN and VCP faster, or a longer settling in
the bench, which needs its own note). Each is a circuit and layout change whose band rows (range_low, range_high,
band_overlap at all six runs) and injection figures are still to be measured: LR and P also move the frequencies
(band 28 at ss -40 C code 0, from its operating point: 2530 ps on this tree, 2383 ps with LR, 2137 ps with LRP).
