"""Integrated-jitter estimate of the MDLL at 1.0 GHz, from device noise and impulse sensitivities.

The specification's row jitter asks for the integrated rms jitter from 100 kHz to 50 MHz at 1.0 GHz as an
estimate from device noise (.noise and impulse-sensitivity runs), not a noise simulation: ngspice has no
periodic noise analysis and its devices are silent in transient. Every figure here is such an estimate
from simulated sensitivities and device noise of the transistor netlists the run is given (in every run of
signoff/mdll.toml the drawn ring's extraction with the other blocks' schematics); none is a noise simulation,
and the jitter of a noiseless transient is never used as random jitter.

Method (docs/jitter.md has the equations and assumptions):
1. Operating point. Open-loop runs of the whole core (N = 10, injection off) find the band whose code-16
   frequency lies nearest 1.0 GHz and, in it, the DAC code nearest 1.0 GHz (and the ring's frequency step
   per code).
2. Impulse sensitivity (ISF). Charge kicks, alternately +q and -q, on each of the ring's nodes at phases
   spread over the cycle, in one long free-running transient; the steady shift of the ring's edges after
   each kick, against a smooth fit of the unkicked edges, gives gamma(x) = dphi/dq in rad/C (Hajimiri's
   Gamma(x)/q_max). The starving lines VCN and VCP, which every stage shares, get their sensitivity from a
   small DC current into each (their ISF is flat at the band's frequencies: a quasi-static dc value).
3. Device noise. The ring is frozen at phases of its cycle (its nodes and starving lines held at the
   voltages of a free-running transient by DC sources) and .noise gives every device's contribution to the
   short-circuit noise current of each held node: white and flicker, of the stage devices, the starving
   mirrors, the band bank, the ring's current generator, the bias, the DAC's string and switches and its
   filter resistor (onto VCTRL, through the generator), and the loads.
4. Free ring. Hajimiri's model with cyclostationary noise: for node k and device d, with
   g(x, F) = gamma_k(x) sqrt(S_dk(x, F)) and C_n(F) its n-th Fourier coefficient over the cycle,
       S_phi(f) = [ |C_0(f)|^2 + sum_{n>=1} 2 |C_n(n f0)|^2 ] / (2 pi f)^2     (rad^2/Hz, one-sided)
   For a flat ISF and white noise this is L(f) = S_phi/2 = Gamma_rms^2 i_n^2 / (2 q_max^2 (2 pi f)^2).
   The delta-sigma modulator's shaped quantization noise enters as frequency noise through the DAC filter
   and the generator's V-to-I (a quantization term, kept as a source of its own).
5. MDLL. The injection replaces the ring's edge every reference cycle (strength beta) and the loop trims the
   ring's frequency (bandwidth f_L, about 2 MHz). The phase error at the last edge before each injection:
       theta[k] = (1 - beta) theta[k-1] + w[k] + u[k],   u[k] = u[k-1] - K theta[k-1],
   w[k] the free ring's phase gathered over the reference cycle, so
       H(z) = (1 - z^-1)^2 / ((1 - z^-1)(1 - (1 - beta) z^-1) + K z^-1),
   applied to the free ring's phase noise sampled at the reference rate (its aliases folded in).
6. Jitter: jitter_ps = sqrt(2 * integral of L(f), 100 kHz..50 MHz) / (2 pi f0), f0 = 1.0 GHz.

API: estimate(corner_env, folder) -> dict. Command line (a bench run by signoff, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and SIGNOFF_CORNER/_VDD/_TEMP set): python3 -m model.jitter
"""

from __future__ import annotations

import json
import math
import os
import re
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _path in (ROOT / "benches", ROOT / "scripts"):
    if str(_path) not in sys.path:
        sys.path.insert(0, str(_path))

import measure  # noqa: E402

F0 = 1.0e9                  # the specification's output frequency
F_REF = 100e6               # the reference
N_MULT = 10                 # N at 1.0 GHz
BAND_LOW, BAND_HIGH = 100e3, 50e6   # the specification's integration band
LOOP_BANDWIDTH = 2e6        # the loop's bandwidth (design figure), the corner of the loop's high-pass
BETA = 1.0                  # injection strength: the mux replaces the ring's edge by the reference's
KICK_CHARGE = 1.0e-15       # charge of a kick on a ring node (C): about 1% of a node's swing charge
KICKS_PER_NODE = 10         # each node's kicks step through its cycle by 1/10 (jitter_ps moved by 0.01 %
                            # against 20 a node, the ISF-borne parts by 2 to 4 %: docs/jitter.md)
KICK_SPACING = 2            # whole ring cycles between kicks (a kick then 1/KICKS_PER_NODE of a cycle more)
KICK_SKIP = 1               # rising edges left out after each kick (its amplitude transient)
KICK_LEAD = 8               # ring cycles before the first kick (the start-up settles within about 8 ns)
LINE_CURRENT = 0.5e-6       # DC current into a starving line for its sensitivity (A)
NOISE_PHASES = 16           # frozen phases of the cycle for .noise
NOISE_DECKS = 1             # decks the frozen phases are shared among (each deck reads the kit's models anew,
                            # some 10 to 17 s of CPU: one deck)
ISF_GRID = 240              # points of the cycle on which ISF and noise are combined
MAX_HARMONIC = 30           # harmonics of f0 whose noise folds to the offset
ALIAS_SPAN = 10             # reference-rate aliases folded into the sampled phase (|f + m f_ref| < 1 GHz)
T_MAX = 10e-12              # largest time step of the transients (about T/100 at 1 GHz)
SWEEP_STOP, SWEEP_FROM = 24.0037e-9, 18e-9   # the chosen band's codes: after the start-up's settling
SEEK_STOP, SEEK_FROM = 10.0037e-9, 6e-9     # the band search's short runs (their period within some 0.1 % of the
                                            # settled one: 993.0..994.2 ps against 994.2 ps at tt)
SEEK_LONG_STOP = 14.0037e-9  # a band search run with fewer than three rising edges in SEEK_FROM..SEEK_STOP (a band
                             # slower than 750 MHz may hold two: band 10 at 550 MHz on the drawn ring at tt) is run
                             # again to here: three edges in SEEK_FROM..SEEK_LONG_STOP down to 375 MHz
T_MAX_SWEEP = 16e-12        # the operating-point runs: 55 steps a cycle at 1.14 GHz (their frequencies unknown)
STEP_RULE = 50              # the project's step rule: at least 50 time points a ring cycle where a frequency, a
                            # period or a phase is read, 200 where jitter is (a period spread: no run here reads one)
ISF_STEP_RULE = STEP_RULE   # the kicked and free runs read each kick's phase shift (the ISF): a phase, the rule's 50
                            # (the 200 of the shared notes is for jitter read from a transient's edges, a spread
                            # of periods, which no run of the estimate reads; jitter_ps comes from ISF x .noise); at
                            # 208 points a cycle (ISF_STEPS 210, a pacer) jitter_ps was 24.4822 against 24.4809 at
                            # 99 (10 ps), the same run at tt: the finer step changes no figure
STEPS_FREQUENCY = 55        # a run at a known frequency f that reads a frequency: largest step 1/(55 f)
ISF_STEPS = STEPS_FREQUENCY # the kicked and free runs: 1/(ISF_STEPS f), at most T_MAX; finer than T_MAX, a pacer
                            # gives it from FINE_LEAD cycles before the first kick (jitter_decks.pacer)
STEP_MARGIN = 1.1           # over the operating point's frequency (the start-up runs some 10 % off it)
LINE_STOP, LINE_FROM = 13.0037e-9, 6e-9   # stop times off the step grid (see _run_tran)
FINE_LEAD = 2               # ring cycles before the first kick from which the kicked and free runs take fine steps


RECORD = "jitter_runs.json"     # what estimate() ran, for analyse()


class JitterError(RuntimeError):
    """The estimate could not be made: a missing input, a failed simulation, an unusable result."""


