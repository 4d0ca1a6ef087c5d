# ring: frequency barely follows the starve current in the upper bands

Tried (benches/ring.sp, real bias and DAC, tt 27 C): the ring current made a multiple of the bias unit with a
band-scaled generator, the DAC part swept from +-6% up to +-90% of the generator current.
Measured: with 24 starve units a side at 6-10 uA each, +-30% of current moved band 8 by 1.3% and band 15 by 0.7%
(1143-1157 and 1671-1682 MHz). With 12 units at 12-20 uA each the same +-30% gave 8.3% (band 8) and 3.7%
(band 15), and +-90% gave 19% / 8% / 6% in bands 8 / 12 / 15, compressive at the low bands (band 0: 322 / 384 /
427 MHz at codes 0 / 16 / 31).
Cause: the ring is not current-starved in the sense of f = I/(C*V). The starve nodes vn/vp carry the mirror
drains (tens of fF), a charge reservoir that the inverter draws from during an edge, so the stage behaves as an
inverter on a sagging virtual supply; extra current mostly flows as crowbar current. Only where the mirror is
near triode does current buy speed, and then weakly. The band steps (capacitance and current legs) move the
frequency by 6-10% a band, but the DAC moves it by only 6-12% over 31 codes in bands 10..14, so adjacent bands
barely meet (tt: band 11 ends at 903 MHz, band 12 starts at 905 MHz) and 900 MHz sits at code ~29 of band 11.
Next: smaller starve-node capacitance (the starve device next to the inverter, fewer and shorter mirror units,
a cascode-free split: one small current-setting device per stage fed from a local diode), or make VCTRL trim the
load (a switched-resistor or varactor-like MOS cap on the nodes) rather than the current; and a finer band step
(unit 0.7-0.8 um MIM on one node only) once the DAC span is known.

Final state (fixed part VCP1/R with R = w=0.35 l=25, K=24), tt 27 C ring bench: the curves are close to
linear (band 8: 769..851 MHz in steps of 2.5-3.2 MHz/LSB; band 11: 939..1022 MHz, 2.5-3.3 MHz/LSB), but adjacent
bands meet by only 2-5% (band 10 ends at 970, band 11 starts at 939 MHz). 800 MHz: band 8 code 10 (4.3 ps/LSB);
900 MHz: band 10 code 5.6 (4.2 ps/LSB), just under the wanted code 6; 1000 MHz: band 11 code 21 (2.5 ps/LSB).

Update (five-bit band bank ring: wide starve devices, a drive-replica fixed current, band-scaled DAC gain): see
docs/bands.md for the band bench at every corner and temperature with this ring; the band bench now solves one
operating point a DAC code (plain Newton or gmin stepping, never the pseudo-transient) and checks it against the
DAC's tap (docs/failures/bands-op-dac-cold.md).
