# ring: a bias-unit starve current spreads the bands over the corners

**Seen** (band bench deck, schematic, band 0 and 31 at DAC codes 0 and 31, exploration runs of the redesigned
ring with its fixed part as 7 VBN units): band 0 ran 387-434 MHz at ss -40 C and 1036-1086 MHz at ff 125 C
(2.7x), and the DAC's span in a band was 10-12% at ss -40 C but 3-5% at ff 125 C.
**Cause:** the bias unit I_u (constant-gm) is 6.7 uA at ss -40 C, 9.9 uA at tt and 15.2 uA at ff 125 C
(measured on mdll_bias alone): it is lowest where the ring is slowest and highest where it is fastest. A
(VDD - VSG)/R part moves the same way (16.3, 23.5 and 33.0 uA). With the same starve current the ring is
already 2.3x faster at ff 125 C than at ss -40 C in band 0, and so much less starved there that the current
(and the DAC) moves its frequency little.
**Fix:** the fixed part is a drive replica (an nfet w=0.5 l=1 at full gate drive, gate on RUN), whose current
follows the stages' own drive over process, supply and temperature; the stages stay closer to equally starved over the
process corners (docs/bands.md: the DAC's span is 7.5-13.5% in every band at ff -40 C and 10.5-20% at ss -40 C);
it still grows with temperature (the DAC part follows the bias unit). A Vth-referenced source (VGS/R) was also tried
in an exploration deck: the res_high_po corner (high at ss) turns it the wrong way too.
