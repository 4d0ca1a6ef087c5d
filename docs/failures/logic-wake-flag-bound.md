# logic: the wake's and the reference return's lock flag past the bench's bounds

**Seen:** logic bench at commit 8ded77f (`signoff sim signoff/mdll.toml logic`): wake_n8, _n9, _n10 flag lock
120.8, 116.8 and 121.8 cycles after the release (bound 116), reference_return_low_n10 106.0 cycles after REF's
return (limit 100); every window after each flag is injected.
**Cause:** the close now waits for the acquisition (at least LOOP_DELAY + 8 + 8 cycles; 24 to 37 on the cold
starts), which the bounds, derived from the logic before it, do not carry; after it the step halves from 1/8
LSB through a limit cycle of runs up to 14, and the detector needs two blocks and 48 cycles of exact count.
**Fix (not made):** open. A shorter capture run or settling (each trades against a false capture or the
integrator chasing the boost), the detector's blocks started at the capture rather than at the close, or a
counter start that puts the first window on its reference edge (no acquisition needed). The bounds were not
changed.
