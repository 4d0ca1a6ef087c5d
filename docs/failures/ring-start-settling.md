# ring: the open-loop frequency settles for some 30 cycles after RUN rises

Seen (the jitter estimate's open-loop runs, model/jitter_decks.py, tt 27 C, schematic, band 11 code 16, RUN
rising at 1 ns from the stopped ring, steps of at most 10 ps): the ring's period goes 953, 977, 985 ps in the
first cycles, then falls to 924.5 ps with a time constant of about 8 ns (cycle 20: 929 ps; cycle 35: 924.5 ps),
then drifts up by about 0.5 ps over the next 30 cycles (VCTRL's 50 ns filter). Read 4 to 10 ns after the
start, band 11 ran at 1019 MHz; settled, at 1082 MHz. The frequency step per DAC code read at 4 to 10 ns was
2.3 MHz, at 18 to 24 ns 10.7 MHz (band 10): the code part of the generator current settles more slowly still.

Cause: RUN=0 opens the V-to-I's input switch (xtn/xtp) as well as stopping the ring, so the operating point
the run starts from has the V-to-I's diodes and their x24 copies at another current; when RUN rises they
settle through the diodes' gate capacitance (about 0.4 pF of copies) at a few uA.

Fix (jitter estimate): its sweeps read the frequency 18 to 24 ns after the start, and its ISF and noise runs
use the last, settled cycle for the frozen phases. Not fixed elsewhere: the band bench reads 4 to 16 ns and the
loop bench's presets 5 to 13 ns, so their tuning curves and lock codes read some 5% slow and the code step
several times small; a wake on retained codes starts from the same unsettled generator.
