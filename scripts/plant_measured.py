"""Writes tests/cases/plant_measured_tt.json, the measured plant's figures (model/params.py MEASURED), from:

  - the injection bench's table on the drawn ring at tt, N = 10 (tests/cases/injection_table_tt_n10.json, a
    committed case that names its run, until the model bench measures the injection at each corner);
  - a closed-loop transistor run of the loop bench (its folder: loop.sp and loop.txt or loop_part.txt), from
    which model/fit.py reads the DAC filter's pole with the ring running and the top-bit kick (dac_pole_fit)
    and the current generator's lag (generator_lag_fit), over FIT_FROM to 5 ns before the standby request (or the
    record's end; the filters run from SETTLED_AT), and the quantizer's flip in the loop (loop_flip: the run's
    per-cycle trace, loop_trace.txt, with EARLY recorded as v(early), the cycles before the standby request);
    the injection bench's own flip (x_flip_ps of its table) is kept as x_flip_bench for comparison;
  - the DAC's levels of tests/cases/model_params_tt.json (the model bench's block simulations at tt).

    python3 scripts/plant_measured.py tests/cases/plant_measured_tt.json RUN_FOLDER "RUN NAME" [FLIP_RUN "NAME" ...]

RUN NAME is written into the file as the run's name (the command, corner and commit); each FLIP_RUN (a loop run at
another N that records v(early)) gives the quantizer's flip at its N too (measured.injection.loop_flip, the
plant interpolating over N). Generated file: rerun
after a change of the plant (make plant-measured). Then scripts/model_params.py --measured puts it into
tests/cases/model_params_tt.json.
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import loop_trace  # noqa: E402
import measure  # noqa: E402
from model import fit  # noqa: E402

TABLE = ROOT / "tests/cases/injection_table_tt_n10.json"
PARAMS = ROOT / "tests/cases/model_params_tt.json"
FIT_FROM = 80e-9           # after the first injection (the loop bench's first injected edge at some 75 ns)
SETTLED_AT = 20e-9         # the deck starts from the preset's operating point: VCTRL settled at its code by then


def flip_of(folder, t_to, table):
    """The quantizer's flip in a loop run (fit.loop_flip on its trace's cycles before t_to): (x, against, cycles)."""
    rows, notes = measure.read_trace(folder / loop_trace.TRACE_NAME)
    if not any(note.startswith("EARLY: v(early)") for note in notes):
        raise measure.MeasureError(f"{folder / loop_trace.TRACE_NAME}: EARLY is not recorded (v(early)), so the "
                                   "quantizer's flip in the loop can't be read; rerun the loop bench")
    return fit.loop_flip([r for r in rows if r["t_ref_ns"] * 1e-9 < t_to], np.array(table["x_ps"]) * 1e-12,
                         np.array(table["e_ps"]) * 1e-12, (table["t_free_ps"] - table["t_nominal_ps"]) * 1e-12)


def standby_time(folder):
    """5 ns before the standby request of a loop run (or its record's end), and its N."""
    n, _, _, vdd = loop_trace.deck_straps(folder / "loop.sp")
    record = folder / "loop.txt"
    if not record.is_file():
        record = folder / "loop_part.txt"
    wave = measure.read_wrdata(record, ["v(stby)"])
    standby = measure.crossings(wave["time"], wave["v(stby)"], vdd / 2, "rise")
    return (float(standby[0]) if len(standby) else float(wave["time"][-1])) - 5e-9, n


def measured(folder, run_name, flip_runs=(), table_path=TABLE, params_path=PARAMS):
    """The measured figures from the fit run `folder` (named run_name) and the quantizer's flip from it and from
    each (folder, name) of flip_runs (loop runs at other N): measured.injection.loop_flip."""
    folder = loop_trace.bench_folder(folder)
    n, band, code, vdd = loop_trace.deck_straps(folder / "loop.sp")
    record = folder / "loop.txt"
    if not record.is_file():
        record = folder / "loop_part.txt"
    names = ["v(xcore.ring)", "v(xcore.sel)", "v(xcore.vctrl)", "v(stby)"] + [f"v(d{i})" for i in range(5)]
    wave = measure.read_wrdata(record, names)
    time = wave["time"]
    levels = json.loads(Path(params_path).read_text())["dac"]["levels"]
    standby = measure.crossings(time, wave["v(stby)"], vdd / 2, "rise")
    t_to = (float(standby[0]) if len(standby) else float(time[-1])) - 5e-9
    tau, amplitude, peak, offset, rms_v = fit.dac_pole_fit(time, wave["v(xcore.vctrl)"],
                                                           [wave[f"v(d{i})"] for i in range(5)], levels,
                                                           FIT_FROM, t_to, vdd / 2, SETTLED_AT)
    rises = measure.crossings(time, wave["v(xcore.ring)"], vdd / 2, "rise")
    skip = set()
    for start, end in measure.high_windows(time, wave["v(xcore.sel)"], vdd / 2):
        for i in np.nonzero((rises > start) & (rises < end))[0]:
            skip |= {int(i) - 1, int(i), int(i) + 1}
    g_tau, g_delay, _, slope, rms_t = fit.generator_lag_fit(time, wave["v(xcore.vctrl)"], rises, skip, FIT_FROM, t_to,
                                                            SETTLED_AT)
    table = json.loads(Path(table_path).read_text())
    x_flip, wrong, count = flip_of(folder, t_to, table)
    where = (f"{run_name}, N = {n}, preset band {band}, code {code}, {record.name} from {FIT_FROM * 1e9:.0f} to "
             f"{t_to * 1e9:.1f} ns, extracted ring")
    flips = [(n, x_flip, f"model/fit.py loop_flip on {where} ({wrong} of {count} cycles' EARLY against it)")]
    for other, name in flip_runs:
        other = loop_trace.bench_folder(other)
        t_other, n_other = standby_time(other)
        x_o, wrong_o, count_o = flip_of(other, t_other, table)
        flips.append((n_other, x_o, f"model/fit.py loop_flip on {name}, N = {n_other} ({wrong_o} of {count_o} cycles' "
                                    "EARLY against it)"))
    flips.sort()
    if len({f[0] for f in flips}) != len(flips):
        raise measure.MeasureError("two flip runs at one N")
    data = {
        "generated": {"by": "scripts/plant_measured.py (make plant-measured)", "from": where,
                      "fits": f"DAC: rms {rms_v * 1e3:.2f} mV, level offset {offset * 1e3:+.2f} mV; generator: rms "
                              f"{rms_t * 1e12:.2f} ps, slope {slope * 1e12:.1f} ps a volt; generated file, do not edit"},
        "injection": {"x": [x * 1e-12 for x in table["x_ps"]], "e": [e * 1e-12 for e in table["e_ps"]],
                      "x_flip": table["x_flip_ps"] * 1e-12, "t_free": table["t_free_ps"] * 1e-12,
                      "t_nominal": table["t_nominal_ps"] * 1e-12,
                      "run": f"{table['run']}; x_flip: the injection bench's own flip; loop_flip: " + "; ".join(
                          f"N = {f[0]}: {f[2]}" for f in flips),
                      "loop_flip": {"n": [float(f[0]) for f in flips], "x": [f[1] for f in flips]}},
        "dac_tau": tau, "dac_tau_run": f"model/fit.py dac_pole_fit on {where}",
        "generator": {"tau": g_tau, "delay": g_delay, "run": f"model/fit.py generator_lag_fit on {where}"},
        "carry": {"amplitude": amplitude, "peak": peak, "run": f"model/fit.py dac_pole_fit on {where}"},
    }
    return data


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        raise SystemExit("usage: plant_measured.py OUTPUT RUN_FOLDER 'RUN NAME' [FLIP_RUN_FOLDER 'RUN NAME' ...]")
    out, argv = argv[0], argv[1:]
    try:
        data = measured(argv[0], argv[1], list(zip(argv[2::2], argv[3::2])))
    except (measure.MeasureError, fit.FitError, OSError, KeyError) as error:
        raise SystemExit(f"plant_measured: {error}")
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}: DAC tau {data['dac_tau'] * 1e9:.1f} ns; top-bit kick {data['carry']['amplitude'] * 1e3:.1f} mV "
          f"at {data['carry']['peak'] * 1e9:.0f} ns; generator pole {data['generator']['tau'] * 1e9:.0f} ns, delay "
          f"{data['generator']['delay'] * 1e9:.1f} ns; the quantizer's flip in the loop x = " + ", ".join(
              f"{x * 1e12:.1f} ps at N = {n:g}" for n, x in zip(data["injection"]["loop_flip"]["n"],
                                                              data["injection"]["loop_flip"]["x"])))


if __name__ == "__main__":
    main(sys.argv[1:])
