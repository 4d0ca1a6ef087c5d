# logic bench and reset test: checks that could not fail

**Seen:** at commit 106261b, three checks passed records they should reject. check_standby fired on lock only if
lock changed during standby: a record with lock high from before the request to the release passed. The reset
test (tests/rtl/tb_reset.sv, row reset_unknown) sampled the outputs only while rst_n was low: a copy of the logic
whose KICK register has no reset value (rdata unknown when it is read after the release) printed reset_x = 0.
The cocotb bench read 9 of the 13 outputs: rdata, n0, n1 and cnt_rstb were never looked at.
**Cause:** each check looked only where the design was expected to act (a change of lock, the reset itself, the
pins the plant takes).
**Fix:** check_standby requires lock low from EN's fall to the release; tb_reset releases rst_n and runs the logic
600 cycles in each mode (DIV running, early pseudo-random, the read address through all 16, a standby request),
sampling every output bit after every edge (the KICK copy now prints reset_x = 5); model/rtl_loop.py reads all 13
outputs (an X or Z ends the case) and check_pins judges n1 n0 (the N select), cnt_rstb (= RUN) and rdata (0 in
reset, then CTRL at address 0) in every case. tests/test_logic_checks.py holds a passing record and rejected
ones for each of the five scenario checks and the pin check.