# ====================================================================== arithmetic (tested alone)

def periodic_interp(x, y, grid):
    """Values at `grid` (cycles, 0..1) of samples (x in cycles, any order), linear and periodic."""
    x = np.mod(np.asarray(x, float), 1.0)
    y = np.asarray(y, float)
    if x.size < 3 or x.size != y.size or not np.all(np.isfinite(y)):
        raise JitterError(f"an ISF or noise curve needs at least 3 finite samples, got {x.size}")
    order = np.argsort(x)
    return np.interp(np.mod(grid, 1.0), x[order], y[order], period=1.0)


def free_phase_psd(f, gamma, amp_low, amp_harm, f0=F0):
    """One-sided phase-noise PSD (rad^2/Hz) of noise sources at one node, Hajimiri's model.

    f: offsets (Hz), shape (nf,). gamma: the ISF on a uniform grid over one cycle (rad/C), shape (grid,).
    amp_low: the sources' short-circuit noise-current amplitude sqrt(PSD) (A/sqrt(Hz)) on the grid at the
    offsets, shape (..., grid, nf); amp_harm: the same at the harmonics n f0, n = 1..nh, shape (..., grid, nh).
    The n = 0 term takes the noise at the offset itself (flicker and white), each harmonic the noise near
    n f0 with both sidebands: S = [ |C_0(f)|^2 + sum_n 2 |C_n(n f0)|^2 ] / (2 pi f)^2, C_n the n-th Fourier
    coefficient over the cycle of gamma(x) * amplitude(x). Returns shape (..., nf).
    """
    f = np.asarray(f, float)
    gamma = np.asarray(gamma, float)
    amp_low = np.asarray(amp_low, float)
    amp_harm = np.asarray(amp_harm, float)
    grid = gamma.size
    if np.any(f <= 0):
        raise JitterError("offsets must be positive")
    if amp_low.shape[-2:] != (grid, f.size) or amp_harm.shape[-2] != grid:
        raise JitterError(f"noise arrays {amp_low.shape}, {amp_harm.shape} do not match the grid {grid} and {f.size} offsets")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(amp_low)) and np.all(np.isfinite(amp_harm))):
        raise JitterError("non-finite ISF or noise")
    c0 = np.einsum("g,...gf->...f", gamma, amp_low) / grid
    harmonics = min(amp_harm.shape[-1], grid // 2)
    phase = np.arange(grid) / grid
    rotor = np.exp(-2j * np.pi * np.outer(phase, np.arange(1, harmonics + 1)))      # (grid, nh)
    cn = np.einsum("g,...gn,gn->...n", gamma, amp_harm[..., :harmonics], rotor) / grid
    folded = 2 * np.sum(np.abs(cn) ** 2, axis=-1)
    return (c0 ** 2 + folded[..., None]) / (2 * np.pi * f) ** 2


def interp_matrix(x, grid):
    """Matrix M (len grid, len x) of periodic linear interpolation: values on grid = M @ values at x."""
    x = np.mod(np.asarray(x, float), 1.0)
    eye = np.eye(x.size)
    return np.stack([periodic_interp(x, eye[i], grid) for i in range(x.size)], axis=1)


def hajimiri_white_L(gamma_rms_over_qmax, noise_psd, f):
    """Textbook 1/f^2 level: L(f) = Gamma_rms^2 / q_max^2 * i_n^2/df / (2 (2 pi f)^2) (linear, 1/Hz)."""
    return gamma_rms_over_qmax ** 2 * noise_psd / (2 * (2 * np.pi * np.asarray(f, float)) ** 2)


def loop_gain_for(f_loop, f_ref=F_REF):
    """The integrator gain K whose loop factor |1 - z^-1|^2 / |1 - (1-K) z^-1|^2 is 1/2 at f_loop."""
    if not 0 < f_loop < f_ref / 4:
        raise JitterError(f"loop bandwidth {f_loop} Hz outside (0, f_ref/4)")
    c = math.cos(2 * math.pi * f_loop / f_ref)
    a = c - math.sqrt((1 - c) * (3 - c))
    return 1 - a


def mdll_transfer(f, f_ref=F_REF, beta=BETA, loop_gain=None, f_loop=LOOP_BANDWIDTH):
    """H(z) from the free ring's phase to the phase at the last edge before each injection.

    H = (1 - z^-1)^2 / ((1 - z^-1)(1 - (1 - beta) z^-1) + K z^-1), z = exp(j 2 pi f / f_ref); K from f_loop
    unless given. Raises for beta outside (0, 1] or an unstable loop (a wrong sign of K among them).
    """
    if not 0 < beta <= 1:
        raise JitterError(f"injection strength beta = {beta} outside (0, 1]")
    k = loop_gain_for(f_loop, f_ref) if loop_gain is None else loop_gain
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / f_ref)
    if k == 0:          # injection alone: the pole at z = 1 cancels
        return (1 - zi) / (1 - (1 - beta) * zi)
    # poles: z^2 - (2 - beta - K) z + (1 - beta) = 0
    poles = np.roots([1.0, -(2 - beta - k), 1 - beta])
    if np.any(np.abs(poles) >= 1):
        raise JitterError(f"the loop is unstable (K = {k}, beta = {beta}: poles {poles})")
    return (1 - zi) ** 2 / ((1 - zi) * (1 - (1 - beta) * zi) + k * zi)


def sampled_output_psd(f, free_psd, f_ref=F_REF, beta=BETA, loop_gain=None, f_loop=LOOP_BANDWIDTH,
                       alias_span=ALIAS_SPAN):
    """One-sided PSD (rad^2/Hz) of the phase at the injection instants, for offsets 0 < f <= f_ref/2.

    free_psd(F): the free ring's one-sided phase PSD at F (> 0). The free phase, sampled at the reference
    rate, folds its aliases |f + m f_ref| (|m| <= alias_span) onto f before H applies.
    """
    f = np.asarray(f, float)
    if np.any(f <= 0) or np.any(f > f_ref / 2 * (1 + 1e-9)):
        raise JitterError("sampled offsets must lie in (0, f_ref/2]")
    folded = np.zeros_like(f)
    for m in range(-alias_span, alias_span + 1):
        folded = folded + free_psd(np.abs(f + m * f_ref))
    return np.abs(mdll_transfer(f, f_ref, beta, loop_gain, f_loop)) ** 2 * folded


def rms_jitter(f, L, f0=F0, f_low=BAND_LOW, f_high=BAND_HIGH):
    """rms jitter (s) = sqrt(2 * integral of L(f) df over [f_low, f_high]) / (2 pi f0); L linear (1/Hz)."""
    f = np.asarray(f, float)
    L = np.asarray(L, float)
    if f.ndim != 1 or f.size != L.size or f.size < 2:
        raise JitterError("rms_jitter needs equal-length 1-D arrays of offsets and L")
    if not np.all(np.isfinite(L)) or np.any(L < 0):
        raise JitterError("L(f) has negative or non-finite values")
    if np.any(np.diff(f) <= 0):
        raise JitterError("offsets must increase")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise JitterError(f"L(f) spans {f[0]:.3g}..{f[-1]:.3g} Hz, not the band {f_low:.3g}..{f_high:.3g} Hz")
    inside = (f >= f_low * (1 - 1e-12)) & (f <= f_high * (1 + 1e-12))
    # integrate in log-log segments (exact for power laws)
    x, y = f[inside], L[inside]
    total = 0.0
    for x0, x1, y0, y1 in zip(x[:-1], x[1:], y[:-1], y[1:]):
        if y0 <= 0 or y1 <= 0:
            total += 0.5 * (y0 + y1) * (x1 - x0)
            continue
        slope = math.log(y1 / y0) / math.log(x1 / x0)
        if abs(slope + 1) < 1e-9:
            total += y0 * x0 * math.log(x1 / x0)
        else:
            total += y0 * x0 / (slope + 1) * ((x1 / x0) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * f0)


