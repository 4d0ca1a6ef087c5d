"""Writes tests/cases/model_params_tt.json, the logic bench's plant parameters, from a model_params run.

Usage (make model-params runs both steps):
    signoff sim signoff/mdll.toml model_params --corner tt
    python3 scripts/model_params.py build/signoff/mdll.sim.model_params tests/cases/model_params_tt.json
and the measured plant's section (make plant-measured; model/params.py MEASURED), which the model bench does not
measure yet, from tests/cases/plant_measured_tt.json (scripts/plant_measured.py: the injection bench's table and a
loop bench run's fits, each with its run named):
    python3 scripts/model_params.py --measured tests/cases/plant_measured_tt.json tests/cases/model_params_tt.json
A new block-simulation run keeps the file's measured section.

The run is the model bench's own block simulations (benches/modelbench.py --params-only: the same extract()
as bench model) at tt on the drawn ring's extraction and the other blocks' schematics; its params.json is checked (model/params.py) and written with a first
key "generated" that names the command, the commit and the source. The logic bench has no corner and shares
no result with another bench's run, so it reads this committed file.
"""

from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as mparams  # noqa: E402

COMMAND = "make model-params (signoff sim signoff/mdll.toml model_params --corner tt; scripts/model_params.py)"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("model_params: not in a git work tree")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "model", "layout"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes to circuits/, benches/, model/ or layout/" if dirty else "")


def merge_measured(measured_path, out):
    """Put the measured plant's figures (a plant_measured file) into the generated parameter file `out`."""
    measured = json.loads(Path(measured_path).read_text())
    source = measured.pop("generated", {})
    data = json.loads(Path(out).read_text())
    generated = data.pop("generated", {})
    data["measured"] = measured
    mparams.validate(json.loads(json.dumps(data)))
    generated["measured"] = (f"section 'measured' from {Path(measured_path).name} ({source.get('by', '?')}: "
                             f"{source.get('from', '?')}), by scripts/model_params.py --measured")
    Path(out).write_text(json.dumps({"generated": generated, **data}, indent=1) + "\n")
    print(f"wrote the measured section of {out} from {measured_path}")


def main(argv):
    if len(argv) == 3 and argv[0] == "--measured":
        merge_measured(argv[1], argv[2])
        return
    if len(argv) != 2:
        raise SystemExit("usage: model_params.py RUN_FOLDER OUTPUT, or model_params.py --measured MEASURED OUTPUT")
    run, out = Path(argv[0]), Path(argv[1])
    found = sorted(run.rglob("params.json"), key=lambda p: p.stat().st_mtime)
    if not found:
        raise SystemExit(f"model_params: no params.json under {run}")
    source = found[-1]
    params = mparams.load(source)
    if params["corner"] != "tt":
        raise SystemExit(f"model_params: {source} is at corner {params['corner']}, not tt")
    data = {"generated": {"by": COMMAND, "commit": commit(),
                          "from": "the model bench's block simulations (benches/modelbench.py, extract) at tt on "
                                  "the drawn ring's merged extraction (build/extracted/mdll_ring.merged.spice) and "
                                  "the other blocks' schematics; generated file, do not edit"}}
    data.update(params.data)
    if out.is_file() and "measured" in json.loads(out.read_text()) and "measured" not in data:
        old = json.loads(out.read_text())
        data["measured"] = old["measured"]
        data["generated"]["measured"] = old["generated"].get("measured", "kept from the file before")
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out} from {source}")


if __name__ == "__main__":
    main(sys.argv[1:])
