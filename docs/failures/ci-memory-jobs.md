# ci: 24 specification runs at once no longer fit in the machine's memory

**Seen:** the clean-clone run of commit c7075bf (`CI=true bash .ci/run` in a fresh clone, 8 cores, 24 GB, no swap,
started 14:49 UTC on 22 December) ran `signoff run signoff/mdll.toml -j 24`: 35 ngspice at once, 0.62-0.78 GB each,
23.9 GB of 24 used and 0.2 GB available, every ngspice at 9-20 % of a core (the machine paging its programs), load
average 65; after 65 minutes none of the six band runs (349-635 CPU s each in the run of 2016c78) had ended. It was
stopped there: no verdict. The CI of the same commit on the CI host had ended red after 2695 s (`make signoff`'s
Error 1); the part of its output on record holds only the tail of signoff/pending, so its failing check was not
read.
**Cause:** every ngspice of this tree is twice the size of 2016c78's. The kit's models give each transistor instance
its own copy of the binned model cards, some 1 MB an instance, and the DAC's one-gate-a-tap decoder (the fix of
docs/failures/dac-major-carry-dip.md) brought some 440 transistors into every deck of the core: the band deck of tt
-40 C cut to its operating point is 803 MB (`/usr/bin/time -v ngspice -b`), 337 MB without the DAC and 39 MB for
the kit's header and the bias alone. SIGNOFF_JOBS was three times the cores (24), chosen when a deck was 0.3-0.4
GB; the band runs simulate two decks each side by side, so 24 runs were 35 ngspice.
**Fix:** SIGNOFF_JOBS is the smaller of three times the cores and what the memory holds, (MemTotal - 2.3 GB) /
1.6 GB (scripts/signoff_jobs.py; 1.6 GB a band run's two decks, 2.3 GB the drawn ring's run beside and the benches'
Python): 13 on this machine. MemTotal is the machine's size, not its load, so the schedule is the same from run to
run on one machine; a machine with less memory runs fewer at once. The DAC's decoder is the cost to take down
next: it is also some half of every core deck's transistors, and of its CPU seconds (docs/ci.md).
