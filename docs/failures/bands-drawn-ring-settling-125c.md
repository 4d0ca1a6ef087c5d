# The band bench on the redrawn ring at ss 125 C: a band's two windows 0.545 % apart

What failed: in a trial of the band bench on the drawn ring (layout/ring.py of commit 308a6d9, the IP's configuration
moved to its merged extraction in a scratch worktree of commit 6947c70), the run at ss 125 C failed the bench's own
settling check: band 11 at code 0 read 0.545 % apart in its two 4 ns windows, against the bench's 0.5 % (the
schematic's worst at ss 125 C: 0.365 %, band 28). At ss -40 C the same run passed (0.127 %; range_high 1004.9 MHz).
With the IP on the drawn ring (commit 036cd14), the unchanged bench failed the same way:
`signoff sim signoff/mdll.toml bands --corner ss --at temp=125 --out build/signoff/h2_bands_ss125` on the working
tree of d0bfccc (build/extracted/mdll_ring.merged.spice of 20:30:23 UTC, the drawing of 036cd14), band 11 at code 0
-0.556 % (590.8 + 3.1 CPU s, 5 min 15 s wall, its three decks side by side). That run's decks also wrote the
generator's and the bank's nodes to files of their own (a copy of the bench's deck() with a second `wrdata`, used
for that run only; the bench's figures come from its own probes as always).

Measured (that run, code 0; a band's drift is its second window against its first, the bench's settling figure):
- The odd bands settle slowly, the even ones fast: bands 1-23 odd -0.43 to -0.56 %, even -0.11 to -0.16 %
  (bands 2-22); bands 25-31 odd -0.35 to -0.38 %, even -0.26 to -0.33 %, band 16 -0.33 %. The schematic has no
  such pattern (the clean-clone CI run of 3253da9, ss 125 C, code 0: odd -0.18 to -0.30 %, even -0.19 to -0.37 %).
  At code 31 the same split: odd -0.08 to -0.18 %, even -0.09 to +0.04 %.
- Every band's frequency at 3 cycles from 0.1 % of its read: 14.6-18.0 ns after its change at code 0 (median
  16.8 ns odd, 16.0 ns even), 12.3-17.4 ns odd and 4.3-14.4 ns even at code 31; band 24 63.7 and 67.9 ns (its 60 ns
  extra holds it). The schematic's: 14.0-17.0 ns at code 0 (docs/bands.md).
- The nodes (each one's mean over a ring cycle, against its value at the end of the band's read): 5 ns after an odd
  band's change VCP1 (the generator's diode) is 1.5-3.3 mV low and VCN (the starve line) 2.9-4.7 mV high, against
  0.2-1.3 and 1.1-3.8 mV after an even one; in the middle of the first window VCN is still 0.44-1.46 mV high after
  an odd change (0.02-0.86 mV even), VCP1 0.15-0.56 mV low: the ring runs fast in the first window. Sampled at the
  change, VCQ (the generator's side-b diode) steps up by 3.2-5.6 mV within 0.5 ns of an odd change, and down by
  4-24 mV after an even one. The bank's floating bottom plates drift too (a switched-out plate's mean rises by 0.2-0.3
  V over the slot), but a plate of bit 2 moving as far as one of bit 0 leaves band 12 at -0.14 %.

Cause: B0's wire couples into the generator. In the extraction B0 has 13.4 fF to the generator's nodes: 1.8 fF to
VCQ, 2.2 fF each to the K legs' drains ka4 and kb4, 1.2 fF each to ka3 and kb3, 0.9 to kat, 0.8 to kb0, 0.6 each
to ka2 and kb2, less to the rest; B1-B4 have 0.12-0.35 fF each to VCQ. Its rising edge (an odd band: bit 0's leg
switched in, its capacitor out) kicks VCQ and the legs that are in up, which adds to the generator's own step, and
VCP1 and then VCN settle from it with the generator's time constants (about 10 ns at 125 C,
docs/failures/bands-settling.md); its falling edge (an even band) kicks the other way and takes from the step.
Tested: the same code-0 deck cut after band 12 (`ngspice -b` on a copy of that run's bands_c0.sp and cells.spice
with B0's 19 capacitors to the generator's nodes moved to ground, B0's own load unchanged; 84 s): every band 0-12
-0.24 to -0.34 %, odd and even alike (with the coupling: odd -0.43 to -0.56 %, even -0.11 to -0.16 %).

Fix (bench, benches/bands.py): the odd bands and band 16 (every bit toggles there: bits 0-3's legs out, bit 4's
in) settle 3 ns longer before their windows (EXTRA, each such slot 25 ns), the windows, their 4 ns spare and the
0.5 % bound as before; the step rule and every check unchanged (tests/test_bands_steps.py holds the schedule). The
odd bands alone first (build/signoff/h2_bands_ss, ss -40 and 125 C side by side, the 20:30:23 extraction): the odd
bands at ss 125 C code 0 -0.21 to -0.31 %, but band 16 -0.446 % (-0.332 % in the unchanged bench: its change fell
elsewhere in the ring's cycle, docs/failures/bands-dwell-memory.md), so band 16 got the 3 ns too. The bench as now:
`signoff sim signoff/mdll.toml bands --corner ss --at temp=125 --out build/signoff/h2_bands_ss_125` (the 20:30:23
extraction): worst -0.311 % (band 13, code 0); odd bands -0.21 to -0.31 %, even -0.10 to -0.28 %, band 16 -0.190 %;
445.0 CPU s (the bench's own line), 4 min 1 s wall. The same at ss 125 C on the later extractions (docs/bands.md,
The drawn ring: the signed-off configuration): -0.324 % (band 13, code 0) with the bank's bits 0 and 1 on larger
units (h2_bands_ss_125b), -0.314 % (band 0, code 0) with the stages' pfets at l=0.15 and the working tree's mux
edits (h2_bands_c_ss_125); B0's coupling to the generator is 13.4 fF in each. The rows of every corner on the
drawn ring: docs/bands.md.
Cost: 51 ns more a code deck (817 against 766 ns of transient): at ss 125 C the code decks' transient iterations
169.2k against 160.6k (+5.3 %; CPU seconds follow the machine's load: 445 against 594 for the whole bench).

Open (the ring's layout, not the bench's): B0 routed away from the generator's legs and VCQ, or shielded, would take
the kick away (the test above: 0.24-0.34 % at 10 ns for every band 0-12), and the odd bands' extra settling with it.
