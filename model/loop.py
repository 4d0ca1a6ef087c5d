"""The model's scenarios: the plant closed by the logic's RTL (model/rtl_loop.py), and the lock figures.

The controller is the RTL itself (rtl/mdll_ctrl.sv on Icarus, through cocotb), not a copy of it, so the
model's figures come from the logic that is signed off. "Lock" is the transistor loop bench's own criterion
(scripts/measure.py lock_time): the injected cycle's period error stays within 15 ps from that cycle to the
end of the record, for at least 10 cycles.
"""

from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

from . import rtl_loop  # noqa: E402
from .plant import T_REF  # noqa: E402

LOCK_TOLERANCE = 15e-12
LOCK_SETTLED = 10
SETTLE = 24                  # the SETTLE strap: REF cycles from EN to RUN (the bias settles in 105-128 ns)


class LoopError(RuntimeError):
    """A scenario's simulation did not run."""


def lock_after(windows, t_from):
    """Time of lock (measure.lock_time) among the gated windows (t0, error, ...) at or after t_from; None if
    not locked."""
    chosen = [(w[0], w[1]) for w in windows if w[0] >= t_from]
    if not chosen:
        return None
    return measure.lock_time(chosen, LOCK_TOLERANCE, LOCK_SETTLED)


def cold_start_case(params_path, nsel, slots):
    """Power-up (EN from the first cycle, every node at rest) for `slots` reference cycles."""
    return {"params": str(params_path), "nsel": nsel, "settle": SETTLE, "phases": [{"cycles": slots}]}


def wake_case(params_path, nsel, lock_slots, locked_slots=300, standby_slots=200, after_slots=400):
    """Cold start, standby after lock_slots + locked_slots cycles, release after standby_slots more."""
    return {"params": str(params_path), "nsel": nsel, "settle": SETTLE,
            "phases": [{"cycles": lock_slots + locked_slots}, {"standby": 1}, {"cycles": standby_slots},
                       {"standby": 0}, {"cycles": after_slots}]}


def release_time(record):
    """The standby request's release (s) in a wake record."""
    times = [t for t, name, value in record["changes"] if name == "standby_req" and value == 0]
    if len(times) != 1:
        raise LoopError("the wake record has no single standby release")
    return times[0] * 1e-12


def run_cases(cases, folder, jobs=2):
    """Simulate {name: case} on the RTL; returns {name: record}. Raises LoopError if one does not run."""
    folder = Path(folder)
    build_dir = folder / "sim_build"
    rtl_loop.build(build_dir)
    names = list(cases)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: rtl_loop.simulate(cases[name], folder / name, build_dir), names))
    out = {}
    for name, (record, why) in zip(names, results):
        if record is None:
            raise LoopError(f"scenario {name}: {why}")
        out[name] = record
    return out
