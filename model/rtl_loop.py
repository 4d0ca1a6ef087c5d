"""The logic's RTL (rtl/mdll_ctrl.sv on Icarus, through cocotb) closed around the plant (model/plant.py).

This is the controller side of the model: the model bench's figures and the logic bench's cases both come
from the RTL itself, not from a copy of it. One simulation runs one case, a JSON description (see run_case)
read from $LOGIC_CASE; the record (every REF cycle's pins, every pin change with its time, the gated
windows with their injected-cycle errors, the marks of the case's phases) is written to $LOGIC_RECORD.

Time: the simulator counts picoseconds; the plant counts seconds from the same origin. REF's rising edges
are at k T_REF, its falling edges half a period later (each present unless the case stops the reference).
At each REF rising edge the logic's REF domain clocks; the pins are read 1 ps after every clock edge that
the plant makes (REF rising and falling, DIV rising and falling) and handed to the plant from then on. The
quantizer's decision at REF's rising edge k (plant.early) reaches the logic's `early` input EARLY_DELAY
later (mdll_tspc's clock-to-output), so the logic's flops take it at edge k + 1, as in the core.
Every output of mdll_ctrl (PINS: the nine the plant and the checks use, and rdata, n0, n1, cnt_rstb) is read
at each of those instants, from 1 ps after time 0 (in reset) on; a bit read as X or Z ends the case with a
CaseError (the case then fails: the logic bench's no-X/Z check after the reset's release, and before it).

Driving the logic's inputs: rst_n low from time 0 until RESET_RELEASE (over two REF rising edges),
straps automatic mode (strap_manual = 0) with the case's settle count and N, or manual mode on the case's
band and start code when it gives "manual"; standby_req and the kick test input held at 0 unless a phase
sets them, each set and cleared at a quarter of a reference period after a REF rising edge (they are
asynchronous); the register port idle unless a phase writes a register (we, addr and wdata from a quarter
period after one REF rising edge to a quarter period after the next, which takes the write).
"""

from __future__ import annotations

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params as mparams  # noqa: E402
from model.plant import T_REF, Plant, Reference  # noqa: E402

# every output of mdll_ctrl, read after every clock edge; a bit read as X or Z ends the case (CaseError). The first
# five drive the plant; rdata, n0, n1 and cnt_rstb are read for the bench's checks (benches/logicbench.py)
PINS = ("dac", "band", "en", "run", "inj", "lock", "ref_lost", "cal_fail", "state", "rdata", "n0", "n1", "cnt_rstb")
# the plant's columns of each cycle's row, after the pins: the quantizer's decision driven in the cycle, whether
# the ring runs, VCTRL, the ring's period, the frequency factor of a disturbance, and the DIV rising edges in the
# reference period that ends at the row's REF rising edge (1 in every period while the ring is injection-locked), and
# the window-hit sample driven in the cycle (plant.hit)
PLANT = ("early", "running", "vctrl", "period", "disturb", "div_rises", "hit")
# internal nets of mdll_ctrl recorded each cycle (for reading a record, not checked against the pins)
PROBES = ("loop_on", "at_final", "u_lockdet.n_cyc", "u_lockdet.n_early", "u_lockdet.n_good", "acc")
EARLY_DELAY = 100e-12          # mdll_tspc's clock-to-output, about 100 ps
READ_DELAY = 1e-12             # pins read this long after a clock edge
RESET_RELEASE = 13e-9          # rst_n rises here (REF rising edges at 0 and 10 ns while it is low)
STANDBY_PHASE = T_REF / 4      # standby_req changes this long after a REF rising edge
WRITE_FROM = 3                 # first cycle whose register write the logic takes: the REF domain leaves reset
                               # at REF's second rising edge after RESET_RELEASE (edge 3); a write driven in
                               # cycle k is taken at edge k + 1
RTL = ["mdll_integrator.sv", "mdll_dsm.sv", "mdll_sync.sv", "mdll_rst_sync.sv", "mdll_graycnt.sv",
       "mdll_watchdog.sv", "mdll_lockdet.sv", "mdll_bandsearch.sv", "mdll_regs.sv", "mdll_winwatch.sv",
       "mdll_ctrl.sv"]


