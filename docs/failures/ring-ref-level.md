# ring: the reference's level moves the mux's delay while SEL = 0

**Seen** (band bench deck with the 100 MHz reference running, injection off, tt 27 C, band 31): consecutive
ring periods of 644.7 ps and 674.1 ps, in runs that switch with the reference's level (a 4.5% step every
5 ns), so that a frequency counted over a window that is not a whole reference period read up to 2% off and
the settling check (two windows) failed.
**Cause:** in mdll_mux the REF branch's input devices (xmna, xmpa) stay connected to OUT on one side: with REF
high the pull-down stack's node xa hangs on OUT, with REF low the pull-up's node ya does, and the select
devices that are off leave a different capacitance (and leakage path) on n1 for each level. The mux's delay,
and with it the ring's period, then depends on REF's level between injections.
**Fix (bench):** the band bench holds REF low (as between injections, for half of each reference period) and
measures with it static; window_frequency (scripts/measure.py) counts cycles over exactly a window, so a
running reference can also be averaged over whole periods.
**Open (mux):** the dependence is a reference-rate deterministic modulation of the free-running ring in the
loop; the select/window part of the mux (being redesigned) could isolate the unselected input, e.g. with the
select device next to OUT instead of the input device.
