# ring: the first periods after RUN rises are long (the generator restarts from zero current)

**Seen** (benches/ring.sp, schematic, tt 27 C, band 24, code 16, the five-bit ring): the first period after RUN
rises is 61% longer than the settled one (first_period_err_pct = 61.4), the first edge comes 1.7 ns after RUN
(restart_delay_ps = 1697), and the tuning sweep measured 4-9 ns after RUN read 8-9% slow (band 24 code 16:
813 MHz against 892 MHz measured 15-35 ns after RUN). In the same run the injection test (SEL pulsed around a REF
edge 19 ns after RUN) moved the ring's edge by 54 ps for a 150 ps shift of REF (inj_follow_err_ps = 96).
**Cause:** RUN gates the generator's fixed part (the drive replica's gate is RUN, so that standby draws no
current); at RUN's rise VCP1, VCN and VCP start from zero current and settle with VCP1's time constant (about
3 ns, 2.7 pF of mirror gates, docs/failures/bands-settling.md), so the ring runs slow for its first 10-20 ns.
**Fix (bench):** the tuning sweep of benches/ring.sp now measures from 25 ns (not rerun yet); the band bench
and the ring bench measure settled rings.
**Open:** for wake (relock within 12 reference cycles), the generator must be running before RUN rises (a
separate enable that rises with the bias's EN, or a replica gated by EN), or VCP1's capacitance cut several
times (fewer, shorter mirror units); the injection test should be repeated with a settled ring.
