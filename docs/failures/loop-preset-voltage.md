# loop: the DAC started from code 0, not from the preset

**Seen:** in the first closed-loop deck the DAC code was 0 through reset and for one reference
cycle after it, and EN rose only at the first reference edge, so the DAC's filter (tau about 50 ns)
started at the bottom of its range and the ring at the wrong frequency for some 200 ns.
**Cause:** the logic's reset values were zeros, and the preset was loaded synchronously.
**Fix:** mdll_ctrl drives the preset code, band and N select to the pins straight from its inputs until
the loop closes, and holds EN high from reset: the core's operating point at t = 0 is the preset
codes and voltages, as the lock row's start asks.