def dsm_code_psd(f, f_ref=F_REF):
    """One-sided PSD (LSB^2/Hz) of a first-order delta-sigma's code error, held for a reference period.

    The quantization error is taken white and uniform (variance 1/12 LSB^2, an approximation: a first-order
    modulator on a near-constant input makes tones), shaped by (1 - z^-1), through the DAC's zero-order hold.
    """
    f = np.asarray(f, float)
    t = 1 / f_ref
    return (1 / 12) * 2 * t * 4 * np.sin(np.pi * f * t) ** 2 * np.sinc(f * t) ** 2


def kick_shifts(kicked_edges, free_edges, kick_times, skip=KICK_SKIP):
    """Steady edge shifts (s, + = later) caused by kicks: a kicked run against the same run unkicked.

    Both runs start from the same stopped ring, so their rising edges pair up by index and
    d_j = kicked_j - free_j is zero before the first kick. Kick k, whose first following edge is j_k,
    shifts the edges by D_k = d[j_(k+1) - 1] - d[j_k - 1]: the edge just before the next kick (or the last
    edge) against the edge just before this one; the `skip` edges right after a kick (its amplitude
    transient) must lie before the edge that is read.
    Returns (shifts, index of the edge before each kick).
    """
    kicked = np.asarray(kicked_edges, float)
    free = np.asarray(free_edges, float)
    times = np.asarray(kick_times, float)
    if kicked.size < 4 or free.size < 4 or times.size < 1:
        raise JitterError(f"{kicked.size} and {free.size} edges and {times.size} kicks: nothing to compare")
    for name, series in (("kicked", kicked), ("free", free), ("kick", times)):
        if not np.all(np.isfinite(series)) or np.any(np.diff(series) <= 0):
            raise JitterError(f"the {name} times are not finite and increasing")
    count = min(kicked.size, free.size)
    d = kicked[:count] - free[:count]
    first = np.searchsorted(kicked, times)
    if first[0] < 2 or first[-1] + skip >= count:
        raise JitterError("the kicks must lie inside both runs, with edges before the first and after the last")
    read = np.append(first[1:] - 1, count - 1)
    if np.any(read < first + skip):
        raise JitterError("kicks too close: no settled edge between two kicks")
    before = first - 1
    tolerance = 0.25 * np.median(np.diff(free[:count]))
    if abs(d[before[0]]) > tolerance:
        raise JitterError("the kicked and free runs differ before the first kick: not the same start")
    return d[read] - d[before], before


def kick_isf(kicked_edges, free_edges, kicks, skip=KICK_SKIP):
    """ISF samples from kicks = [(time of the pulse's centre, charge)] against the unkicked run.

    Returns (phase in cycles after the RING rising edge before the kick, gamma in rad/C). A kick that
    moves the edges later is a negative phase shift: gamma = -2 pi D / (T q), T the free run's period there.
    """
    times = np.array([k[0] for k in kicks], float)
    charge = np.array([k[1] for k in kicks], float)
    if times.size == 0 or np.any(charge == 0) or not np.all(np.isfinite(charge)):
        raise JitterError("no kicks, or a kick of zero or non-finite charge")
    shifts, before = kick_shifts(kicked_edges, free_edges, times, skip)
    free = np.asarray(free_edges, float)
    period = free[before + 1] - free[before]
    phase = (times - np.asarray(kicked_edges, float)[before]) / period
    if np.any(phase < 0) or np.any(phase >= 1.2):
        raise JitterError("a kick's phase is not inside the ring cycle after its edge")
    gamma = -2 * np.pi * shifts / (period * charge)
    return np.mod(phase, 1.0), gamma


# ====================================================================== ngspice raw files

