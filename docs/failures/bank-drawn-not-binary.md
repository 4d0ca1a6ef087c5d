# The drawn band bank: not binary with equal units

What failed: benches/bank.py on the drawn ring's extraction (`signoff sim signoff/ring.toml bank --corner tt`) read
bit 4 at 21.72 units on n1 on the drawing of commit cf5610c and, after the layout's later steps, at 18.39 units on
n2 on the drawing of commit 036cd14 (15.0 % off against the bench's 10 %); each bit weighed 2.02-2.14 times the bit
below it. The schematic's bank alone (the same bench with `--schematic`) was within 0.49 %.

Cause: switched out, a bit's bottom plate keeps a load besides its units': its switch's drain strip and via stack,
the riser to the plate, the plate's edge over the substrate and the gate tracks it crosses (about 1.1-1.2 fF at bit
0 against 0.33 fF a unit at bit 4 in the extraction of 036cd14), and its switch's drain junction (bit 0's own
switch has twice the junction a unit of bits 1-4, whose fingers share their drains). A bit of capacitance C with a
load Cp on its plate removes C^2 / (C + Cp); the fixed part of Cp is a larger share of a small bit, so bit 0 removed
5.38 fF and bit 4 about 6.2 fF a unit. The schematic has none of that wiring (every run of the IP simulates the
extraction), so its bank alone read binary.

Fix: bits 0 and 1 on larger MIM units, in circuits/mdll_band.sp and layout/ring.py alike (bit 0 1.71 x 1.71 um, bit
1 1.67 x 1.67 um, against 1.65): the drawn bank within 6.6 % at tt (6.2 % at ss 125 C, 8.6 % at ff -40 C), the
schematic's bank alone within 6.4 % (5.3 and 7.0 %); drc, lvs and pex pass; ring_high 1010.2 MHz at ss -40 C
(1010.5 before). The sizes are a compromise between the two: sized for the drawn bank alone (1.75 and 1.68 um) the
drawn bank was within 2.0 % at tt and the schematic alone 10.5 % off. Figures and commands: docs/bands.md, The drawn
bank's bit weights.
