# Plots

Each plot names the run that made it; all are from transistor schematics (circuits/ with estimated wire
loads), none from a model or an extracted layout.

| plot | what | run |
|---|---|---|
| lock_tt_n10.png | the loop's lock transient at tt, N = 10: the injected cycle's period error per reference cycle, the DAC code and VCTRL. It does not lock: every other injected cycle is hundreds of ps off (off the plot), the others about -40 ps (docs/attempts/lock_typical-3.md) | the loop bench of `make test` (.ci/run on a clean clone) at commit 1a38100, tt, N = 10 |
| bands_tt_-40C.png | tuning curves: every band at DAC codes 0, 16 and 31, with the real bias, DAC and loads, tt at -40 C | the band bench of `make test` (.ci/run on a clean clone) at commit 1a38100, tt at -40 C |