def read_raw(path):
    """Real vectors of an ngspice binary (or ascii) raw file: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no raw file {path}")
    data = path.read_bytes()
    marker_b, marker_a = data.find(b"Binary:\n"), data.find(b"Values:\n")
    if marker_b < 0 and marker_a < 0:
        raise JitterError(f"{path} is not an ngspice raw file")
    head_end = marker_b if marker_b >= 0 else marker_a
    header = data[:head_end].decode(errors="replace").splitlines()
    names, n_vars, n_points, flags, in_vars = [], None, None, "", False
    for line in header:
        if line.startswith("No. Variables:"):
            n_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            flags = line.split(":")[1].strip()
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1])
    if n_vars is None or n_points is None or len(names) != n_vars:
        raise JitterError(f"{path}: garbled raw header")
    if "complex" in flags:
        raise JitterError(f"{path}: complex raw data not expected")
    if marker_b >= 0:
        body = data[marker_b + len(b"Binary:\n"):]
        if len(body) < 8 * n_vars * n_points:
            raise JitterError(f"{path}: truncated binary data")
        values = np.frombuffer(body[:8 * n_vars * n_points], dtype="<f8").reshape(n_points, n_vars)
    else:
        tokens = data[marker_a + len(b"Values:\n"):].decode().split()
        numbers = []
        i = 0
        while i < len(tokens):
            i += 1    # point index
            numbers.extend(float(t) for t in tokens[i:i + n_vars])
            i += n_vars
        values = np.array(numbers).reshape(n_points, n_vars)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def device_spectra(raw):
    """{device instance path: noise PSD (output units^2/Hz)} from a .noise spectral plot.

    ngspice gives each device's total (onoise.m.<path>.<model device>, onoise_r.<path>.rbody/rhead) and its
    parts (.id, .1overf, _thermal, ...); the totals are kept (the parts are inside them) and summed by the
    device's instance path.
    """
    names = [name for name in raw if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    if "frequency" not in raw or not names:
        raise JitterError("the noise plot has no frequency or no device contributions")
    present = set(names)
    out = {}
    for name in names:
        cut = [i for i, ch in enumerate(name) if ch in "._"]
        if any(name[:i] in present and name[:i].lower() != "onoise" for i in cut if i > len("onoise")):
            continue        # a part of a total listed too
        rest = name[len("onoise") + 1:]            # after "onoise." or "onoise_"
        if len(rest) > 2 and rest[1] == "." and rest[0].lower() in "mrqdj":
            rest = rest[2:]                          # the device type letter
        path = rest.rsplit(".", 1)[0] if "." in rest else rest
        out[path.lower()] = out.get(path.lower(), 0.0) + raw[name] ** 2
    return np.asarray(raw["frequency"], float), out


def source_of(path, info):
    """The noise source group of a device instance path (model/jitter_decks.RingInfo for the names)."""
    parts = path.lower().split(".")
    if not parts or parts[0] != "xcore":
        return "bench and logic pins"
    if len(parts) < 2:
        return "other"
    block = parts[1]
    if block == "xring":
        groups = getattr(info, "device_groups", None) or {}
        if groups:
            # the drawn ring's flat extraction: its devices have no hierarchy (model/jitter_decks.flat_groups)
            if len(parts) < 3 or parts[2] not in groups:
                raise JitterError(f"device {path} is not one of the drawn ring's devices")
            return groups[parts[2]]
        if len(parts) >= 3 and parts[2] in info.stage_instances:
            model = "mdll_mux" if parts[2] == info.stage_instances[0] else "mdll_stage"
            if len(parts) >= 4 and parts[3] in info.starve_devices.get(model, set()):
                return "starving mirrors"
            return "stage devices"
        if len(parts) >= 3 and parts[2].startswith("xband"):
            return "band bank"
        return "current generator"
    if block == "xbias":
        return "bias"
    if block == "xdac":
        if len(parts) >= 3 and parts[2] in info.dac_filter_resistors:
            return "DAC filter resistor"
        return "DAC string and switches"
    return "ring loads"


@dataclass
class _Names:
    """The names source_of() needs (model/jitter_decks.RingInfo's)."""
    stage_instances: list
    starve_devices: dict
    dac_filter_resistors: list
    device_groups: dict = None          # the drawn ring's flat extraction: {device: source group}


SOURCES = ["stage devices", "starving mirrors", "band bank", "current generator", "bias",
           "DAC string and switches", "DAC filter resistor", "ring loads", "bench and logic pins",
           "delta-sigma quantization"]


# ====================================================================== the runs

@dataclass
class CornerEnv:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path

    @classmethod
    def from_env(cls, env):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [key for key in need if not env.get(key)]
        if missing:
            raise JitterError("not run by signoff: " + ", ".join(missing) + " unset "
                              "(signoff sim signoff/mdll.toml jitter --corner tt)")
        try:
            vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        except ValueError as error:
            raise JitterError(f"garbled SIGNOFF_VDD or SIGNOFF_TEMP: {error}") from None
        corner = cls(env["SIGNOFF_CORNER"], vdd, temp, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise JitterError(f"{path} is missing")
        return corner


def _run(deck_lines, folder, name, minutes=15):
    import mdllbench as mb
    try:
        return mb.run_ngspice(deck_lines, folder, name, minutes)
    except mb.BenchError as error:
        raise JitterError(str(error)) from None


END_STEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def _run_tran(build, t_stop, folder, name, minutes=15, log=print):
    """_run(build(t_stop)); once more with the stop time 7.3 ps later if ngspice's transient failed on a
    vanishing last step exactly at the stop time (seen at 24 ns and 71.2 ns: 'Timestep too small' at the
    stop time itself, the whole run before it sound). Any other failure, or a second one, raises.
    t_stop may be a tuple (a deck of several transients, build(*t_stop)): the stop the failure names moves."""
    stops = tuple(t_stop) if isinstance(t_stop, (tuple, list)) else (t_stop,)
    try:
        return _run(build(*stops), folder, name, minutes)
    except JitterError as error:
        found = END_STEP.search(str(error))
        hit = [k for k, stop in enumerate(stops) if found and abs(float(found.group(1)) - stop) <= 1e-13]
        if not hit:
            raise
        log(f"note: {name}: ngspice's last time step vanished at the stop time {stops[hit[0]]:.4e} s; "
            "run again with the stop 7.3 ps later")
        moved = tuple(stop + 7.3e-12 if k == hit[0] else stop for k, stop in enumerate(stops))
        return _run(build(*moved), folder, name, minutes)


def _parallel(jobs):
    """Run callables on at most two threads (two ngspice processes); re-raise the first failure."""
    results, errors = [None] * len(jobs), []

    def worker(index):
        try:
            results[index] = jobs[index]()
        except Exception as error:     # noqa: BLE001  (re-raised below)
            errors.append(error)
    for start in range(0, len(jobs), 2):
        threads = [threading.Thread(target=worker, args=(i,)) for i in range(start, min(start + 2, len(jobs)))]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise errors[0]
    return results


def _rises_within(path, node, vdd, t_from, t_to):
    """The number of rising edges of `node` at VDD/2 within [t_from, t_to] in a run's data file."""
    wave = measure.read_wrdata(path, [f"v({node})"])
    rises = np.asarray(measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise"), float)
    return int(np.count_nonzero((rises >= t_from) & (rises <= t_to)))


def _frequency(path, node, vdd, t_from, t_to, steps=None):
    """The mean frequency over [t_from, t_to]; with a dict `steps`, steps[path's stem] is set to the fewest
    time points of the run in one ring cycle there (measure.points_per_cycle)."""
    wave = measure.read_wrdata(path, [f"v({node})"])
    rises = measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise")
    if steps is not None:
        steps[Path(path).stem] = measure.points_per_cycle(wave["time"], rises, t_from, t_to)
    return measure.mean_frequency(rises, t_from, t_to)


def check_steps(steps, rule, what):
    """The fewest of `steps` ({run: time points in a ring cycle}) must meet `rule`; returns it, or raises."""
    if not steps:
        raise JitterError(f"no time points counted where {what}")
    name = min(steps, key=steps.get)
    if steps[name] < rule:
        raise JitterError(f"run {name}: {steps[name]} time points in a ring cycle where {what}, fewer than the "
                          f"rule's {rule}")
    return steps[name]


def figure_line(name, value, note=""):
    """One figure as signoff reads it: mdllbench.figure_line, the line mdllbench.emit prints."""
    import mdllbench as mb
    return mb.figure_line(name, value, note)


def step_figures(frequency_steps, isf_steps, log=print):
    """The step rules' figures of the estimate, printed through `log` and then held to their rules.

    frequency_steps, isf_steps: {run: fewest time points in a ring cycle of its read window}, of the runs that
    read a frequency (the operating point's, the free run's and the line runs' windows) and of the kicked and
    free runs over the span the ISF is read from. Their least values are printed as the figures
    jitter_freq_steps_per_cycle_min and jitter_isf_steps_per_cycle_min (through `log`: the model bench holds
    the estimate's log and prints it after its block simulations, so a figure printed at once would land among
    theirs), both before either rule is checked, so that a count under its rule is still printed; then a
    count under its rule (STEP_RULE, ISF_STEP_RULE: 50 each) fails the estimate (JitterError). An empty count
    fails too. Returns (the frequency runs' least, the ISF runs' least)."""
    reads = [("jitter_freq_steps_per_cycle_min", frequency_steps, STEP_RULE, "a frequency is read"),
             ("jitter_isf_steps_per_cycle_min", isf_steps, ISF_STEP_RULE, "the ISF (each kick's phase shift) is read")]
    least = []
    for name, steps, rule, what in reads:
        if not steps:
            raise JitterError(f"no time points counted where {what}")
        try:
            values = [int(value) for value in steps.values()]
        except (TypeError, ValueError):
            raise JitterError(f"a garbled time-point count where {what}: {steps}") from None
        if any(value < 0 for value in values):
            raise JitterError(f"a negative time-point count where {what}: {steps}")
        least.append(min(values))
        log(figure_line(name, least[-1], f"fewest time points in a ring cycle where {what} (rule: {rule})"))
    for (_, steps, rule, what) in reads:
        check_steps(steps, rule, what)
    return tuple(least)


def next_bands(freq, low, high, f0=F0):
    """The bands to probe next in the search for the band whose code-16 frequency lies nearest f0.

    freq: {band: frequency} probed so far; (low, high): the bracket, f(low) <= f0 < f(high), its ends -1 and
    the band count standing for -inf and +inf. The ring's period falls about linearly with the band (its
    legs add current), so the period is interpolated (or extrapolated) linearly between the two probes
    nearest f0 in period, and the two bands around that estimate are picked, inside the bracket and not
    probed yet; with fewer than two probes, or nothing new there, the bracket's thirds (or its middle)."""
    inside = [b for b in range(low + 1, high) if b not in freq]
    if not inside:
        return []
    known = sorted(freq, key=lambda b: abs(1 / freq[b] - 1 / f0))
    picks = []
    if len(known) >= 2:
        (b1, b2) = known[:2]
        t1, t2 = 1 / freq[b1], 1 / freq[b2]
        if b1 != b2 and t1 != t2:
            estimate = b1 + (1 / f0 - t1) * (b2 - b1) / (t2 - t1)
            if math.isfinite(estimate):
                base = math.floor(min(max(estimate, low + 1), high - 1))
                picks = sorted({b for b in (base, base + 1) if low < b < high and b not in freq})
    if not picks:
        if len(inside) <= 2:
            return inside
        step = (high - low) / 3
        picks = sorted({low + max(1, int(round(step))), low + max(1, int(round(2 * step)))} - {low, high})
        picks = [b for b in picks if b not in freq] or [inside[len(inside) // 2]]
    return picks


def band_search(read, bands, f0=F0):
    """The band whose frequency lies nearest f0 (in log), of `bands` bands whose frequency rises with the band.

    read(list of bands) -> their frequencies, one call a round (next_bands picks them), until two
    neighbouring bands bracket f0 (or the lowest or the highest band is found to lie beyond it).
    Returns (band, {band: frequency} of every band read)."""
    freq = {}
    low, high = -1, bands           # bracket: f(low) <= f0 < f(high); the ends stand for -inf, +inf
    while high - low > 1:
        picks = next_bands(freq, low, high, f0)
        if not picks:
            raise JitterError(f"the band search found nothing to read between {low} and {high}")
        values = read(picks)
        if len(values) != len(picks) or not all(np.isfinite(v) and v > 0 for v in values):
            raise JitterError(f"the band search read {values} for bands {picks}")
        for b, value in zip(picks, values):
            freq[b] = float(value)
        for b in picks:
            if freq[b] <= f0:
                low = max(low, b)
            else:
                high = min(high, b)
        if low >= high:
            raise JitterError(f"the ring's frequency does not rise with the band: {dict(sorted(freq.items()))}")
    candidates = [b for b in (low, high) if b in freq]
    if not candidates:
        raise JitterError("no band read")
    return min(candidates, key=lambda b: abs(math.log(freq[b] / f0))), freq


def code_for(curve, f0=F0, codes=32):
    """The DAC code nearest f0 from three (code, frequency) points of one band, piecewise-linear (extrapolated
    linearly at the ends), the slope (Hz per code) of the segment used and the frequency at that code."""
    xs = sorted(curve)
    ys = [curve[x] for x in xs]
    if len(xs) != 3 or not all(b > a for a, b in zip(ys, ys[1:])):
        raise JitterError(f"the ring's frequency does not rise with the code: {curve}")
    if f0 <= ys[1]:
        slope = (ys[1] - ys[0]) / (xs[1] - xs[0])
        code_f = xs[0] + (f0 - ys[0]) / slope
    else:
        slope = (ys[2] - ys[1]) / (xs[2] - xs[1])
        code_f = xs[1] + (f0 - ys[1]) / slope
    code = int(min(codes - 1, max(0, round(code_f))))
    f_code = float(np.interp(code, xs, ys, left=ys[0] + (code - xs[0]) * slope, right=ys[2] + (code - xs[2]) * slope))
    return code, slope, f_code


def find_operating_point(info, corner, stdcells, folder, log, steps=None):
    """The band whose code-16 frequency lies nearest F0 and, in it, the code nearest F0.

    The search over bands reads short open-loop runs (SEEK_FROM..SEEK_STOP, the ring settled within some
    0.1 %), the bands of each round in one deck (next_bands: the thirds first, then the two bands around the
    period's linear interpolation), until two neighbouring bands bracket F0. The chosen band's codes 16, 8
    and 24 are then read as before (SWEEP_FROM..SWEEP_STOP), in one deck; code_for() gives the code.
    steps (a dict): each run's fewest time points in a ring cycle of its read window; a run under STEP_RULE
    (a band faster than T_MAX_SWEEP's 1.14 GHz) is run again at a step from its own frequency."""
    steps = {} if steps is None else steps
    import model.jitter_decks as jd
    bands = 2 ** len(info.band_pins)
    codes = 2 ** len(info.code_pins)
    mid = codes // 2
    ring_net = jd.top(info, corner, stdcells, jd.levels_for(info, 0, 0), True, "names")[1].nodes[-1]
    read_to = {}                # {run tag: the end of its read window}

    def probe(name, prefix, runs, stop, t_from, longer=None):
        """runs = [(tag, band, code)] in one deck; returns {tag: frequency}. longer: a later stop for the runs
        that hold fewer than three rising edges in t_from..stop (a slow band), run again in a deck of their own
        (name_long) and read over t_from..longer; without it such a run fails the read (no oscillation)."""
        t_max, todo, values, slow = T_MAX_SWEEP, list(runs), {}, []
        read_to.update({run[0]: stop for run in runs})
        for attempt in range(2):
            deck = name if attempt == 0 else f"{name}_fine"
            _run_tran(lambda t_stop: jd.sweep_deck(info, corner, stdcells, [(tag, b, c, {}) for tag, b, c in todo],
                                                   t_stop, t_max, prefix)[0], stop, folder, deck, log=log)
            counted, fastest = {}, 0.0
            for run in list(todo):
                path = folder / f"{prefix}{run[0]}.txt"
                if longer is not None and _rises_within(path, ring_net, corner.vdd, t_from, stop) < 3:
                    slow.append(run)
                    todo.remove(run)
                    continue
                values[run[0]] = _frequency(path, ring_net, corner.vdd, t_from, stop, counted)
                fastest = max(fastest, values[run[0]])
            short = [run for run in todo if counted[f"{prefix}{run[0]}"] < STEP_RULE]
            for key, value in counted.items():
                if value >= STEP_RULE or attempt:
                    steps[key] = value
            if not short or attempt:
                break
            log(f"note: {deck}: " + ", ".join(f"{prefix}{tag} {counted[f'{prefix}{tag}']}" for tag, _, _ in short) +
                f" time points in a ring cycle, under the rule's {STEP_RULE}; run again at a step from its frequency")
            t_max = 1 / (STEPS_FREQUENCY * STEP_MARGIN * fastest)
            todo = short
        if slow:
            log(f"note: {name}: " + ", ".join(f"{prefix}{run[0]}" for run in slow) + f" fewer than three rising edges "
                f"in {t_from * 1e9:.0f}..{stop * 1e9:.0f} ns (a slow band); run again to {longer * 1e9:.0f} ns")
            values |= probe(f"{name}_long", prefix, slow, longer, t_from)
        check_steps({f"{prefix}{tag}": steps[f"{prefix}{tag}"] for tag, _, _ in runs}, STEP_RULE, "a frequency is read")
        return values

    rounds = []

    def read(picks):
        rounds.append(picks)
        values = probe(f"seek{len(rounds)}", "seek_", [(f"b{b}", b, mid) for b in picks], SEEK_STOP, SEEK_FROM,
                       SEEK_LONG_STOP)
        for b in picks:
            log(f"band {b} code {mid}: {values[f'b{b}'] / 1e6:.1f} MHz (open loop, {SEEK_FROM * 1e9:.0f}.."
                f"{read_to[f'b{b}'] * 1e9:.0f} ns after the start)")
        return [values[f"b{b}"] for b in picks]
    band, _ = band_search(read, bands)
    # the code: codes 16, 8 and 24 in that band, then piecewise-linear interpolation
    spread = codes // 4
    chosen = [mid, mid - spread, mid + spread]
    values = probe(f"op_b{band}", "op_", [(f"b{band}_c{c}", band, c) for c in chosen], SWEEP_STOP, SWEEP_FROM)
    curve = {c: values[f"b{band}_c{c}"] for c in chosen}
    for c in chosen:
        log(f"band {band} code {c}: {curve[c] / 1e6:.1f} MHz ({SWEEP_FROM * 1e9:.0f}..{SWEEP_STOP * 1e9:.0f} ns)")
    try:
        code, slope, f_code = code_for(curve, F0, codes)
    except JitterError as error:
        raise JitterError(f"band {band}: {error}") from None
    return band, code, slope, f_code


def kick_schedule(nodes, period, t_start, per_node=KICKS_PER_NODE, spacing=KICK_SPACING, charge=KICK_CHARGE):
    """Kicks on `nodes`, one node after the other, alternately +q and -q, `spacing` cycles and a little more apart.

    Kick m comes (spacing + 1/per_node) m periods after t_start, on node m // per_node: each node's kicks
    then step through the cycle by 1/per_node of a period (10 a node: every 0.1 cycle), and two kicks are
    always spacing + 1/per_node cycles apart, so that each has a settled edge (the one before the next kick,
    after KICK_SKIP = 1 left out) wherever the ring runs up to 1/(spacing per_node) slower than `period`
    (5 % at 2 and 10; the operating point's estimate of the period is within some 0.3 % of the ring's).
    Returns {node: [(start time, charge)]} and the list of (centre time, charge, node) in time order.
    """
    if per_node < 1 or spacing < 1 or period <= 0:
        raise JitterError(f"no kick schedule for {per_node} kicks a node, {spacing} cycles apart, period {period}")
    step = spacing + 1 / per_node
    by_node = {node: [] for node in nodes}
    ordered = []
    for m in range(per_node * len(nodes)):
        node = nodes[m // per_node]
        start = t_start + m * step * period
        q = charge if m % 2 == 0 else -charge
        by_node[node].append((start, q))
        ordered.append((start + 5e-12, q, node))    # the pulse's centre (2 ps edges, 6 ps flat)
    return by_node, ordered


def _phase_voltages(wave, nets, vdd, count, ring_net, t_from):
    """Voltages of `nets` at `count` phases of one settled cycle (phase 0: RING's rising crossing)."""
    time_axis = wave["time"]
    rises = [t for t in measure.crossings(time_axis, wave[f"v({ring_net})"], vdd / 2, "rise") if t >= t_from]
    if len(rises) < 3:
        raise JitterError("too few ring cycles in the base run for the frozen phases")
    t0, t1 = rises[-2], rises[-1]
    phases = []
    for j in range(count):
        t = t0 + (t1 - t0) * j / count
        phases.append({net: float(np.interp(t, time_axis, wave[f"v({net})"])) for net in nets})
    return phases, t1 - t0


def estimate(corner_env, folder, beta=BETA, f_loop=LOOP_BANDWIDTH, log=print):
    """The integrated-jitter estimate at this corner. corner_env: a mapping like os.environ with the
    SIGNOFF_* variables; folder: where the decks and their data go. Returns a dict:
      jitter_ps            total rms jitter 100 kHz..50 MHz at F0 (estimate from device noise and ISF)
      sources_ps           {source: rms jitter (ps)}, uncorrelated, so the total is their root-sum-square
      f, L_out, L_free     offsets (Hz) and L(f) (dBc/Hz) per source at the output and of the free ring
      isf                  {node: (phase in cycles, gamma in rad/C)} kick samples
      line_gamma           {starving line: rad/C (quasi-static)}
      band, code, f_ring_hz, period_s, hz_per_lsb, beta, loop_bandwidth_hz, pre_kick_ps, seconds
    """
    import model.jitter_decks as jd
    started = time.time()
    corner = CornerEnv.from_env(corner_env)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stdcells = Path(corner_env.get("PDK_ROOT", "/opt/pdk")) / jd.STDCELLS_REL
    if not stdcells.is_file():
        raise JitterError(f"the kit's standard-cell netlist {stdcells} is missing")
    try:
        info = jd.ring_info(corner.netlist.read_text(), jd.CORE_FILE.read_text())
    except jd.DeckError as error:
        raise JitterError(str(error)) from None
    if info.device_groups:
        log(f"the ring is the drawn ring's flat extraction ({len(info.device_groups)} devices, grouped by their nets); "
            f"its loop and lines from the schematic: nodes {', '.join(info.nodes)}, lines {', '.join(info.lines)}")
    else:
        log("the ring is the schematic's hierarchy (mux and stage instances)")

    op_steps = {}
    band, code, hz_per_lsb, f_guess = find_operating_point(info, corner, stdcells, folder, log, op_steps)
    log(f"operating point: band {band}, code {code} (about {f_guess / 1e6:.1f} MHz), {hz_per_lsb / 1e6:.2f} MHz per LSB")
    period_guess = 1 / f_guess
    probes_preview = jd.top(info, corner, stdcells, jd.levels_for(info, band, code), True, "preview")[1]
    ring_nodes = probes_preview.nodes
    lines = probes_preview.lines
    t_max = min(T_MAX, period_guess / ISF_STEPS)
    t_line = min(T_MAX, period_guess / (STEPS_FREQUENCY * STEP_MARGIN))
    t_start = KICK_LEAD * period_guess + 1e-9
    if t_max < t_line:      # fine steps from FINE_LEAD cycles before the first kick, after the line window
        t_start = max(t_start, LINE_STOP + (FINE_LEAD + 1) * period_guess)
    by_node, ordered = kick_schedule(ring_nodes, period_guess, t_start)
    last_kick = max(t for t, _, _ in ordered)
    t_stop = round((last_kick + (KICK_SPACING + 2) * period_guess) / 1e-11) * 1e-11 + 3.7e-12
    all_nets = ring_nodes + lines
    # The kicked and free runs give the ISF from their edges (ISF_STEP_RULE); the line runs read frequencies
    # (STEP_RULE) against the free run's over the same window, before any pacer starts, so at the same step.
    # With ISF_STEPS finer than T_MAX the kicked and free runs take it from FINE_LEAD cycles before the first
    # kick on (a pacer), the line runs' step before it (the start-up, where nothing is read, alike in both).
    fine = None
    if t_max < t_line:
        fine = (max(LINE_STOP, t_start - FINE_LEAD * period_guess), t_max)
        if fine[0] > t_start - period_guess:
            raise JitterError(f"the kicks start at {t_start * 1e9:.2f} ns, too soon after the line window's end "
                              f"({LINE_STOP * 1e9:.2f} ns) for fine steps a cycle before them")
    log(f"kicked and free runs: steps of {t_max * 1e12:.2f} ps ({period_guess / t_max:.0f} a cycle at the operating "
        f"point)" + (f" from {fine[0] * 1e9:.2f} ns, {t_line * 1e12:.2f} ps before" if fine else "") +
        f"; line runs {t_line * 1e12:.2f} ps")

    def kicked():
        _run_tran(lambda stop: jd.kick_deck(info, corner, stdcells, band, code, by_node, stop, t_line, "kick.txt",
                                            [ring_nodes[-1]], fine)[0], t_stop, folder, "kick", minutes=30, log=log)

    def free_and_lines_then_phases():
        # the free run and, after it in the same deck (one reading of the kit's models), the line runs
        runs = [(f"i_{net}", band, code, {net: LINE_CURRENT}) for net in lines]
        _run_tran(lambda stop, line_stop: jd.merged_deck(
            jd.kick_deck(info, corner, stdcells, band, code, {}, stop, t_line, "free.txt", all_nets, fine)[0],
            jd.sweep_deck(info, corner, stdcells, runs, line_stop, t_line, "line_", impedance_nets=lines)[0]),
            (t_stop, LINE_STOP), folder, "free", minutes=30, log=log)
        wave = measure.read_wrdata(folder / "free.txt", [f"v({n})" for n in all_nets])
        phases, period = _phase_voltages(wave, all_nets, corner.vdd, NOISE_PHASES, ring_nodes[-1], LINE_FROM)
        return phases

    _, phases = _parallel([kicked, free_and_lines_then_phases])
    # .noise at the frozen phases: a few phases a deck (each noise analysis makes its own operating point;
    # a deck whose operating point fails is run again with ngspice's gmin and source stepping)
    groups = [list(enumerate(phases))[start::NOISE_DECKS] for start in range(NOISE_DECKS)]

    def noise_job(number, group):
        deck, _ = jd.noise_deck(info, corner, stdcells, band, code, group, "nz_")
        return lambda: _run(deck, folder, f"noise{number}", minutes=10)
    _parallel([noise_job(number, group) for number, group in enumerate(groups)])
    record = {"corner": corner.name, "vdd": corner.vdd, "band": band, "code": code, "hz_per_lsb": hz_per_lsb,
              "ring_nodes": ring_nodes, "lines": lines, "kicks": [[t, q, node] for t, q, node in ordered],
              "stage_instances": info.stage_instances,
              "starve_devices": {k: sorted(v) for k, v in info.starve_devices.items()},
              "dac_filter_resistors": info.dac_filter_resistors, "op_steps": op_steps,
              "ring_flat": bool(info.device_groups), "device_groups": info.device_groups}
    (folder / RECORD).write_text(json.dumps(record, indent=1))
    result = analyse(folder, beta, f_loop, log)
    result["seconds"] = time.time() - started
    return result


def analyse(folder, beta=BETA, f_loop=LOOP_BANDWIDTH, log=print):
    """The estimate from the runs' data in `folder` (written by estimate(), described by its RECORD)."""
    folder = Path(folder)
    try:
        record = json.loads((folder / RECORD).read_text())
        vdd, band, code, hz_per_lsb = record["vdd"], record["band"], record["code"], record["hz_per_lsb"]
        ring_nodes, lines = record["ring_nodes"], record["lines"]
        ordered = [(float(t), float(q), str(node)) for t, q, node in record["kicks"]]
        info = _Names(record["stage_instances"], {k: set(v) for k, v in record["starve_devices"].items()},
                      record["dac_filter_resistors"], dict(record.get("device_groups") or {}))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise JitterError(f"{folder / RECORD}: missing or garbled ({error})") from None
    all_nets = ring_nodes + lines
    frequency_steps = {str(k): int(v) for k, v in record.get("op_steps", {}).items()}
    free_wave = measure.read_wrdata(folder / "free.txt", [f"v({n})" for n in all_nets])
    _, period_base = _phase_voltages(free_wave, all_nets, vdd, NOISE_PHASES, ring_nodes[-1], LINE_FROM)
    ring_v = f"v({ring_nodes[-1]})"
    free_edges = np.array(measure.crossings(free_wave["time"], free_wave[ring_v], vdd / 2, "rise"))
    f_base = measure.mean_frequency(free_edges, LINE_FROM, LINE_STOP)
    frequency_steps["free"] = measure.points_per_cycle(free_wave["time"], free_edges, LINE_FROM, LINE_STOP)
    f_settled = 1 / period_base
    log(f"ring at the operating point: {f_settled / 1e6:.2f} MHz at the end of the free run "
        f"({f_base / 1e6:.2f} MHz over {LINE_FROM * 1e9:.0f}..{LINE_STOP * 1e9:.0f} ns after the start)")
    line_gamma = {}
    for net in lines:
        f_i = _frequency(folder / f"line_i_{net}.txt", ring_nodes[-1], vdd, LINE_FROM, LINE_STOP, frequency_steps)
        line_gamma[net] = 2 * math.pi * (f_i - f_base) / LINE_CURRENT
        log(f"starving line {net}: {line_gamma[net]:.4g} rad/C ({(f_i - f_base) / 1e6:+.3f} MHz for "
            f"{LINE_CURRENT * 1e6:.2f} uA in)")

    # ---- ISF from the kicks
    kicked_wave = measure.read_wrdata(folder / "kick.txt", [ring_v])
    kicked_edges = np.array(measure.crossings(kicked_wave["time"], kicked_wave[ring_v], vdd / 2, "rise"))
    phase, gamma = kick_isf(kicked_edges, free_edges, [(t, q) for t, q, _ in ordered])
    # the ISF is read from the edges of both runs, from the cycle before the first kick to their ends
    first_kick = min(t for t, _, _ in ordered)
    jitter_steps = {name: measure.points_per_cycle(wave["time"], edges, first_kick, float(edges[-1]))
                    for name, wave, edges in (("kick", kicked_wave, kicked_edges), ("free", free_wave, free_edges))}
    log("time points in a ring cycle, fewest over each run's read window: " +
        ", ".join(f"{k} {v}" for k, v in (frequency_steps | {f"{k} (ISF)": v for k, v in jitter_steps.items()}).items()))
    steps_min, jitter_steps_min = step_figures(frequency_steps, jitter_steps, log)
    node_of = np.array([node for _, _, node in ordered])
    isf = {node: (phase[node_of == node], gamma[node_of == node]) for node in ring_nodes}
    for node in ring_nodes:
        x, g = isf[node]
        log(f"ISF {node}: {len(x)} kicks, gamma rms {np.sqrt(np.mean(g ** 2)) * 1e-15:.4g} rad/fC, "
            f"dc {np.mean(g) * 1e-15:.4g} rad/fC (Gamma/q_max)")
    pre_kick_ps = float(np.max(np.abs(kicked_edges[:5] - free_edges[:5]))) * 1e12
    log(f"kicked and free runs before the first kick: {pre_kick_ps:.4f} ps apart at most (numerical)")
    f_base = f_settled

    # ---- noise
    f_noise, spectra = _noise_spectra(folder, ring_nodes, lines, NOISE_PHASES)
    z_f, z_vctrl, t_vcn = _impedance(folder / "nz_zv.txt", ["zr", "zi", "tr", "ti"])
    line_pole = {}
    for net in lines:
        zf, zl = _impedance(folder / f"line_z_{net}.txt", ["zr", "zi"])
        line_pole[net] = (zf, np.abs(zl) / abs(zl[0]))
        corner_hz = _corner(zf, np.abs(zl) / abs(zl[0]))
        log(f"starving line {net}: {abs(zl[0]) / 1e3:.2f} kOhm to ground, -3 dB at {corner_hz / 1e6:.0f} MHz (ring stopped)")

    # ---- combine
    grid = np.arange(ISF_GRID) / ISF_GRID
    noise_phase = np.arange(NOISE_PHASES) / NOISE_PHASES
    f_free = np.logspace(3, math.log10(F_REF * (ALIAS_SPAN + 0.5)), 240)
    free = {name: np.zeros_like(f_free) for name in SOURCES}
    to_grid = interp_matrix(noise_phase, grid)                  # (grid, phases)
    harmonics_f = F0 * np.arange(1, MAX_HARMONIC + 1)
    for node in ring_nodes:
        x, g = isf[node]
        gamma_grid = periodic_interp(x, g, grid)
        devices = sorted(spectra[node])
        for start in range(0, len(devices), 40):
            chunk = devices[start:start + 40]
            table = np.stack([spectra[node][d] for d in chunk])  # (dev, phases, f_noise)
            low = _loglog(table, f_noise, f_free) ** 0.5         # (dev, phases, nf)
            high = _loglog(table, f_noise, harmonics_f) ** 0.5
            low_g = np.einsum("gp,dpf->dgf", to_grid, low)
            high_g = np.einsum("gp,dpf->dgf", to_grid, high)
            psd = free_phase_psd(f_free, gamma_grid, low_g, high_g)
            for device, row in zip(chunk, psd):
                free[source_of(device, info)] += row
    for net in lines:
        zf, shape = line_pole[net]
        h2 = _interp_log(f_free, zf, shape) ** 2
        for device, table in spectra[net].items():
            s = _loglog(table[:1], f_noise, f_free)[0]
            free[source_of(device, info)] += line_gamma[net] ** 2 * h2 * s / (2 * np.pi * f_free) ** 2
    # delta-sigma quantization: the code error through the DAC filter and the generator's V-to-I (the current
    # it sends into VCN per ampere into VCTRL, normalised), then VCN's own pole
    zf, shape = line_pole[lines[0]]
    h_path = _interp_log(f_free, z_f, np.abs(t_vcn) / abs(t_vcn[0])) * _interp_log(f_free, zf, shape)
    s_freq = hz_per_lsb ** 2 * dsm_code_psd(f_free) * h_path ** 2
    free["delta-sigma quantization"] += s_freq / f_free ** 2
    log(f"DAC filter and V-to-I: -3 dB at {_corner(z_f, np.abs(t_vcn) / abs(t_vcn[0])) / 1e6:.2f} MHz "
        f"(VCTRL alone {_corner(z_f, np.abs(z_vctrl) / abs(z_vctrl[0])) / 1e6:.2f} MHz, {abs(z_vctrl[0]) / 1e3:.1f} kOhm)")

    f_out = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 200)
    L_out, L_free, sources_ps = {}, {}, {}
    k_loop = loop_gain_for(f_loop)
    for name in SOURCES:
        def fp(freqs, curve=free[name]):
            return np.exp(np.interp(np.log(freqs), np.log(f_free), np.log(np.maximum(curve, 1e-300))))
        s_out = sampled_output_psd(f_out, fp, beta=beta, loop_gain=k_loop)
        L_out[name] = s_out / 2
        L_free[name] = fp(f_out) / 2
        sources_ps[name] = rms_jitter(f_out, L_out[name]) * 1e12
    total_L = sum(L_out.values())
    jitter_ps = rms_jitter(f_out, total_L) * 1e12
    free_total = sum(L_free.values())
    return {
        "jitter_ps": jitter_ps,
        "sources_ps": sources_ps,
        "f": f_out,
        "L_out": {k: 10 * np.log10(np.maximum(v, 1e-300)) for k, v in L_out.items()},
        "L_free": {k: 10 * np.log10(np.maximum(v, 1e-300)) for k, v in L_free.items()},
        "L_out_total": 10 * np.log10(total_L),
        "L_free_total": 10 * np.log10(free_total),
        "free_1mhz_dbc": float(10 * np.log10(np.interp(1e6, f_out, free_total))),
        "free_jitter_ps": rms_jitter(f_out, free_total) * 1e12,
        "isf": isf,
        "line_gamma": line_gamma,
        "band": band, "code": code, "f_ring_hz": f_base, "period_s": period_base, "hz_per_lsb": hz_per_lsb,
        "beta": beta, "loop_bandwidth_hz": f_loop, "pre_kick_ps": pre_kick_ps,
        "corner": record["corner"], "jitter_freq_steps_per_cycle_min": steps_min,
        "jitter_isf_steps_per_cycle_min": jitter_steps_min,
    }


def _loglog(table, f_table, f_new):
    """Log-log interpolation along the last axis of a PSD table at new frequencies (held at the ends)."""
    logs = np.log(np.maximum(table, 1e-300))
    flat = logs.reshape(-1, logs.shape[-1])
    x = np.log(f_table)
    out = np.stack([np.interp(np.log(f_new), x, row) for row in flat])
    return np.exp(out).reshape(table.shape[:-1] + (len(f_new),))


def _noise_spectra(folder, ring_nodes, lines, count):
    """{held net: {device: PSD table (phases, freqs) A^2/Hz}} and the frequencies."""
    spectra = {}
    freqs = None
    for net in ring_nodes + lines:
        tables = {}
        phases = range(count) if net in ring_nodes else range(1)
        for j in phases:
            f, devices = device_spectra(read_raw(folder / f"nz_{j}_{net}.raw"))
            if freqs is None:
                freqs = f
            elif f.size != freqs.size or not np.allclose(f, freqs):
                raise JitterError("the noise runs' frequencies differ")
            for device, psd in devices.items():
                tables.setdefault(device, np.zeros((len(phases), f.size)))[j] = psd
        spectra[net] = tables
    if np.any(freqs <= 0):
        raise JitterError("a noise frequency at or below zero")
    return freqs, spectra


def read_ac(path, columns):
    """An ngspice AC `wrdata` file (wr_singlescale, wr_vecnames): {'frequency': ..., column: ...}."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no AC data file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][0].lower() != "frequency":
        raise JitterError(f"{path} has no header starting with 'frequency'")
    header = [word.lower() for word in rows[0]]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise JitterError(f"{path}: a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(header):
        raise JitterError(f"{path}: garbled or too short")
    out = {"frequency": data[:, 0]}
    for name in columns:
        if name.lower() not in header:
            raise JitterError(f"{path} has no column {name}")
        out[name] = data[:, header.index(name.lower())]
    return out


def _impedance(path, columns):
    """Frequency and complex columns (pairs of real, imaginary) of an AC wrdata file."""
    wave = read_ac(path, columns)
    f = np.asarray(wave["frequency"], float)
    out = [f]
    for real, imag in zip(columns[::2], columns[1::2]):
        z = np.asarray(wave[real], float) + 1j * np.asarray(wave[imag], float)
        if f.size < 3 or np.any(f <= 0) or not abs(z[0]) > 0 or not np.all(np.isfinite(z)):
            raise JitterError(f"{path}: no usable transfer in {real}, {imag}")
        out.append(z)
    return tuple(out)


def _interp_log(f_new, f, values):
    """Interpolation in log frequency, held at the ends."""
    return np.interp(np.log(f_new), np.log(f), values)


def _corner(f, magnitude):
    """First frequency at which a normalised magnitude falls to 1/sqrt(2) (the last one if it never does)."""
    below = np.nonzero(np.asarray(magnitude) < 1 / math.sqrt(2))[0]
    return float(f[below[0]]) if below.size else float(f[-1])


# ====================================================================== printout and plot

def report(result, commit="", log=print):
    log("--- integrated jitter: an ESTIMATE from simulated sensitivities (charge-kick ISF) and device noise "
        "(.noise at frozen phases), not a noise simulation (schematic)")
    log(f"corner {result['corner']}, band {result['band']}, code {result['code']}, ring {result['f_ring_hz'] / 1e6:.2f} MHz; "
        f"beta {result['beta']}, loop bandwidth {result['loop_bandwidth_hz'] / 1e6:.2f} MHz; {commit}")
    for name, value in sorted(result["sources_ps"].items(), key=lambda item: -item[1]):
        log(f"  {name:28s} {value:9.4f} ps rms (estimate)")
    log(f"free-running ring (no injection): L(1 MHz) {result['free_1mhz_dbc']:.1f} dBc/Hz, "
        f"{result['free_jitter_ps']:.2f} ps rms over the band (estimate)")


def draw(result, path, title):
    """Phase noise by source at the output (and the free ring's total), and the ISF per node."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (axes, isf_axes) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=80, gridspec_kw={"width_ratios": [2, 1]})
    f = result["f"]
    axes.semilogx(f, result["L_out_total"], color="0.75", lw=4, label=f"total at the output ({result['jitter_ps']:.2f} ps)")
    order = sorted(result["sources_ps"], key=lambda k: -result["sources_ps"][k])
    for name in order:
        if result["sources_ps"][name] < 1e-3 * result["jitter_ps"]:
            continue
        axes.semilogx(f, result["L_out"][name], lw=1, label=f"{name} ({result['sources_ps'][name]:.2f} ps)")
    axes.semilogx(f, result["L_free_total"], "k--", lw=1, label="free ring, no injection")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="lower left")
    for node, (x, g) in result["isf"].items():
        order_x = np.argsort(x)
        isf_axes.plot(x[order_x], g[order_x] * 1e-15, "o-", ms=2.5, lw=1, label=node)
    isf_axes.axhline(0, color="0.5", lw=0.5)
    isf_axes.set_xlabel("phase (cycles after RING rises)")
    isf_axes.set_ylabel("ISF gamma = dphi/dq (rad/fC)")
    isf_axes.set_title("charge-kick ISF", fontsize=7)
    isf_axes.grid(alpha=0.3)
    isf_axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    env = os.environ
    folder = env.get("SIGNOFF_DIR")
    if not folder:
        print("jitter: SIGNOFF_DIR unset (signoff sim signoff/mdll.toml jitter --corner tt)", file=sys.stderr)
        return 1
    try:
        result = estimate(env, folder)
    except (JitterError, measure.MeasureError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    commit = _commit()
    report(result, commit)
    print(f"jitter_ps = {result['jitter_ps']:.6g}   estimate from device noise and ISF (schematic), not a noise simulation")
    for name, value in result["sources_ps"].items():
        key = "jitter_" + "".join(ch if ch.isalnum() else "_" for ch in name.lower()).strip("_") + "_ps"
        print(f"{key} = {value:.6g}")
    print(f"free_ring_l1mhz_dbc = {result['free_1mhz_dbc']:.6g}")
    print(f"wall_s = {result['seconds']:.6g}")
    title = (f"Phase noise by source, estimate (ISF + .noise), schematic, {result['corner']}, "
             f"band {result['band']} code {result['code']}, {commit}")
    draw(result, Path(folder) / "phase_noise.png", title)
    return 0


def _commit():
    import subprocess
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True)
        return "commit " + done.stdout.strip() + (" (modified)" if dirty.stdout.strip() else "")
    except OSError:
        return "commit unknown"


if __name__ == "__main__":
    sys.exit(main())
