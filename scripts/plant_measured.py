"""Writes tests/cases/plant_measured_tt.json, the measured plant's figures (model/params.py MEASURED), from:

  - the injection bench's table on the drawn ring at tt, N = 10 (tests/cases/injection_table_tt_n10.json, a
    committed case that names its run, until the model bench measures the injection at each corner);
  - a closed-loop transistor run of the loop bench (its folder: loop.sp and loop.txt or loop_part.txt), from
    which model/fit.py reads the DAC filter's pole with the ring running and the top-bit kick (dac_pole_fit)
    and the current generator's lag (generator_lag_fit), over FIT_FROM to 5 ns before the standby request (or the record's end; the filters run from SETTLED_AT);
  - the DAC's levels of tests/cases/model_params_tt.json (the model bench's block simulations at tt).

    python3 scripts/plant_measured.py RUN_FOLDER "RUN NAME" tests/cases/plant_measured_tt.json

RUN NAME is written into the file as the run's name (the command, corner and commit). Generated file: rerun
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


def measured(folder, run_name, table_path=TABLE, params_path=PARAMS):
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
    where = (f"{run_name}, N = {n}, preset band {band}, code {code}, {record.name} from {FIT_FROM * 1e9:.0f} to "
             f"{t_to * 1e9:.1f} ns, extracted ring")
    data = {
        "generated": {"by": "scripts/plant_measured.py (make plant-measured)", "from": where,
                      "fits": f"DAC: rms {rms_v * 1e3:.2f} mV, level offset {offset * 1e3:+.2f} mV; generator: rms "
                              f"{rms_t * 1e12:.2f} ps, slope {slope * 1e12:.1f} ps a volt; generated file, do not edit"},
        "injection": {"x": [x * 1e-12 for x in table["x_ps"]], "e": [e * 1e-12 for e in table["e_ps"]],
                      "x_flip": table["x_flip_ps"] * 1e-12, "t_free": table["t_free_ps"] * 1e-12,
                      "t_nominal": table["t_nominal_ps"] * 1e-12, "run": table["run"]},
        "dac_tau": tau, "dac_tau_run": f"model/fit.py dac_pole_fit on {where}",
        "generator": {"tau": g_tau, "delay": g_delay, "run": f"model/fit.py generator_lag_fit on {where}"},
        "carry": {"amplitude": amplitude, "peak": peak, "run": f"model/fit.py dac_pole_fit on {where}"},
    }
    return data


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plant_measured.py RUN_FOLDER 'RUN NAME' OUTPUT")
    try:
        data = measured(argv[0], argv[1])
    except (measure.MeasureError, fit.FitError, OSError, KeyError) as error:
        raise SystemExit(f"plant_measured: {error}")
    Path(argv[2]).write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {argv[2]}: DAC tau {data['dac_tau'] * 1e9:.1f} ns; top-bit kick {data['carry']['amplitude'] * 1e3:.1f} mV "
          f"at {data['carry']['peak'] * 1e9:.0f} ns; generator pole {data['generator']['tau'] * 1e9:.0f} ns, delay "
          f"{data['generator']['delay'] * 1e9:.1f} ns")


if __name__ == "__main__":
    main(sys.argv[1:])