class CaseError(RuntimeError):
    """A case that cannot run: a garbled description, an unknown pin value."""


def load_params(path, scale=1.0):
    """A parameter file (tests/cases/model_params_tt.json or a model bench's params.json). A committed file's
    first key, "generated", says where it came from and is not a parameter. scale multiplies every ring
    frequency (a made-up slower or faster ring)."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise mparams.ParamError(f"parameter file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise mparams.ParamError(f"parameter file {path} is not JSON: {error}") from None
    if isinstance(data, dict):
        data.pop("generated", None)
    params = mparams.validate(data)
    if scale != 1.0:
        if not 0 < scale:
            raise mparams.ParamError(f"ring scale {scale} must be positive")
        data = json.loads(json.dumps(params.data))
        data["ring"]["period_mid"] = [p / scale for p in data["ring"]["period_mid"]]
        data["ring"]["gain_period"] = [[p / scale for p in row] for row in data["ring"]["gain_period"]]
        params = mparams.validate(data)
    return params


class Loop:
    """The RTL (dut) and the plant, closed."""

    def __init__(self, dut, plant, nsel, settle):
        self.dut, self.plant, self.nsel, self.settle = dut, plant, nsel, settle
        self.k = 0
        self.pins = None
        self.cycles = []            # per REF cycle: [k] + PINS + PLANT + PROBES (the record's "pins" names them)
        self.changes = []           # (t_ps, pin, value)
        self.early = 1
        self.hit = 0
        self.standby = 0
        self.standby_next = None
        self.kick = 0
        self.kick_next = None
        self.write_next = None      # (addr, data) to put on the register port at the next quarter period
        self.writing = False
        self.div_rises = 0          # DIV rising edges since the last REF rising edge's row

    # ------------------------------------------------------------------ simulator time
    async def _wait_until(self, t):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        target = int(round(t * 1e12))
        now = int(get_sim_time("ps"))
        if target > now:
            await Timer(target - now, "ps")

    def _read(self):
        values = {}
        for name in PINS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise CaseError(f"pin {name} is {value} (unknown) at {self._now_ps()} ps")
            values[name] = int(value)
        return values

    def _probe(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        value = handle.value
        return int(value) if value.is_resolvable else -1

    def _now_ps(self):
        from cocotb.utils import get_sim_time
        return int(get_sim_time("ps"))

    async def _edge_done(self):
        """Read the pins READ_DELAY after a clock edge and hand them to the plant."""
        from cocotb.triggers import Timer
        await Timer(int(round(READ_DELAY * 1e12)), "ps")
        pins = self._read()
        now = self._now_ps()
        if self.pins is None or pins != self.pins:
            for name in PINS:
                if self.pins is None or pins[name] != self.pins[name]:
                    self.changes.append((now, name, pins[name]))
            self.pins = pins
        self.plant.set_pins(now * 1e-12, pins["dac"], pins["band"], pins["en"], pins["run"], pins["inj"], self.nsel)

    async def _to(self, t):
        """Advance the plant and the simulator to t, clocking the logic's DIV domain at each DIV edge."""
        while True:
            event = self.plant.advance(t)
            if event is None:
                break
            await self._wait_until(event.t)
            self.dut.div_clk.value = 1 if event.kind == "div_rise" else 0
            if event.kind == "div_rise":
                self.div_rises += 1
            await self._edge_done()
        await self._wait_until(t)

    # ------------------------------------------------------------------ start
    async def start(self, manual=None):
        """Reset and straps; manual: None (automatic mode) or (band, start code) for the manual mode."""
        from cocotb.triggers import Timer
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.early.value = 1
        dut.hit.value = 0
        dut.standby_req.value = 0
        dut.kick.value = 0
        dut.strap_nsel.value = self.nsel
        dut.strap_manual.value = 0 if manual is None else 1
        dut.strap_band.value = 0 if manual is None else manual[0]
        dut.strap_code.value = 0 if manual is None else manual[1]
        dut.strap_settle.value = self.settle
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        await Timer(1, "ps")
        self.pins = None
        pins = self._read()
        self.pins = pins
        for name in PINS:
            self.changes.append((self._now_ps(), name, pins[name]))
        self.plant.set_pins(0.0, pins["dac"], pins["band"], pins["en"], pins["run"], pins["inj"], self.nsel)

    # ------------------------------------------------------------------ one reference cycle
    async def cycle(self):
        k = self.k
        t_k = k * T_REF
        ref = self.plant.ref
        dut = self.dut
        await self._to(t_k)
        if ref.rise_present(k):
            dut.ref_clk.value = 1
        await self._edge_done()
        snapshot = [k] + [self.pins[name] for name in PINS]
        div_rises, self.div_rises = self.div_rises, 0
        await self._to(t_k + EARLY_DELAY)
        if ref.rise_present(k):
            self.early = self.plant.early(t_k)
            dut.early.value = self.early
            self.hit = self.plant.hit(t_k)
            dut.hit.value = self.hit
        snapshot += [self.early, int(self.plant.running), self.plant.vctrl(self.plant.t), self.plant.period,
                     self.plant.disturb, div_rises, self.hit] + [self._probe(name) for name in PROBES]
        if self.standby_next is not None or self.kick_next is not None or self.write_next is not None \
                or self.writing:
            await self._to(t_k + STANDBY_PHASE)
            if self.standby_next is not None:
                self.standby = self.standby_next
                self.standby_next = None
                dut.standby_req.value = self.standby
                self.changes.append((self._now_ps(), "standby_req", self.standby))
            if self.kick_next is not None:
                self.kick = self.kick_next
                self.kick_next = None
                dut.kick.value = self.kick
                self.changes.append((self._now_ps(), "kick", self.kick))
            if self.writing:                      # the REF edge since the last quarter period took it
                dut.we.value = 0
                self.writing = False
            if self.write_next is not None:
                addr, data = self.write_next
                self.write_next = None
                dut.addr.value = addr
                dut.wdata.value = data
                dut.we.value = 1
                self.writing = True
                self.changes.append((self._now_ps(), "write", [addr, data]))
        if t_k + STANDBY_PHASE < RESET_RELEASE < t_k + T_REF / 2:
            await self._to(RESET_RELEASE)
            dut.rst_n.value = 1
            await self._edge_done()
        await self._to(t_k + T_REF / 2)
        if ref.fall_present(k):
            dut.ref_clk.value = 0
        await self._edge_done()
        self.cycles.append(snapshot)
        self.k += 1

    def cycle_of(self, t):
        return int(math.floor(t / T_REF))


