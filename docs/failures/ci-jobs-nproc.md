# make signoff gave signoff -j 3 on 8 cores

**Seen:** the first clean-clone run of commit c137db3 (`CI=true bash .ci/run`) ran only three band runs at a
time in the IP's specification check, nothing else; the signoff process's command line read
`signoff run signoff/mdll.toml -j 3`.

**Cause:** SIGNOFF_JOBS was `$(shell echo $$(( 3 * $$(nproc) )))`, and the Makefile exports OMP_NUM_THREADS = 1
(one thread for every tool it starts): GNU nproc honours OMP_NUM_THREADS, so it printed 1 inside make.

**Fix:** SIGNOFF_JOBS counts the cores as signoff does for its own default, the CPUs this process may run on
(`len(os.sched_getaffinity(0))`), times three: 24 on 8 cores (commit 05d82a5). The run was stopped and started
again from a fresh clone.
