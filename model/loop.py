"""The plant and a controller closed, slot by slot, and the lock figures.

"Lock" is the transistor loop bench's own criterion (scripts/measure.py lock_time): the injected cycle's
period error stays within 15 ps from that cycle to the end of the record, for at least 10 cycles.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

from .controller import Controller  # noqa: E402
from .plant import T_REF, Plant  # noqa: E402

LOCK_TOLERANCE = 15e-12
LOCK_SETTLED = 10


@dataclass
class Record:
    errors: list = field(default_factory=list)     # (t0, injected-cycle error) per gated window
    trace: list = field(default_factory=list)      # (t, dac, band, en, run, inj, vctrl, period, early)
    events: dict = field(default_factory=dict)


def run(plant, controller, slots, record=None, on_slot=None):
    """Close the loop for `slots` reference slots. on_slot(k, controller) may set the controller's inputs
    (standby request) before slot k's opening edge."""
    record = record or Record()
    early = plant.q
    for _ in range(slots):
        k = plant.k
        if on_slot:
            on_slot(k, controller)
        if plant.ref_present(k):
            pins = controller.ref_edge(early)
        else:
            pins = controller.pins
        slot = plant.step(pins.dac, pins.band, pins.en, pins.run, pins.inj, pins.nsel)
        for _edge in slot.div_edges:
            controller.div_edge()
        # the logic samples, at the closing edge, the level the quantizer held during the slot
        early = slot.early
        record.errors += [(t0, error) for t0, error, _ in slot.windows]
        record.trace.append((k * T_REF, pins.dac, pins.band, pins.en, pins.run, pins.inj, slot.vctrl,
                             slot.period, slot.early))
    return record


def lock_after(errors, t_from):
    """Time of lock (measure.lock_time) among the injected cycles after t_from; None if not locked."""
    chosen = [(t, e) for t, e in errors if t >= t_from]
    if not chosen:
        return None
    return measure.lock_time(chosen, LOCK_TOLERANCE, LOCK_SETTLED)


def cold_start(params, nsel, slots=3000, **controller_options):
    """Power-up (EN from the first edge, every node at rest) to lock: returns (lock time or None, record,
    controller)."""
    plant = Plant(params)
    controller = Controller(nsel, params["ring"]["bands"], **controller_options)
    record = run(plant, controller, slots)
    return lock_after(record.errors, 0.0), record, controller


def wake(params, nsel, lock_slots=3000, locked_slots=300, standby_slots=200, after_slots=400, **options):
    """Cold start to lock, standby for standby_slots, then release: returns (wake time from the release to
    lock or None, cold-start lock time, record, controller)."""
    plant = Plant(params)
    controller = Controller(nsel, params["ring"]["bands"], **options)
    record = run(plant, controller, lock_slots)
    t_lock = lock_after(record.errors, 0.0)
    if t_lock is None:
        return None, None, record, controller
    k_standby = plant.k + locked_slots
    k_release = k_standby + standby_slots

    def requests(k, ctrl):
        ctrl.standby = 1 if k_standby <= k < k_release else 0

    run(plant, controller, locked_slots + standby_slots + after_slots, record, requests)
    t_release = k_release * T_REF
    t_wake = lock_after(record.errors, t_release)
    record.events.update(t_standby=k_standby * T_REF, t_release=t_release)
    return (None if t_wake is None else t_wake - t_release), t_lock, record, controller


def reference_loss(params, nsel, lock_slots=3000, locked_slots=200, lost_slots=100):
    """Cold start to lock, then the reference stops: returns (slots from the last reference edge until
    ref_lost, the largest frequency error on frozen codes as a share of N f_ref, record)."""
    state = {"loss": math.inf}
    plant = Plant(params, ref_present=lambda k: k < state["loss"])
    controller = Controller(nsel, params["ring"]["bands"])
    record = run(plant, controller, lock_slots)
    if lock_after(record.errors, 0.0) is None:
        return None, None, record
    state["loss"] = plant.k + locked_slots
    flagged = None
    worst = 0.0
    target = T_REF / (8 + nsel)
    for _ in range(locked_slots + lost_slots):
        run(plant, controller, 1, record)
        if plant.k > state["loss"]:
            if controller.ref_lost and flagged is None:
                flagged = plant.k - state["loss"]
            period = record.trace[-1][7]
            if controller.ref_lost and math.isfinite(period):
                worst = max(worst, abs(period - target) / target)
    return flagged, worst * 100, record


class ManualController(Controller):
    """The logic's manual mode (strap_manual): after BIAS the loop closes on a given band and start code,
    with no band or code search (the transistor loop bench starts the same way, on its presets)."""

    def __init__(self, nsel, bands, band, code, **options):
        super().__init__(nsel, bands, preset_code=code, **options)
        if not 0 <= band < bands:
            raise ValueError(f"band {band} outside 0..{bands - 1}")
        self.band = band

    def ref_edge(self, early):
        if self.state == "BIAS" and self.count >= self.settle:
            self.state, self.run = "CLOSE", 1
        return super().ref_edge(early)


def kick_step(params, nsel, band, code, kick_slot=600, after_slots=60, kick_amount=4):
    """A manual start on (band, code), then the kick input raised before slot kick_slot's opening edge and
    held: the logic's synchroniser puts the kicked slot (DAC code plus kick_amount for one slot) at
    kick_slot + 1. Returns (record, t_kick: the kicked slot's opening edge, controller); record.events
    holds the kicked slot's code step (its code minus the slot before it)."""
    plant = Plant(params)
    controller = ManualController(nsel, params["ring"]["bands"], band, code, kick_amount=kick_amount)

    def kick(k, ctrl):
        ctrl.kick = 1 if k >= kick_slot else 0

    record = run(plant, controller, kick_slot + after_slots, on_slot=kick)
    kicked = kick_slot + 1
    record.events.update(kick_code_step=record.trace[kicked][1] - record.trace[kicked - 1][1],
                         kick_code_after=record.trace[kicked + 1][1] - record.trace[kicked - 1][1])
    return record, kicked * T_REF, controller
