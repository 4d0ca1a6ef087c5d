# logic bench: the lock-detector case judged one trajectory, not the detector

**Seen:** benches/logicbench.py's lock_detect_n10 at commit 106261b required a block between the thresholds
(imbalance over 8, under 16) during its drift. Copies of the logic with the acquisition one cycle shorter or
longer (ACQ_SETTLE 3 or 5) or a capture run of 5 move the cold start's capture by a cycle or so; the drift's
blocks then read 0, 8, 2, 0, 8, 2, 4, 4, 2, 4, 6, 4 and the case failed ("hysteresis not shown"), with the
detector unchanged and doing what it must.
**Cause:** where the loop's limit cycle falls against the detector's 16-cycle blocks is set by the whole
trajectory before the drift; the drift's lean of about 2 of 16 puts a block between the thresholds at one
alignment and not at another.
**Fix:** check_lockdet judges the detector's rules at every block of the record (check_lockdet_rules): lock rises
only after two good blocks (imbalance <= 8 at the final step, the walk's range <= 16) and no slip in the 48 cycles
before; once the loop has settled it is flagged within 49 cycles; it falls at the decision after a block of 16
and within 20 cycles of a slip (a reference period with no DIV rising edge or two, a column the bench now
records); it falls for no other reason while the loop stays closed. The case adds a step outside the capture
range (the ring's frequency x 0.96) so that the slip rule is exercised; the 1% step's drop within 35 cycles and
the lock after its correction stay. The shifted copies pass; copies of the detector that do not drop on a slip,
do not drop on a block of 16, or declare with the count's span short, fail.

**Seen again:** the same case's step checks asked for lock high at the exact cycle the 1% step came ("lock not high
when the frequency step came"): bound to where the trajectory has the flag after the drift, not to the detector. A
drop at a drift's block of 16 (the detector's own rule) or a flag a few cycles after the nominal step cycle fails it.
**Fix:** the case waits for the flag (at most 400 cycles, phases relock_step and relock_slip) before the 1% step and
before the slipping step; each step's checks start from there, and a wait that never sees the flag fails. A record
whose drift drops the flag and whose step comes after the wait passes (tests/test_logic_checks.py); the broken
detectors still fail.
