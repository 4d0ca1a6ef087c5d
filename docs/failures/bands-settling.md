# bands: the ring's frequency still drifting 11 ns after a band change

**Seen** (band bench, schematic, bands stepped in one transient per DAC code, 11 ns of settling then two 4 ns
windows): the two windows differed by up to 0.74% (ff -40 C), 1.08% (ss -40 C) and 1.46% (ff 125 C), worst at
band 24 code 0, where the DAC-gain leg of bands 24-31 switches in, and the bench failed its own 0.5% check.
**Cause:** the generator's VCP1 node carries the gates of 28 + 40 pfet units w=4 l=1 (about 2.7 pF); with the
diode's 1/gm it settles with a time constant of about 3 ns, and a band change that moves the DAC's gain (the
K legs) steps VCP1's current. RUN's rise is slower still: the generator starts from zero current (the ring bench
measures from 25 ns after RUN for that reason).
**Fix (bench):** 14 ns of settling a band (SLOT 22 ns); the 0.5% check stays.
**Open:** a VCP1 mirror of fewer, shorter units (the same 40/28 ratio) would settle several times faster, for the
band search and for wake; it moves the drive replica's drain voltage and needs the generator retuned.
