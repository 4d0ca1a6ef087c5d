# bands: the same point gave two frequencies in two runs

**Seen:** band 0 at DAC code 0, tt, -40 C: 358.07 MHz in the clean-clone CI run's band bench (commit a9b1b34)
and 367.84 MHz when that run's own deck was run again with its first point alone (twice, the same), VCTRL
0.4476 V against 0.4425 V. The deck text of that point is the same in both.
**Cause:** not found. Both runs took the pseudo-transient operating point (the Newton iteration failed at
-40 C), which stops after 100 ns, before the DAC's hold-switch timer (about 200 ns) and its RC filter
(tau about 50 ns) have settled, so the point it reaches is not a settled one and can differ between runs.
**Fix:** open. Next: make the core's operating point converge without the pseudo-transient (the ring's
high-impedance nodes, docs/failures/ring-op-125c.md), or let each point settle for a few filter time
constants before it is measured. Until then a band-bench figure can move by about 10 MHz (one to two
DAC LSBs at band 0) between runs.

Update (five-bit band bank ring: wide starve devices, a drive-replica fixed current, band-scaled DAC gain): see
docs/bands.md for the band bench at every corner and temperature with this ring; the band bench now solves one
operating point a DAC code (plain Newton or gmin stepping, never the pseudo-transient) and checks it against the
DAC's tap (docs/failures/bands-op-dac-cold.md).