async def run_case(dut, case):
    """Run one case on the RTL. case: {"params": path, "scale": ring frequency factor, "nsel": 0..2,
    "settle": SETTLE strap, "manual": [band, start code] (optional: the logic's manual mode on the straps),
    "plant": {"measured": true, "settled": true, "start_shift": s} (optional: the measured plant, the loop
    bench's settled start at the manual start code, the ring's first edge s later; model/plant.py Plant),
    "phases": [...]} with phases, in order:
      {"cycles": n}                   run n REF cycles
      {"until": "lock", "max": n}     run until the lock pin is high (at most n cycles)
      {"until": "cal_fail", "max": n} likewise for cal_fail
      {"standby": 0 or 1}             set or clear the standby request (at the next cycle's quarter period)
      {"kick": 0 or 1}                set or clear the kick test input (at the next cycle's quarter period)
      {"write": [addr, data]}         write a register: the port is driven from the next cycle's quarter
                                      period, the REF rising edge after it takes the write (from cycle
                                      WRITE_FROM on; earlier is refused)
      {"ref": "stop_high"}            the reference stops after its next rising edge (REF held high)
      {"ref": "stop_low"}             the reference stops after its next falling edge (REF held low)
      {"ref": "resume"}               the reference's edges return from the next REF period on
      {"disturb": f, "cycles": n}     the ring's frequency is multiplied by f from now on (then n cycles)
      {"disturb_by": f, "cycles": n}  the ring's frequency factor is multiplied by f (then n cycles)
      {"ramp": r, "cycles": n}        for n cycles the ring's frequency factor grows by r a cycle
      {"counter_skip": s}             the select counter moves on by s extra states at once (an upset: its
                                      window s ring cycles early)
    Returns the record."""
    params = load_params(case["params"], case.get("scale", 1.0))
    nsel, settle = int(case["nsel"]), int(case["settle"])
    manual = case.get("manual")
    if manual is not None:
        if len(manual) != 2 or not all(isinstance(v, int) and 0 <= v <= 31 for v in manual):
            raise CaseError(f"manual {manual}: needs [band, start code], each 0..31")
        manual = (int(manual[0]), int(manual[1]))
    reference = Reference()
    options = case.get("plant", {})
    unknown = sorted(set(options) - {"measured", "settled", "start_shift"})
    if unknown:
        raise CaseError(f"plant options {', '.join(unknown)} unknown (measured, settled, start_shift)")
    v_start = 0.0
    if options.get("settled"):
        if manual is None:
            raise CaseError("a settled start needs the manual mode's start code")
        v_start = float(params["dac"]["levels"][manual[1]])
    plant = Plant(params, reference=reference, v_start=v_start, measured=bool(options.get("measured")),
                  start_shift=float(options.get("start_shift", 0.0)), settled=bool(options.get("settled")))
    loop = Loop(dut, plant, nsel, settle)
    await loop.start(manual)
    marks = []
    stop_from = None
    for index, phase in enumerate(case["phases"]):
        marks.append({"phase": index, "k": loop.k, **phase})
        if "ramp" in phase:
            for _ in range(int(phase["cycles"])):
                plant.disturb *= 1 + float(phase["ramp"])
                await loop.cycle()
        elif "disturb" in phase or "disturb_by" in phase:
            if "disturb" in phase:
                plant.disturb = float(phase["disturb"])
            else:
                plant.disturb *= float(phase["disturb_by"])
            for _ in range(int(phase.get("cycles", 0))):
                await loop.cycle()
        elif "counter_skip" in phase:
            plant.skip(int(phase["counter_skip"]))
        elif "cycles" in phase:
            for _ in range(int(phase["cycles"])):
                await loop.cycle()
        elif "until" in phase:
            pin = phase["until"]
            if pin not in PINS:
                raise CaseError(f"phase {index}: unknown pin {pin}")
            reached = False
            for _ in range(int(phase["max"])):
                await loop.cycle()
                if loop.pins[pin]:
                    reached = True
                    break
            marks[-1]["reached"] = reached
            marks[-1]["k_end"] = loop.k
        elif "standby" in phase:
            loop.standby_next = int(phase["standby"])
        elif "kick" in phase:
            if phase["kick"] not in (0, 1):
                raise CaseError(f"phase {index}: kick must be 0 or 1, not {phase['kick']}")
            loop.kick_next = int(phase["kick"])
        elif "write" in phase:
            addr, data = phase["write"]
            if not (0 <= int(addr) <= 15 and 0 <= int(data) <= 255):
                raise CaseError(f"phase {index}: register write {phase['write']} outside addr 0..15, data 0..255")
            if loop.k < WRITE_FROM:
                raise CaseError(f"phase {index}: a register write at cycle {loop.k} would be lost in the REF "
                                f"domain's reset (writes from cycle {WRITE_FROM} on)")
            loop.write_next = (int(addr), int(data))
        elif "ref" in phase:
            k = loop.k
            if phase["ref"] == "stop_high":
                stop_from = k * T_REF + T_REF / 4          # after the rising edge of cycle k
            elif phase["ref"] == "stop_low":
                stop_from = k * T_REF + 3 * T_REF / 4      # after the falling edge of cycle k
            elif phase["ref"] == "resume":
                if stop_from is None:
                    raise CaseError(f"phase {index}: resume without a stop")
                reference.stop(stop_from, k * T_REF + T_REF / 4)
                reference.gaps = [g for g in reference.gaps if g[1] != math.inf]
                stop_from = None
            else:
                raise CaseError(f"phase {index}: unknown reference action {phase['ref']}")
            if stop_from is not None:
                reference.stop(stop_from)
            marks[-1]["t_stop"] = stop_from
        elif "disturb" in phase:
            plant.disturb = float(phase["disturb"])
        else:
            raise CaseError(f"phase {index}: unknown phase {phase}")
    return {
        "case": case,
        "pins": ["k"] + list(PINS) + list(PLANT) + list(PROBES),
        "cycles": loop.cycles,
        "changes": loop.changes,
        "windows": [[w.t0, w.error, int(w.injected), int(w.timed_out)] + ([w.x] if plant.meas is not None else [])
                    for w in plant.windows],
        "marks": marks,
        "gaps": reference.gaps,
        "nominal_period": T_REF / (8 + nsel),
    }


