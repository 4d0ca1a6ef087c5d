"""The model's parameter set: what the model bench measured at one corner, with its checks.

The set is a JSON file (the bench writes params.json into its run folder). load() reads and checks it and
raises ParamError on a missing file, a missing or extra key, a wrong type, a value that is not finite, or a
table that is out of order; it never fills in a default for a missing measurement.

Keys (SI units: seconds, volts):
  corner, vdd, temp             where the parameters were measured
  ring.bands                    band count (2 ** the core's band bits)
  ring.period_mid               [bands] mean ring period at DAC code 16, each band, over one reference period
  ring.gain_bands               the bands where the DAC codes of ring.gain_codes were run too
  ring.gain_codes               the DAC codes of those runs (increasing, 16 among them)
  ring.gain_period              [gain_bands][gain_codes] mean ring periods there
  ring.tune_vctrl               [gain_codes] VCTRL (loaded by the ring) at those codes
  ring.first_edge               RUN rising (at the core's pin) to the ring's first rising edge, from its
                                stopped phase, minus one steady period
  ring.drift, ring.drift_tau    the ring's start-up drift: T(t) = T_ss (1 + drift exp(-t / drift_tau)),
                                t from RUN rising
  dac.levels                    [32] VCTRL at each code (loaded by the ring's control input)
  dac.tau                       the RC filter's time constant (loaded)
  dac.wake_t, dac.wake_ratio    VCTRL over its retained value against the time from EN rising (wake)
  bias.settle                   EN rising to VBN and VBP settled
  tspc.offset                   D edge minus CLK edge at which Q flips (Q = 1, "early", for D earlier)
  injection.measured            false while the injection's transfer is a parameter set, not measured
  injection.strength            share of the phase error that one injection removes (1: full reset)
  injection.offset              the injected edge's static offset from the reference edge
  injection.open_share          the select latch's capture range opens this share of the ring's period
                                before the ring's own edge t0 (a reference already high then is not injected)
  injection.timeout             and closes this long after t0: a later reference is not injected, and with
                                the window open and no reference edge the ring's edge comes at the time-out
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path


class ParamError(ValueError):
    """The parameter file is missing, incomplete or garbled."""


SCHEMA = {
    "corner": str, "vdd": float, "temp": float,
    "ring": {"bands": int, "period_mid": [float], "gain_bands": [int], "gain_codes": [int],
             "gain_period": [[float]], "tune_vctrl": [float], "first_edge": float, "drift": float,
             "drift_tau": float},
    "dac": {"levels": [float], "tau": float, "wake_t": [float], "wake_ratio": [float]},
    "bias": {"settle": float},
    "tspc": {"offset": float},
    "injection": {"measured": bool, "strength": float, "offset": float, "open_share": float, "timeout": float},
}


# The measured plant's figures (optional; model/plant.py Plant(measured=True) needs them), each with the run that
# measured it:
#   measured.injection.x, .e       the injection bench's table: reference edge minus the ring's own edge (x), the
#                                  injected cycle's period error (e), over the cleanly injected range, x increasing
#   measured.injection.x_flip      x at which the quantizer's EARLY flips from 0 to 1 in the injection bench
#   measured.injection.loop_flip   the same flip in the closed loop, at each N of .n (.x; interpolated over N, the
#                                  plant's flip)
#   measured.injection.t_free, .t_nominal   that run's free-running ring period and nominal period
#   measured.dac_tau               the DAC filter's time constant with the ring running
#   measured.generator.tau, .delay the current generator's lag from VCTRL to the ring's frequency: a pole, a delay
#   measured.carry.amplitude, .peak  the top-bit kick: VCTRL's move the wrong way at each change of bit 4 (the
#                                  15/16 carry), its largest size and the time of that largest move after the change
MEASURED = {"injection": {"x": [float], "e": [float], "x_flip": float, "t_free": float, "t_nominal": float,
                          "run": str, "loop_flip": {"n": [float], "x": [float]}},
            "dac_tau": float, "dac_tau_run": str,
            "generator": {"tau": float, "delay": float, "run": str},
            "carry": {"amplitude": float, "peak": float, "run": str}}


def _check(value, kind, where):
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            raise ParamError(f"{where}: expected a table, got {type(value).__name__}")
        missing = sorted(set(kind) - set(value))
        extra = sorted(set(value) - set(kind))
        if missing:
            raise ParamError(f"{where}: missing {', '.join(missing)}")
        if extra:
            raise ParamError(f"{where}: unknown {', '.join(extra)}")
        for key, sub in kind.items():
            _check(value[key], sub, f"{where}.{key}" if where else key)
        return
    if isinstance(kind, list):
        if not isinstance(value, list) or not value:
            raise ParamError(f"{where}: expected a non-empty list")
        for index, item in enumerate(value):
            _check(item, kind[0], f"{where}[{index}]")
        return
    if kind is bool:
        if not isinstance(value, bool):
            raise ParamError(f"{where}: expected true or false")
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParamError(f"{where}: expected an integer")
    elif kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamError(f"{where}: expected a finite number, got {value!r}")
    elif kind is str:
        if not isinstance(value, str):
            raise ParamError(f"{where}: expected a string")


def _increasing(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParamError(f"{where} must increase")


@dataclass
class Params:
    data: dict

    def __getitem__(self, key):
        return self.data[key]


def validate(data):
    """Check a parameter table (as loaded from JSON); return Params or raise ParamError. The "measured" section
    is optional (MEASURED); when present it is checked as strictly as the rest."""
    measured = data.get("measured") if isinstance(data, dict) else None
    if measured is not None:
        _check(measured, MEASURED, "measured")
        inj = measured["injection"]
        if len(inj["x"]) != len(inj["e"]) or len(inj["x"]) < 2:
            raise ParamError("measured.injection: x and e must pair up, two points or more")
        _increasing(inj["x"], "measured.injection.x")
        flip = inj["loop_flip"]
        if len(flip["n"]) != len(flip["x"]):
            raise ParamError("measured.injection.loop_flip: n and x must pair up")
        _increasing(flip["n"], "measured.injection.loop_flip.n")
        if measured["dac_tau"] <= 0 or measured["generator"]["tau"] < 0 or measured["generator"]["delay"] < 0:
            raise ParamError("measured: dac_tau must be positive, the generator's pole and delay not negative")
        if measured["carry"]["peak"] <= 0:
            raise ParamError("measured.carry.peak must be positive")
        data = {key: value for key, value in data.items() if key != "measured"}
    _check(data, SCHEMA, "")
    ring, dac = data["ring"], data["dac"]
    if ring["bands"] < 2 or len(ring["period_mid"]) != ring["bands"]:
        raise ParamError("ring.period_mid needs one period per band")
    if any(p <= 0 for p in ring["period_mid"]):
        raise ParamError("ring.period_mid: periods must be positive")
    _increasing(ring["gain_bands"], "ring.gain_bands")
    _increasing(ring["gain_codes"], "ring.gain_codes")
    if 16 not in ring["gain_codes"]:
        raise ParamError("ring.gain_codes must hold code 16 (the band sweep's code)")
    if not all(0 <= b < ring["bands"] for b in ring["gain_bands"]):
        raise ParamError("ring.gain_bands outside 0..bands-1")
    if len(ring["gain_period"]) != len(ring["gain_bands"]) or any(
            len(row) != len(ring["gain_codes"]) for row in ring["gain_period"]):
        raise ParamError("ring.gain_period must be [gain_bands][gain_codes]")
    if any(p <= 0 for row in ring["gain_period"] for p in row):
        raise ParamError("ring.gain_period: periods must be positive")
    if len(ring["tune_vctrl"]) != len(ring["gain_codes"]):
        raise ParamError("ring.tune_vctrl needs one level per gain code")
    _increasing(ring["tune_vctrl"], "ring.tune_vctrl")
    if ring["drift_tau"] <= 0 or ring["first_edge"] < 0:
        raise ParamError("ring.drift_tau must be positive and ring.first_edge not negative")
    if len(dac["levels"]) != 32:
        raise ParamError("dac.levels needs 32 levels")
    _increasing(dac["levels"], "dac.levels")
    if dac["tau"] <= 0:
        raise ParamError("dac.tau must be positive")
    if len(dac["wake_t"]) != len(dac["wake_ratio"]) or len(dac["wake_t"]) < 2:
        raise ParamError("dac.wake_t and dac.wake_ratio must pair up")
    _increasing(dac["wake_t"], "dac.wake_t")
    if data["bias"]["settle"] < 0:
        raise ParamError("bias.settle must not be negative")
    inj = data["injection"]
    if not 0 < inj["strength"] <= 1:
        raise ParamError("injection.strength must lie in (0, 1]")
    if not 0 < inj["open_share"] < 0.5 or inj["timeout"] <= 0:
        raise ParamError("injection.open_share must lie in (0, 0.5) and injection.timeout be positive")
    if measured is not None:
        data = dict(data, measured=measured)
    return Params(data)


def load(path):
    """Read and check a parameter file; raise ParamError if it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"parameter file {path} is not JSON: {error}") from None
    return validate(data)


def save(params, path):
    validate(params.data if isinstance(params, Params) else params)
    data = params.data if isinstance(params, Params) else params
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
