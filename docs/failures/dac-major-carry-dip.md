# dac: VCTRL dips at the code 15 to 16 step in the closed loop

**Seen:** the agreement bench's closed-loop transistor run (`signoff sim signoff/mdll.toml agree --corner tt
--out build/signoff/agree_tt`, schematic, N = 10, band 15, DAC toggling between 15 and 16): averaged over
each reference cycle, VCTRL reads 788 to 790 mV in cycles at code 15 and 775 mV in a cycle at code 16
(minimum 769.5 mV), recovering over the next cycle; the kicked cycle at code 19 (15 + 4) reads 783 mV and
the cycle after it 793 mV. A code one LSB up (14.6 mV) moves the filtered VCTRL down by some 14 mV for a
cycle, so the delta-sigma's toggling and the kick move the ring the wrong way first.
**Cause:** not yet found; the 15 to 16 step flips all five bits (01111 to 10000) of the transmission-gate
tree, so a switching transient of the tree (charge injection, or a moment with no path or the wrong tap)
reaches the RC filter at every major-carry toggle. Not checked on the DAC's own bench (benches/dac.sp reads
settled levels).
**Fix:** open: a DAC bench of code steps across the major carry (VCTRL over the cycle after each step), and
a make-before-break tree or a deglitch; until then the loop's dither near mid-scale is partly a glitch.
