# logic: cold start flags lock on a ring that injection never captured

**Seen:** logic bench at commit 89cd67b (`signoff sim signoff/mdll.toml logic`, plant parameters measured on
the schematic at tt): cold_start_typ_n8 and _n9, the slow and fast variants at N = 8 and 9 and the fast one at
N = 10 raise the lock flag (cycles 280 to 532, within their bounds) while only 3 to 10% of the gated windows
after it take a reference edge; most time out. The chosen bands do hold the targets.
**Cause:** after the band search the DAC starts at ACODE = 16, mid-band. With the bands' DAC span of about 26%
(band 13: 780 to 1013 MHz) the ring then runs 4 to 13% off the target (N = 9 at tt: band 15 at code 16,
1021 MHz for 900 MHz). The injection only captures a reference edge from 0.17 T before the ring's edge t0 to
the 0.5 ns time-out after it: per window, a ring at most about 1.7 to 2.1% fast or 5% slow. Outside it the
phase slips every window, the quantizer's decisions come out balanced over the slip, the integrator's step
gears down to 1/32 LSB on the frequent sign changes, and the lock detector, which sees only the decisions'
balance, declares lock. The loop has no frequency detector that would walk the code into the capture range.
**Fix (not made; for the logic):** start the loop inside the capture range, e.g. a DAC code search by DIV count
in the chosen band after the band search (the earlier Python model of the controller had one), or a start
code computed from the search's count; and make lock conditional on frequency (the DIV count over a window
equal to N times the reference's), so that a slipping phase is never flagged as lock.
**Fix (made, commit 7b1660e):** a DAC code search after the band search (rtl/mdll_bandsearch.sv: binary, by
the same DIV count against REF, K = 128/128, windows up to 128 cycles, the start code the first code at or
over the target) and a lock detector that requires the DIV count to match REF's over 48 cycles
(rtl/mdll_lockdet.sv). Logic bench at commit 8ded77f: every cold start injects every window after its lock
flag (200 or 201 of 200 or 201), flags at 602 to 954 cycles.
