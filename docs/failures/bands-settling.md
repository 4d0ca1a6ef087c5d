# bands: the ring's frequency still drifting 11 ns after a band change

**Seen** (band bench, schematic, bands stepped in one transient per DAC code, 11 ns of settling then two 4 ns
windows): the two windows differed by up to 0.74% (ff -40 C), 1.08% (ss -40 C) and 1.46% (ff 125 C), worst at
band 24 code 0, where the DAC-gain leg of bands 24-31 switches in, and the bench failed its own 0.5% check.
**Cause:** the generator's VCP1 node carries the gates of 28 + 40 pfet units w=4 l=1 (about 2.7 pF); with the
diode's 1/gm it settles with a time constant of about 3 ns, and a band change that moves the DAC's gain (the
K legs) steps VCP1's current. RUN's rise is slower still: the generator starts from zero current (the ring bench
measures from 25 ns after RUN for that reason).
**Also seen:** with 14 ns of settling the windows still disagreed by 0.6-1.1% in the odd bands at low
frequency: the second window ended at the next band change, and window_frequency interpolates the cycle count
up to the first edge after the window, which by then belonged to the next band. And at 125 C band 24's code-0
frequency fell from 689 to 603 MHz over the 18 ns after its change (ss 125 C), still falling, a time constant
of about 10 ns: band 24 is where the generator's extra DAC-gain leg (bands 24-31, two series switches) switches
in, at code 0 it steps the generator's current down.
**Fix (bench):** 10 ns of settling, two 4 ns windows and 4 ns spare before the next change (SLOT 22 ns), and
60 ns more for band 24; the 0.5% check stays.
**Open:** a VCP1 mirror of fewer, shorter units (the same 40/28 ratio) would settle several times faster, for the
band search and for wake; it moves the drive replica's drain voltage and needs the generator retuned.
