"""SIGNOFF_JOBS from the machine's cores and memory (scripts/signoff_jobs.py)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import signoff_jobs as sj  # noqa: E402

MEMINFO = "MemTotal:       24682292 kB\nMemFree:        23000000 kB\nMemAvailable:   23500000 kB\n"


def test_memtotal_is_read_in_gib_not_kb_or_mb():
    assert sj.mem_total_gib(MEMINFO) == pytest.approx(23.539, abs=1e-3)


def test_memtotal_not_memfree_or_available():
    text = "MemFree:        1000 kB\nMemAvailable:   2000 kB\nMemTotal:       16777216 kB\n"
    assert sj.mem_total_gib(text) == pytest.approx(16.0)


@pytest.mark.parametrize("text", ["", "MemFree: 1000 kB\n", "MemTotal: lots kB\n", "MemTotal: 1000 MB\n"])
def test_a_missing_or_garbled_memtotal_fails(text):
    with pytest.raises(sj.JobsError):
        sj.mem_total_gib(text)


def test_the_memory_binds_on_this_machine():
    # 8 cores and 23.5 GiB: (23.54 - 2.3) / 1.6 = 13.3 -> 13 runs, not 3 x 8 = 24
    assert sj.jobs(8, 23.54) == 13


def test_the_cores_bind_on_a_large_memory():
    assert sj.jobs(2, 256.0) == 6
    assert sj.jobs(8, 256.0) == 24


def test_the_smaller_bound_wins_in_both_orders():
    # memory for 4 runs with 8 cores, and cores for 3 runs with memory for 10
    assert sj.jobs(8, 2.3 + 4 * 1.6 + 0.1) == 4
    assert sj.jobs(1, 2.3 + 10 * 1.6 + 0.1) == 3


def test_at_least_one_run_on_a_small_machine():
    assert sj.jobs(8, 2.0) == 1


def test_no_machine_fails():
    with pytest.raises(sj.JobsError):
        sj.jobs(0, 16.0)
    with pytest.raises(sj.JobsError):
        sj.jobs(8, 0.0)
