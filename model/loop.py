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


def settled(record, cycles=200):
    """The end of a record, for the log: (mean, least and greatest of the integrator's value in DAC LSB over the
    last `cycles` REF cycles, or None when the record does not hold the integrator's probe `acc` or it was
    unknown (-1) in one of them; least and
    greatest injected-cycle error (s) of the windows in those cycles). The lock criterion is met only if the
    errors stay within LOCK_TOLERANCE: near a whole DAC code the delta-sigma's LSB toggles are isolated, each
    a kick of some 0.2 LSB to the ring's phase (docs/failures/model-lock-code-fraction.md). Raises LoopError on
    a record with no cycles or no window in them."""
    rows = record["cycles"][-cycles:]
    if not rows:
        raise LoopError("the record holds no REF cycle")
    t_from = rows[0][0] * T_REF
    errors = [w[1] for w in record["windows"] if w[0] >= t_from]
    if not errors:
        raise LoopError(f"no injected window in the record's last {len(rows)} cycles")
    acc = None
    if "acc" in record["pins"]:
        column = record["pins"].index("acc")
        values = [row[column] / 256 for row in rows]
        if min(values) >= 0:
            acc = (sum(values) / len(values), min(values), max(values))
    return acc, (min(errors), max(errors))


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


KICK_RESET = 4               # rtl/mdll_ctrl.sv's parameter KICK: KICK.amount at reset
A_KICK = 0x6                 # rtl/mdll_regs.sv: register KICK


def kick_case(params_path, nsel, band, code, kick_slot=600, after_slots=60, kick_amount=KICK_RESET):
    """The logic's manual mode (strap_manual: no band or code search, band and start code from the straps, as
    the transistor loop bench starts on its presets), then the kick input raised a quarter period after the
    REF rising edge of cycle kick_slot - 1 and held: the logic's synchroniser puts the kicked cycle (the
    DAC code plus kick_amount for one REF cycle) at kick_slot + 1. A kick_amount other than KICK.amount's
    reset value is written to register KICK once the logic is out of reset (rtl_loop.WRITE_FROM)."""
    if not 0 <= kick_amount <= 31:
        raise ValueError(f"kick amount {kick_amount} outside 0..31")
    if kick_slot < rtl_loop.WRITE_FROM + 2:
        raise ValueError(f"kick slot {kick_slot} must be at least {rtl_loop.WRITE_FROM + 2} (after the reset)")
    phases = [{"cycles": rtl_loop.WRITE_FROM}]
    if kick_amount != KICK_RESET:
        phases += [{"write": [A_KICK, int(kick_amount)]}]
    phases += [{"cycles": kick_slot - 1 - rtl_loop.WRITE_FROM}, {"kick": 1}, {"cycles": after_slots + 1}]
    return {"params": str(params_path), "nsel": nsel, "settle": SETTLE, "manual": [int(band), int(code)],
            "phases": phases}


def kick_response(record):
    """A kick record's figures: (t_kick, the kicked cycle's opening REF edge in s; the gated windows as
    (t0, injected-cycle error); events: kick_code_step, the kicked cycle's DAC code minus the cycle before
    it, and kick_code_after, the cycle after it minus the cycle before). Raises LoopError when the record
    holds no single kick or ends before the cycle after the kicked one."""
    rises = [t for t, name, value in record["changes"] if name == "kick" and value == 1]
    if len(rises) != 1:
        raise LoopError(f"the kick record has {len(rises)} rises of the kick input, not one")
    kicked = int(rises[0] * 1e-12 // T_REF) + 2          # the second REF rising edge after the rise
    pins = record["pins"]
    dac = pins.index("dac")
    rows = {row[0]: row for row in record["cycles"]}
    if any(k not in rows for k in (kicked - 1, kicked, kicked + 1)):
        raise LoopError(f"the kick record ends before cycle {kicked + 1} (the cycle after the kicked one)")
    events = {"kick_code_step": rows[kicked][dac] - rows[kicked - 1][dac],
              "kick_code_after": rows[kicked + 1][dac] - rows[kicked - 1][dac]}
    errors = [(w[0], w[1]) for w in record["windows"]]
    return kicked * T_REF, errors, events
