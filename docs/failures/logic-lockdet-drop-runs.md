# logic: the N = 9 limit cycle drops lock at the old threshold

**Seen:** logic bench on the way to commit 8ded77f, cold_start_typ_n9: the lock flag falls 96 cycles after it
rose and rises again 48 cycles later; every window injected; standby_n9 then finds no lock at its request.
**Cause:** the loop's limit cycle at N = 9 (band 15, code 6 to 7) has runs of 13 to 14 decisions of each sign
(period about 28 cycles: the loop delay and the DAC filter against the 1/32 LSB step); a 16-cycle block that
holds a run of 14 reads imbalance 12, the dropping threshold then.
**Fix:** drop at a block of one sign throughout (UNBAL = 16) or at a count error, not at 12
(rtl/mdll_lockdet.sv; the logic bench's BAL and UNBAL follow the detector's).
