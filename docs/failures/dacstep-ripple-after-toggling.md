# dac-step bench: the ripple read where the toggling had stopped

**Seen:** the DAC-step bench's first run with a 300 ns toggling record (`signoff sim signoff/mdll.toml dacstep
--corner tt`, the one-of-32 DAC with 19/15.5 um capacitors) read 6.34 mV of ripple at code 0/1, twice the figure of
a 500 ns record for a netlist with larger capacitors (3.10 mV), against an expected rise of some 25 %.
**Cause:** the number of toggles was int(RIPPLE_RUN / T_REF), and 300e-9 / 1e-8 is 29.999999999999996 in floating
point: the last toggle was dropped, the code stayed at C + 1 for the record's last 20 ns and VCTRL ran toward it
inside the window the peak to peak was read over (500e-9 / 1e-8 rounds to 50.000000000000001, so the 500 ns
records were whole).
**Fix:** the toggling runs two events past the record's end (benches/dacstep.py; benches/dacfilter.py counts its
toggles with round); read over the 100 ns before the last toggle, the same run gives 3.80 mV at code 0/1.
