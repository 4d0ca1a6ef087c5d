"""How many specification runs `make signoff` lets signoff start at once (SIGNOFF_JOBS).

    python3 scripts/signoff_jobs.py            prints the count for this machine

The count is the smaller of two capacities of the machine, neither of them its load:
  - three times the cores this process may run on (len(os.sched_getaffinity(0)), as signoff counts them for its
    own default), so that every long chain starts at once where memory allows (docs/ci.md, How the work is
    scheduled);
  - what the machine's memory holds: (MemTotal - RESERVE_GIB) / RUN_GIB, MemTotal read from /proc/meminfo.
    RUN_GIB is the largest run's memory: a band run simulates its two code decks side by side (benches/bands.py
    WIDTH), each ngspice 0.80 GB at its operating point (`/usr/bin/time -v ngspice -b` on the band deck of tt
    -40 C cut to its operating point, commit c7075bf: 803 MB; the kit's models give every transistor instance
    its own copy of the binned model cards, some 1 MB each, and the DAC's decoder is some 440 of the core's
    transistors). RESERVE_GIB holds the drawn ring's run beside it (two ring runs at 0.64 GB) and the benches'
    Python processes.
With three times the cores (24 on 8 cores) and this tree's 0.7-0.8 GB a deck, some 35 ngspice at once needed more
than the machine's 24 GB: the clean-clone run of c7075bf thrashed (every ngspice at 9-20 % of a core, 0.2 GB
free, the band runs unfinished after 65 minutes) and was stopped (docs/failures/ci-memory-jobs.md).
A missing or unreadable MemTotal is an error (exit 1), never a guess.
"""

from __future__ import annotations

import os
import re
import sys

RUN_GIB = 1.6          # the largest run: a band run's two decks side by side, 0.80 GB each
RESERVE_GIB = 2.3      # the drawn ring's run beside (2 x 0.64 GB) and the benches' Python processes
CORES_FACTOR = 3       # runs a core when memory is no bound


class JobsError(RuntimeError):
    """The machine's memory can't be read."""


def mem_total_gib(meminfo_text):
    """MemTotal of /proc/meminfo's text, in GiB; raises JobsError when it is missing or garbled."""
    match = re.search(r"^MemTotal:\s+(\d+)\s+kB\s*$", meminfo_text, re.MULTILINE)
    if not match:
        raise JobsError("no 'MemTotal: N kB' line in /proc/meminfo")
    return int(match.group(1)) / (1024 * 1024)


def jobs(cores, total_gib, run_gib=RUN_GIB, reserve_gib=RESERVE_GIB):
    """Runs at once: min(CORES_FACTOR x cores, (total - reserve) / run), at least 1."""
    if cores < 1 or total_gib <= 0:
        raise JobsError(f"cores {cores} and memory {total_gib} GiB: not a machine")
    by_memory = int((total_gib - reserve_gib) // run_gib)
    return max(1, min(CORES_FACTOR * cores, by_memory))


def main():
    try:
        with open("/proc/meminfo") as handle:
            total = mem_total_gib(handle.read())
        print(jobs(len(os.sched_getaffinity(0)), total))
    except (OSError, JobsError) as error:
        print(f"signoff_jobs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
