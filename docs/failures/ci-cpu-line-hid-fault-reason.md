# CI red: the benches' CPU line hid the circuit faults' reason

**Seen:** the clean-clone `CI=true bash .ci/run` of commit 407da66 (8 cores, empty HOME): the specification check
OPEN (every failing row on signoff/pending), but the faults' part FAIL, 1 of 3: band_bit4_weight and
dac_filter_cap_small "exited with 1 and did not print" their `says` text. signoff quoted the failing bench's last
output line, which was `bench cpu: 1.2 s (...)`.

**Cause:** every command bench printed its CPU line at exit (an atexit handler of benches/mdllbench.py, commit
0bd4ace), after the bench's own failure message; signoff reads a command bench's
failure from its last line, and a fault's `says` from that.

**Fix:** the CPU line goes into the run folder's bench_cpu.txt, never to the output (mdllbench.report_cpu_at_exit;
tests/test_schedule.py checks that nothing is printed), and scripts/ci_jobs.py reads it there (and, for the runs
made before, from the end of command.log). Both fault commands rerun by hand in patched copies of the tree
(`signoff sim signoff/mdll.toml bank --corner tt`, `... dacfilter --corner tt`) print their reasons again:
"band bank weights off their binary values: bit 4 on na weighs 7.22 units against 16" and "DAC filter time
constant outside its design bounds: 7.97 ns, not within 20-120 ns".