# ---------------------------------------------------------------- the runner side (outside the simulator)

SIM_GUARD_S = 900      # a simulation still running after this is ended and its case fails (a hang guard)


def build(build_dir):
    """Compile the RTL for Icarus (cocotb's runner) into build_dir; raises on a compile error."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(verilog_sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel="mdll_ctrl",
                 build_dir=build_dir, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=Path(build_dir) / "build.log")


def simulate(case, folder, build_dir):
    """Run one case in its own simulator process: returns (record or None, why not). A crash, a time-out, a
    missing record or a failed cocotb test is a case that did not run."""
    import subprocess
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_path, record_path = folder / "case.json", folder / "record.json"
    case_path.write_text(json.dumps(case, indent=1))
    record_path.unlink(missing_ok=True)
    command = [sys.executable, "-m", "model.rtl_loop", str(case_path), str(record_path), str(Path(build_dir).resolve())]
    env = dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=SIM_GUARD_S)
    except subprocess.TimeoutExpired:
        return None, f"the simulation ran past {SIM_GUARD_S} s"
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    results = folder / "results.xml"
    if done.returncode != 0:
        return None, f"the simulation exited {done.returncode} (log {folder / 'sim.log'})"
    if not results.is_file() or "<failure" in results.read_text() or "<error" in results.read_text():
        return None, f"the cocotb test failed (log {folder / 'sim.log'})"
    if not record_path.is_file():
        return None, "the simulation wrote no record"
    return json.loads(record_path.read_text()), ""


def _main(argv):
    """python3 -m model.rtl_loop CASE RECORD BUILD_DIR: one case in the simulator (called by simulate)."""
    from cocotb_tools.runner import get_runner
    case_path, record_path, build_dir = (Path(a) for a in argv)
    runner = get_runner("icarus")
    runner.test(test_module="model.rtl_loop", hdl_toplevel="mdll_ctrl", hdl_toplevel_lang="verilog", build_dir=build_dir,
                test_dir=record_path.parent, results_xml=str(record_path.parent / "results.xml"),
                extra_env={"LOGIC_CASE": str(case_path), "LOGIC_RECORD": str(record_path),
                           "PYTHONPATH": str(ROOT)},
                seed=1, timescale=("1ps", "1ps"))


def _record_path():
    path = os.environ.get("LOGIC_RECORD")
    if not path:
        raise CaseError("LOGIC_RECORD is not set")
    return Path(path)


try:
    import cocotb

    @cocotb.test()
    async def logic_case(dut):
        """One case ($LOGIC_CASE) of the RTL closed around the plant; the record goes to $LOGIC_RECORD."""
        case_path = os.environ.get("LOGIC_CASE")
        if not case_path:
            raise CaseError("LOGIC_CASE is not set")
        case = json.loads(Path(case_path).read_text())
        record = await run_case(dut, case)
        out = _record_path()
        out.write_text(json.dumps(record))
except ImportError:        # imported outside a simulation (the runner side) without cocotb installed
    pass


if __name__ == "__main__":
    _main(sys.argv[1:])
