# faults: the band_bit4_weight patch no longer drew on the merged plant's layout

**Seen:** the clean-clone CI run of commit 3cb9dea (`CI=true bash .ci/run`, 22 December): signoff/mdll.toml's
specification part SIGNOFF OPEN and the drawn ring's SIGNOFF PASS, but the faults' part "ERROR faults 2 of 3 items
passed: band_bit4_weight: the fault's build failed, which is no catch": `make -B layout extracted` on the patched
copy stopped in layout/ring.py with "track s2.vn crosses n1's strip at x 267.69". Verdict SIGNOFF FAIL, CI red
after 5523 s of `signoff run`. The CI of commit c7075bf on the CI host, red after 2695 s at the same make step, most
likely failed on the same fault (its printed part holds only the pending list's tail).
**Cause:** the patch drew bit 4 as a 2 x 4 plate (half its four columns), which moved everything placed after it
along the row; on the merged plant's layout (the generator's new devices and tracks, commit 8455de0) that put the
s2.vn track across n1's strip, and the layout script refuses a crossing. The patch still applied, so the unit tests
that apply every fault patch did not see it; nothing builds a patched copy before CI's faults' part.
**Fix:** the patch draws bit 4 as a 4 x 2 plate (its four columns kept, half its rows), so no other device or
track moves. On the patched copy: the layout and extraction build (make -B layout extracted), LVS matches
(`signoff run signoff/ring.toml --only lvs`), and the band-bank bench catches it (`signoff sim signoff/mdll.toml
bank --corner tt`: bit 4 at 7.85 units on na against 16, 50.9 % off).
