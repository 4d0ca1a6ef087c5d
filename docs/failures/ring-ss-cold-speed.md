# ring: too slow at ss -40 C once the whole current follows the bias

Measured (bands bench, current-generator ring): band 15 at code 31 is 785 MHz at ss 1.71 V -40 C against
1230 MHz at tt -40 C and 1749 MHz at ff -40 C; overlap -0.2% at ss -40 C, 3.6% at tt -40 C, 11.7% at ff -40 C.
Cause: the bias unit is 6.8 uA at ss -40 C (0.68 of tt) and the DAC's VCTRL, a current-fed string, follows it, so
the DAC part of the ring current falls with it; the fixed part (VCP1/R) falls less, but the slow devices at
1.71 V take another ~0.9. The spread of one band over the corners at -40 C is 2.3x (ss to ff), more than a bank
of 16 steps of 6-10% can absorb once the band must also overlap its neighbour by 5%.
Next: make the fixed part carry more of the current (a larger VDD-referenced part, which moves the other way
from I_u over the corners) and the DAC part a smaller share; a faster unstarved ring (shorter starve-node
wiring, fewer mirror units) so that ss cold still has headroom.

Update (five-bit band bank ring: wide starve devices, a drive-replica fixed current, band-scaled DAC gain): see
docs/bands.md for the band bench at every corner and temperature with this ring; the band bench now solves one
operating point a DAC code (plain Newton or gmin stepping, never the pseudo-transient) and checks it against the
DAC's tap (docs/failures/bands-op-dac-cold.md).
