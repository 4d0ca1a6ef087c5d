# ring: slowest band too fast at ff 125 C (open)

Measured (benches/ring.sp, schematic): band 0 at VCTRL=0.55 V is 843 MHz at ff 1.89 V 125 C; the target is
at most 760 MHz (spec 800). Every other corner and both other ends pass.
Cause: band 0 at ff hot runs in the small-swing mode of ring-small-swing-starved.md, where the frequency
follows the band capacitance only weakly (band 15/band 0 = 2.1 there against 3.2-4.1 elsewhere).
Tried: more unit capacitance (cap 2.0 um: band 0 at 612 MHz, but the top band step grew and overlap failed at
ss); more fixed MIM per node (4 units: top band at ss fell to 935 MHz).
Next: more fixed starve current only in the slowest bands, or a larger unit with a non-binary top step.

Update (current-generator ring, unit 1.0 um bank, 12 starve units): the ring bench (ring with the real bias and
DAC) at ff 1.89 V 125 C ran in the small-swing mode in every band (band 0: 0.59-1.25 V, about 1.08-1.26 GHz at
every code, so the band search would start above 1 GHz); narrower inverters (w=3/6) did not restore full swing.
The ff 125 C run of the bands bench could not be completed (see ring-op-125c.md). Still open.

Update (five-bit band bank ring: wide starve devices, a drive-replica fixed current, band-scaled DAC gain): see
docs/bands.md for the band bench at every corner and temperature with this ring; the band bench now solves one
operating point a DAC code (plain Newton or gmin stepping, never the pseudo-transient) and checks it against the
DAC's tap (docs/failures/bands-op-dac-cold.md).
