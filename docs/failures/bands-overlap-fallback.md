# band bench: a band that fell back below the one before it read as a large overlap

**Seen:** CI at commit 3b7fae6: the fault band_bit4_weight (the band bank's bit 4 with bit 3's weight) was not
caught; signoff reported that no item of spec:band_overlap went from pass to fail.
**Cause:** the bench took the overlap of bands k and k+1 as (f_max[k] - f_min[k+1]) / f_min[k+1], which holds
only while band k+1 continues band k. With the fault, band 16 falls back to about band 8's range, far below band
15, so f_min[16] is small and the formula gives a large positive overlap where the two ranges share nothing.
**Fix:** scripts/measure.py band_figures takes the part of the two ranges they share,
(min(f_max[k], f_max[k+1]) - max(f_min[k], f_min[k+1])) / f_min[k+1]: the specification's figure wherever band
k+1 starts and ends higher, and the gap where it does not. On a copy with the fault at tt: -17.2% (-40 C) and
0.35% (125 C), against 5% at least; caught in the CI run of c2fe6d3. Tests in tests/test_measure.py.
