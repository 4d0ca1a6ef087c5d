"""Model bench (locked rows cold_start, wake, jitter): block simulations at this corner, then the time-step model.

A command bench (signoff runs it once a corner, in its own run folder, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST). Everything the model needs is simulated here, in this run, at this corner; nothing is
read from another bench or cached. The block simulations (ngspice, one thread each, BLOCK_JOBS = 2 at a time
whatever the machine's load; the parallelism changes only the wall time, every deck being simulated alone to the
same result):

  tune     the core open loop (injection off), started from its stopped phase at each band code and the
           DAC codes TUNE_CODES: the ring's mean period (the ring's gain per band), the DAC's settled VCTRL
           at those codes and the delay from RUN rising to the ring's first rising edge. The band count is
           read from the core's ports (B0..Bk), so the deck follows the ring's band bank.
Every deck starts from the operating point of the stopped core (RUN = 0, the stopped ring's .ic) with EN
high (the bias, the DAC past its hold timer, the ring's current generator and its VCTRL input all settled:
EN, not RUN, gates the generator) and the select counter held in reset over it (with the ring stopped its
dynamic nodes have no DC state, and the operating point would not converge). A deck whose operating point
falls back to ngspice's pseudo-transient fails the bench: it ends 100 ns in, inside the DAC's hold timer.
  dac      the core with the ring stopped (RUN = 0) and EN high, from its operating point: VCTRL at every
           DAC code (the DAC's levels, loaded by the ring's control input, which EN connects), a step in
           code (the RC filter's pole, fitted), then standby and wake (EN falling and rising): the bias
           start-up time (EN rising until VBN and VBP are settled), the DAC's hold during standby and its
           wake.
  tspc     the quantizer mdll_tspc: the D-CLK offset at which Q flips (a fixed-count bisection).

The rows' plant takes the injection as a parameter set (full phase reset, a static offset, the window's
edges), and the bench says so. Then the measured plant (benches/modelplant.py, after the block simulations, two
ngspice at a time): the injection's e(x) over the capture range (the injection bench's decks, a few points, one
short transient each) and the 15/16 carry step (the code-step bench's deck: the DAC filter's pole with the ring
running, the top-bit kick, the generator's lag), at N = 10 on the model's own presets, written as
params_measured.json. The model (model/) runs cold start (power-up, band search, lock) and wake (standby release to
lock on retained codes) at N = 8, 9, 10, its plant closed by the logic's RTL itself (Icarus through cocotb,
model/rtl_loop.py), on the parameter-set plant for the rows and again on the measured plant, and prints:
  cold_start_us   power-up to lock, band search included, worst of N = 8, 9, 10 (the parameter-set plant)
  wake_us         standby release to lock on retained codes, worst of N = 8, 9, 10 (the parameter-set plant)
  cold_start_measured_us, wake_measured_us   the same on the measured plant (no row reads them: the rows stay on
                  the parameter-set plant until the measured plant locks), or *_bound_us when not locked
  plant_*         the measured plant's figures (its flip, DAC pole, generator lag, top-bit kick; its CPU seconds)
  plant_locked_nN, plant_worst_nN_ps, plant_design_locked   the design study on the measured plant (design_study:
                  eight fixed-seed starts at N = 8, 9, 10 from the loop bench's start for the logic's gear, its
                  acquisition offset and the DAC filter's pole; the logic's reset values' figures and the choice's)
A failure of the measured plant's measurement is printed and leaves its figures unprinted; the rows run on. The
measured plant's quantizer flip is the injection sweep's (one injection from a free-running ring), not the
closed loop's, and the bench says so.
"Lock" is the transistor bench's: the injected cycle's period error stays within 15 ps (at least 10 cycles).
  jitter_ps       at tt, the integrated-jitter estimate (model/jitter.py), which finds its own operating point:
                  it runs beside the block simulations and the RTL scenarios (its log printed after them)
Run: signoff sim signoff/mdll.toml model --corner tt
"""

from __future__ import annotations

import json
import math
import os
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

import mdllbench as mb
from mdllbench import measure

sys.path.insert(0, str(mb.ROOT))

from model import fit, loop, params as mparams  # noqa: E402
from model.jitter import JitterError  # noqa: E402

TUNE_CODES = (0, 16, 31)
RSTB_RELEASE = 0.5e-9       # the counter's reset (held over the operating point) is released here
TUNE_RUN_AT = 1e-9          # RUN rises here (the source's edge; the pin follows through a kit buffer)
TUNE_FROM = 3e-9            # mean period read from here to the end of the run
TUNE_STOP = 11e-9
TUNE_TMAX = 8e-12           # at least 60 steps a cycle at 2.06 GHz (band 31, code 31, ff -40 C; at 20 ps a sweep stopped with "Timestep too small")
CORE = mb.ROOT / "circuits/mdll_core.sp"
BLOCK_JOBS = 2              # block simulations at a time: a fixed count, never one chosen from the machine's load
JITTER_CORES = 2            # ngspice processes of the jitter estimate (model/jitter.py runs two at a time)


# ---------------------------------------------------------------- the core's ports

def core_ports(path=CORE):
    """The ports of .subckt mdll_core, in order (read from the core's netlist, so a band bit added is seen)."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+mdll_core\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise mb.BenchError(f"no .subckt mdll_core in {path}")
    return match.group(1).split()


def band_bits(ports):
    bits = sorted(int(port[1:]) for port in ports if re.fullmatch(r"[Bb]\d+", port))
    if not bits or bits != list(range(len(bits))):
        raise mb.BenchError(f"the core's band ports are not B0..Bk: {ports}")
    return len(bits)


def core_inputs(ports):
    """The core's digital inputs, the pins a bench drives through kit buffers."""
    skip = {"VDD", "VSS", "REF", "CKOUT", "EARLY", "DIV", "HIT"}
    return [port.lower() for port in ports if port.upper() not in skip]


def core_instance(ports):
    nets = {"VDD": "vdd", "VSS": "0"}
    return ["xcore " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + " mdll_core"]


def static_inputs(vdd, inputs, levels, dynamic=()):
    """DC logic levels into the core's pins, each a source v_<pin> through a kit buf_2 (the logic's cell).

    Pins in `dynamic` are left out (the caller drives them)."""
    lines = []
    for pin in inputs:
        if pin in dynamic:
            continue
        level = levels.get(pin, 0)
        if level not in (0, 1):
            raise mb.BenchError(f"{pin} must be 0 or 1, not {level!r}")
        lines.append(f"v_{pin} {pin}_l 0 {vdd if level else 0}")
        lines.append(f"xbuf_{pin} {pin}_l 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    return lines


def driven_input(pin, source):
    """A pin driven by a given source line (named v_<pin>, node <pin>_l) through a kit buf_2."""
    return [source, f"xbuf_{pin} {pin}_l 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2"]


def alter_code(vdd, prefix, value, count):
    return [f"alter v_{prefix}{index} dc = {vdd if bit else 0}" for index, bit in enumerate(mb.bits(value, count))]


# ---------------------------------------------------------------- tune: the ring's period per band and code

REF_FIRST = 2e-9            # the reference's first rising edge in the tune decks
FIRST_LEAD = 8e-9           # the first band's window starts here (6 ns after the ring's start: its drift, some
                            # 2 ns at tt, has decayed)
BAND_SETTLE = 6e-9          # each later band settles this long before its window of one reference period: two
                            # time constants of the generator's VCP1 node (about 3 ns), whose current a band
                            # step moves (docs/failures/bands-settling.md)
SWEEP_TAIL = 4e-9           # the run goes on this long after the last window (an edge after its end)
SWEEP_GROUP = 8             # bands a code-16 deck sweeps; each deck starts from the operating point, so that no
                            # deck crosses the switch of the generator's extra DAC-gain leg (bands 24-31)
START_STOP = 37e-9          # the start-up run: RUN rises at TUNE_RUN_AT (REF low), the ring starts at REF_FIRST;
                            # read to here (its last reference period gives the start run's own settled period)


def band_schedule(bands):
    """(band, t_switch, window start, window end) for a sweep of bands in one transient.

    The first band runs from the start and is read over the whole reference period from FIRST_LEAD on
    (the ring leaves its operating point first); each later band is switched in (at its kit buffer's
    input) at the end of the previous window and read over the whole reference period that follows
    BAND_SETTLE later, so the reference's pull on the ring within its period averages out."""
    rows = []
    t_switch, start = 0.0, FIRST_LEAD
    for band in bands:
        rows.append((band, t_switch, start, start + mb.T_REF))
        t_switch = start + mb.T_REF
        start = t_switch + BAND_SETTLE
    return rows


def band_sources(vdd, nbits, schedule):
    """PWL sources for the band bits that follow the schedule (50 ps edges), each through a kit buf_2."""
    lines = []
    for bit in range(nbits):
        points = []
        level = None
        for band, t_switch, _, _ in schedule:
            new = vdd if (band >> bit) & 1 else 0.0
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points += [f"{t_switch:.6e} {level}", f"{t_switch + 50e-12:.6e} {new}"]
            level = new
        lines += driven_input(f"b{bit}", f"v_b{bit} b{bit}_l 0 pwl({' '.join(points)})")
    return lines


def start_inputs(vdd, ports, levels, dynamic=()):
    """The core's pins for a deck that starts the ring: the stopped core's operating point (RUN = 0, EN
    high, the counter held in reset), then the counter released at RSTB_RELEASE and RUN rising at
    TUNE_RUN_AT, REF low (its first rising edge at REF_FIRST starts the ring through the mux)."""
    lines = static_inputs(vdd, core_inputs(ports), levels, dynamic=("run", "rstb") + tuple(dynamic))
    lines += driven_input("rstb", f"v_rstb rstb_l 0 pulse(0 {vdd} {RSTB_RELEASE:.3e} 50p 50p 1 2)")
    lines += driven_input("run", f"v_run run_l 0 pulse(0 {vdd} {TUNE_RUN_AT:.3e} 50p 50p 1 2)")
    return lines


def sweep_deck(corner, ports, code, bands, name=None):
    """The core open loop (INJ = 0, N = 10, the counter counting), the ring started from its stopped phase
    (start_inputs: the generator and the DAC's loaded VCTRL settled at the operating point), the DAC at
    `code`, the bands switched in turn (band_schedule). Its waveforms go to NAME.txt (sweep_cCODE); ngspice's own
    account of the run (rusage: its time points and analysis seconds) to its log."""
    vdd = corner.vdd
    nbits = band_bits(ports)
    schedule = band_schedule(bands)
    name = name or f"sweep_c{code}"
    levels = {"en": 1, "n1": 1} | {f"d{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    lines = mb.deck_head(corner, f"model bench: ring tuning at DAC code {code}") + mb.supplies(vdd)
    lines += mb.reference(vdd, REF_FIRST)
    lines += start_inputs(vdd, ports, levels, dynamic=[f"b{i}" for i in range(nbits)])
    lines += band_sources(vdd, nbits, schedule)
    lines += core_instance(ports) + mb.logic_loads() + mb.serializer_load()
    t_stop = schedule[-1][3] + SWEEP_TAIL
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9", "save v(xcore.ring) v(xcore.vctrl) v(ref)", f"tran 5p {t_stop:.6e} 0 {TUNE_TMAX:.3e}",
               f"wrdata {name}.txt v(xcore.ring) v(xcore.vctrl) v(ref)", "rusage all", "quit", ".endc"]
    return lines + control, schedule


def ngspice_account(log):
    """(accepted time points, analysis seconds: the operating point and the transient) from a deck's `rusage all`
    in its log, ngspice's own account; None where not printed."""
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    return (int(points.group(1)) if points else None), (float(cpu.group(1)) if cpu else None)


def start_deck(corner, ports, code, band):
    """The ring started from its stopped phase (RUN = 0 at the operating point, as after standby; EN high,
    so the generator is settled): RUN rises at TUNE_RUN_AT (start_inputs). Gives the delay to the first
    ring edge and the start-up drift of the period."""
    vdd = corner.vdd
    nbits = band_bits(ports)
    levels = {"en": 1, "n1": 1} | {f"d{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    levels |= {f"b{i}": bit for i, bit in enumerate(mb.bits(band, nbits))}
    lines = mb.deck_head(corner, "model bench: ring start from its stopped phase") + mb.supplies(vdd)
    lines += mb.reference(vdd, REF_FIRST)
    lines += start_inputs(vdd, ports, levels)
    lines += core_instance(ports) + mb.logic_loads() + mb.serializer_load()
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9", "save v(xcore.ring) v(xcore.vctrl) v(run) v(ref)",
               f"tran 5p {START_STOP:.4e} 0 {TUNE_TMAX:.3e}",
               "wrdata start.txt v(xcore.ring) v(xcore.vctrl) v(run) v(ref)", "rusage all", "quit", ".endc"]
    return lines + control


# ---------------------------------------------------------------- dac: levels, pole, standby and wake

DAC_STEP_FROM, DAC_STEP_TO = 16, 24
DAC_STEP_AT = 10e-9          # the code steps here (D3 rises at its buffer's input)
DAC_STEP_END = 300e-9        # the step is read until here
STANDBY_AT = 300e-9          # EN falls (standby): the ring is stopped (RUN = 0) all through this deck
WAKE_AT = 1300e-9            # EN rises (wake), after 1 us of standby (the model's standby is no shorter)
DAC_STOP = 2300e-9


def dac_deck(corner, ports):
    """The core with the ring stopped (RUN = 0, REF held low) and EN high, bias and DAC running.

    EN is high at every operating point, so each is the settled state: the DAC's isolation gate closed (its
    RC-delayed enable ND at VDD, circuits/mdll_dac.sp), the filter at the code's tap, the ring's VCTRL input
    connected (EN, not RUN, gates it: circuits/mdll_ring.sp), the ring's generator running. The counter is
    held in reset all through (the ring is stopped, so it has no clock; with its reset released its dynamic
    nodes have no DC state and the operating point does not converge: it then falls back to a pseudo-
    transient that ends inside the DAC's hold timer, with the filter isolated and VCTRL near 0 V).

    1. an operating point at every DAC code: VCTRL's levels (loaded by the stopped ring's control input; the
       tune sweeps give the levels with the ring running at their codes, from which the bench corrects these);
    2. one transient from the operating point at DAC_STEP_FROM: the code steps to DAC_STEP_TO at
       DAC_STEP_AT (the filter's pole), EN falls at STANDBY_AT (standby: bias and string gated, the filter
       capacitor isolated, the ring's input open) and rises at WAKE_AT (wake: the bias starts up, the ring's
       input connects, the filter reconnects after the hold timer)."""
    vdd = corner.vdd
    inputs = core_inputs(ports)
    # rstb (the counter's reset, active low) is left out of the levels: 0, held in reset
    levels = {"en": 1, "n1": 1} | {f"d{i}": bit for i, bit in enumerate(mb.bits(DAC_STEP_FROM, 5))}
    lines = mb.deck_head(corner, "model bench: DAC levels, filter and wake; bias start-up") + mb.supplies(vdd)
    # the reference is held low (its source high before the kit inverter): the ring is stopped here
    lines += [line.split(" pulse(")[0] + f" {vdd}" if line.startswith("vrefsrc") else line
              for line in mb.reference(vdd, REF_FIRST)]
    lines += static_inputs(vdd, inputs, levels, dynamic=("en", "d3"))
    lines += driven_input("en", f"v_en en_l 0 pwl(0 {vdd} {STANDBY_AT:.4e} {vdd} {STANDBY_AT + 50e-12:.6e} 0 "
                                f"{WAKE_AT:.4e} 0 {WAKE_AT + 50e-12:.6e} {vdd})")
    d3_from = (DAC_STEP_FROM >> 3) & 1
    d3_to = (DAC_STEP_TO >> 3) & 1
    lines += driven_input("d3", f"v_d3 d3_l 0 pwl(0 {vdd * d3_from} {DAC_STEP_AT:.4e} {vdd * d3_from} "
                                f"{DAC_STEP_AT + 50e-12:.6e} {vdd * d3_to})")
    if [(DAC_STEP_FROM >> i) & 1 for i in (0, 1, 2, 4)] != [(DAC_STEP_TO >> i) & 1 for i in (0, 1, 2, 4)]:
        raise mb.BenchError("the DAC step must change D3 alone")
    lines += core_instance(ports) + mb.logic_loads() + mb.serializer_load()
    # the operating points below are op analyses, which take no .ic: the same stopped state as a .nodeset, so that
    # Newton starts there, and a 1 GOhm shunt on every node (ngspice's rshunt) for gmin stepping: at ff, -40 C on
    # the plant of commit 8455de0, 16 of the 32 codes otherwise fell back to the pseudo-transient, whose ends are
    # not settled levels (the .nodeset alone still left some under signoff's ngspice settings); with both, gmin
    # stepping converged at every code of a standalone run of the deck. The shunt draws under 1 nA from VCTRL
    # (14 kOhm filter resistor: some 10 uV) and, in standby, discharges the isolated filter capacitor with a time
    # constant of about a millisecond (some 1.2 pF), 0.1 % over the deck's 1 us of standby.
    lines.append(mb.stopped_state(vdd, mb.ring_flat(corner.netlist)).replace(".ic ", ".nodeset ", 1))
    lines.append(".option rshunt=1e9")
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9"]
    for code in range(32):
        control += [f"alter v_d{i} dc = {vdd if bit else 0}" for i, bit in enumerate(mb.bits(code, 5)) if i != 3]
        control += [f"alter v_d3 pwl = [ 0 {vdd * ((code >> 3) & 1)} 1 {vdd * ((code >> 3) & 1)} ]",
                    "op", f"echo dac_level {code} $&v(xcore.vctrl)", "destroy all"]
    control += [f"alter v_d{i} dc = {vdd if bit else 0}" for i, bit in enumerate(mb.bits(DAC_STEP_FROM, 5)) if i != 3]
    control += [f"alter v_d3 pwl = [ 0 {vdd * d3_from} {DAC_STEP_AT:.4e} {vdd * d3_from} "
                f"{DAC_STEP_AT + 50e-12:.6e} {vdd * d3_to} ]",
                "save v(xcore.vctrl) v(xcore.vbn) v(xcore.vbp) v(en)", f"tran 0.1n {DAC_STOP:.4e} 0 0.5n",
                "wrdata dac.txt v(xcore.vctrl) v(xcore.vbn) v(xcore.vbp) v(en)", "quit", ".endc"]
    return lines + control


# ---------------------------------------------------------------- tspc: the quantizer's offset

def tspc_deck(corner):
    """The quantizer's own bench (benches/tspc.sp: CLK and D through kit inverters, Q into a kit buf_2,
    a coarse sweep then a fixed-count bisection of the D-CLK offset at which Q flips), run here at this
    corner on this run's netlist."""
    text = (mb.ROOT / "benches/tspc.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".end") or line.lower().startswith(".endc")]
    deck = [f"* model bench: quantizer offset at {corner.name}", f".include {corner.header}",
            f".include {corner.netlist}", ".param vdd = " + f"{corner.vdd}"] + [
        line.replace("$PDK_ROOT", str(mb.STDCELLS.parents[4])) for line in body] + [".end"]
    return [line if line.strip().lower() != ".control" else ".control\nset num_threads=1" for line in deck]


# ---------------------------------------------------------------- reading the runs

WAKE_GRID = 2e-9            # the DAC's wake response is kept on this grid
BIAS_TOLERANCE = 2e-3       # VBN and VBP settled: within 2 mV of their final values
COLD_SLOTS = 3000           # the cold start runs 30 us
WAKE_AFTER_SLOTS = 400      # the wake is watched for 4 us after the release
TARGET_MID = 900e6          # the gain bands: the slowest, the fastest and the one nearest 900 MHz
SETTLED_CYCLES = 200        # the log sums up each cold start's last 2 us (loop.settled)


# The project's step rule: at least STEP_RULE time points a ring cycle where a period is read. Each tune and start
# deck's fewest points in a ring cycle over its read windows (measure.points_per_cycle, from the run's own time
# points), by deck name; extract prints the least as steps_per_cycle_min, and a deck under the rule fails.
STEP_RULE = 50
STEPS_READ = {}


def check_steps(name, steps):
    STEPS_READ[name] = steps
    if steps < STEP_RULE:
        raise mb.BenchError(f"deck {name}: {steps} time points in a ring cycle where a period is read, under the "
                            f"step rule's {STEP_RULE}")


def read_sweep(corner, name, schedule):
    wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(xcore.ring)", "v(xcore.vctrl)", "v(ref)"])
    rises = measure.crossings(wave["time"], wave["v(xcore.ring)"], corner.vdd / 2, "rise")
    check_steps(name, min(measure.points_per_cycle(wave["time"], rises, start, end) for _, _, start, end in schedule))
    periods = {band: fit.mean_period(rises, start, end) for band, _, start, end in schedule}
    return periods, float(np.mean(wave["v(xcore.vctrl)"]))


def read_start(corner, steady, drift_optional=False):
    """The ring's start from its stopped phase: (first_edge, drift, drift_tau, window means).

    RUN rises at TUNE_RUN_AT with REF low (REF's first rising edge is at REF_FIRST), so the ring starts
    through the reference (circuits/mdll_mux.sp): its first edge comes at REF's next rising edge. The start is
    that REF edge (RUN's own edge when REF is high at RUN); first_edge is the first RING rising edge after the
    start, less one steady period (the sweep's). The drift is fitted period by period (fit.start_drift_periods)
    against the start run's own settled period (its mean over the run's last reference period), referred to
    the start: it is the shape of the start, the sweep's period its level. The window means are the mean
    periods over the two reference periods from the first edge, for the log. drift_optional: a drift that
    does not fit the decaying law (fit.FitError) is left out (amplitude 0), said so in the log, for a caller
    that does not use the start."""
    wave = measure.read_wrdata(corner.folder / "start.txt", ["v(xcore.ring)", "v(xcore.vctrl)", "v(run)", "v(ref)"])
    half = corner.vdd / 2
    rises = measure.crossings(wave["time"], wave["v(xcore.ring)"], half, "rise")
    run = measure.crossings(wave["time"], wave["v(run)"], half, "rise")
    ref_rises = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    if len(run) != 1 or len(rises) < 4:
        raise mb.BenchError("the start run shows no clean RUN edge or no oscillation")
    t_run = float(run[0])
    ref_high = float(np.interp(t_run, wave["time"], wave["v(ref)"])) > half
    later = ref_rises[ref_rises > t_run]
    if not ref_high and not len(later):
        raise mb.BenchError("the start run shows no reference edge after RUN rose")
    t_start = t_run if ref_high else float(later[0])
    after = rises[rises > t_start]
    if len(after) < 4:
        raise mb.BenchError("the start run shows no oscillation after the reference edge that starts the ring")
    first = float(after[0])
    width = mb.T_REF
    check_steps("start", measure.points_per_cycle(wave["time"], rises, t_start, float(rises[-1])))
    means = [fit.mean_period(rises, first + i * width, first + (i + 1) * width) for i in range(2)]
    if rises[-1] < first + 3 * width:
        raise mb.BenchError("the start run ends before three reference periods after the ring's first edge")
    own = fit.mean_period(rises, float(rises[-1]) - width, float(rises[-1]))
    try:
        # T = T_ss (1 + A exp(-(t - t_start)/tau)), referred to the start
        amplitude, tau = fit.start_drift_periods(rises, t_start, own)
    except fit.FitError as error:
        if not drift_optional:
            raise
        print(f"note: the ring's start-up drift is left out of the model (amplitude 0): {error}")
        amplitude, tau = 0.0, width
    print(f"  start run: settled period {own * 1e12:.1f} ps over its last reference period, the sweep's "
          f"{steady * 1e12:.1f} ps ({(own / steady - 1) * 100:+.2f} %)")
    return first - t_start - steady, amplitude, tau, means


def check_operating_point(name, log):
    """A deck's operating point must converge directly (Newton, gmin or source stepping): one that fell back
    to ngspice's pseudo-transient (OP_CONTROL's optran) is no settled state, since it ends 100 ns in, inside
    the DAC's hold timer (the filter isolated, VCTRL near 0 V). Raises BenchError."""
    if "Transient op started" in log:
        raise mb.BenchError(f"an operating point of deck {name} did not converge and fell back to the pseudo-"
                            "transient: it is not the settled state")


def read_dac(corner, log):
    check_operating_point("dac", log)
    levels = {}
    for line in log.splitlines():
        # the number alone: ngspice may run a note of its own onto the echo's line
        match = re.match(r"\s*dac_level\s+(\d+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", line)
        if match:
            levels[int(match.group(1))] = float(match.group(2))
    if sorted(levels) != list(range(32)):
        raise mb.BenchError(f"the DAC deck printed levels for codes {sorted(levels)}, not 0..31")
    wave = measure.read_wrdata(corner.folder / "dac.txt", ["v(xcore.vctrl)", "v(xcore.vbn)", "v(xcore.vbp)", "v(en)"])
    time, vctrl = wave["time"], wave["v(xcore.vctrl)"]
    half = corner.vdd / 2
    en_rises = measure.crossings(time, wave["v(en)"], half, "rise")
    en_falls = measure.crossings(time, wave["v(en)"], half, "fall")
    if len(en_rises) != 1 or len(en_falls) != 1:
        raise mb.BenchError("the DAC deck's EN does not fall and rise once")
    t_wake = float(en_rises[0])
    # the step is read from a settled level: VCTRL still rising from the operating point is no step response
    drift = abs(float(np.interp(DAC_STEP_AT, time, vctrl)) - float(np.interp(DAC_STEP_AT - 5e-9, time, vctrl)))
    if drift > 2e-3:
        raise mb.BenchError(f"VCTRL moves by {drift * 1e3:.1f} mV over the 5 ns before the DAC's code step: it has not "
                            "settled from the operating point, so the step gives no filter time constant")
    tau_open, _, _ = fit.first_order_step(time, vctrl, DAC_STEP_AT, DAC_STEP_END - 1e-9)
    held = float(np.interp(t_wake, time, vctrl))
    grid = np.arange(0.0, time[-1] - t_wake, WAKE_GRID)
    ratio = np.interp(t_wake + grid, time, vctrl) / held
    settle = max(fit.settle_time(time, wave[name], t_wake, BIAS_TOLERANCE) for name in ("v(xcore.vbn)", "v(xcore.vbp)"))
    droop = held - float(np.interp(float(en_falls[0]) + 5e-9, time, vctrl))
    vctrl_wake = fit.settle_time(time, vctrl, t_wake, 1e-3)
    return [levels[c] for c in range(32)], tau_open, list(grid), list(ratio), settle, droop, vctrl_wake, \
        float(np.min(vctrl[time > t_wake]))


def read_tspc(log):
    match = re.search(r"tspc_off_flip_ps\s*=\s*(\S+)", log)
    if not match:
        raise mb.BenchError("the quantizer deck printed no tspc_off_flip_ps")
    return float(match.group(1)) * 1e-12


# ---------------------------------------------------------------- the rows' injection (a parameter set)

def injection_parameters(corner):
    """The rows' injection: a parameter set, said so (the measured plant's e(x) is measured apart, measured_plant,
    and its figures printed apart until that plant locks): a full phase reset with no static offset, and the select latch's
    capture range as circuits/mdll_mux.sp gives it at tt: reference edges from about 0.17 of a ring period
    before the ring's own edge t0 (the window opens on RING's fall before t0; a reference already high then is
    not injected) up to the time-out about 0.5 ns after t0 (a later reference is not injected, and the ring's
    edge then comes at the time-out)."""
    print("note: the rows' plant does not read the injection's measured transfer (the measured plant's figures "
          "are printed apart: cold_start_measured_us, wake_measured_us)")
    print("note: the rows' plant takes a full phase reset with a "
          "0 ps static offset, a capture range from 0.17 of a ring period before the ring's edge to a 0.5 ns "
          "time-out after it (a parameter set, not a measurement)")
    return {"measured": False, "strength": 1.0, "offset": 0.0, "open_share": 0.17, "timeout": 0.5e-9}


# ---------------------------------------------------------------- main

def extract(corner, drift_optional=False, jobs=BLOCK_JOBS):
    """The block simulations at this corner, in this run folder, `jobs` ngspice at a time (1 or BLOCK_JOBS); returns
    the checked parameter set (also saved as params.json). drift_optional: see read_start (for a caller whose
    figures do not depend on the ring's start)."""
    if jobs not in (1, BLOCK_JOBS):
        raise mb.BenchError(f"the block simulations run one or {BLOCK_JOBS} at a time, not {jobs}")
    ports = core_ports()
    nbits = band_bits(ports)
    bands = 2 ** nbits
    print(f"the core has {nbits} band bits: {bands} bands; block simulations {jobs} at a time")
    timing = {}
    wall = time.monotonic()

    def timed(name, deck):
        start = time.monotonic()
        log = mb.run_ngspice(deck, corner.folder, name, minutes=15)
        timing[name] = time.monotonic() - start
        print(f"block simulation {name}: {timing[name]:.0f} s", flush=True)
        check_operating_point(name, log)
        return log

    def batch(decks, width):
        """{name: deck} run `width` at a time; returns {name: log}. The first failure is raised."""
        return mb.run_side_by_side({name: (lambda name=name: timed(name, decks[name])) for name in decks}, width)

    def sweep_decks(code, groups):
        """Decks sweep_cCODE_G, one a group of bands (G its first band), each from the operating point:
        {name: (deck, schedule)}."""
        return {f"sweep_c{code}_{group[0]}": sweep_deck(corner, ports, code, group, f"sweep_c{code}_{group[0]}")
                for group in groups}

    def read_sweeps(built):
        """({band: period}, VCTRL's mean over the decks) of sweep decks run."""
        periods, means = {}, []
        for name, (_, schedule) in built.items():
            read, mean = read_sweep(corner, name, schedule)
            periods |= read
            means.append(mean)
        return periods, float(np.mean(means))

    # First, everything that needs no figure of another deck: code 16 in every band (SWEEP_GROUP bands a deck),
    # codes 0 and 31 in the slowest and the fastest band (one deck a band), the DAC and the quantizer.
    ends = sorted({0, bands - 1})
    c16 = sweep_decks(16, [list(range(bands))[i:i + SWEEP_GROUP] for i in range(0, bands, SWEEP_GROUP)])
    c0 = sweep_decks(0, [[band] for band in ends])
    c31 = sweep_decks(31, [[band] for band in ends])
    decks = {name: deck for built in (c16, c0, c31) for name, (deck, _) in built.items()}
    logs = batch(decks | {"dac": dac_deck(corner, ports), "tspc": tspc_deck(corner)}, jobs)
    mid_periods, vctrl16 = read_sweeps(c16)
    mid_band = min(range(bands), key=lambda b: abs(1 / mid_periods[b] - TARGET_MID))
    gain_bands = sorted(set(ends) | {mid_band})
    # then codes 0 and 31 in the band nearest TARGET_MID
    if mid_band not in ends:
        more0, more31 = sweep_decks(0, [[mid_band]]), sweep_decks(31, [[mid_band]])
        logs |= batch({name: deck for built in (more0, more31) for name, (deck, _) in built.items()}, jobs)
        c0 |= more0
        c31 |= more31
    gain = {16: mid_periods}
    tune_vctrl = {16: vctrl16}
    for code, built in ((0, c0), (31, c31)):
        gain[code], tune_vctrl[code] = read_sweeps(built)
    # last the start run in the band nearest TARGET_MID
    logs |= batch({"start": start_deck(corner, ports, 16, mid_band)}, 1)
    first_edge, drift, drift_tau, start_means = read_start(corner, mid_periods[mid_band], drift_optional)
    dac_log = logs["dac"]
    levels_open, tau_open, wake_t, wake_ratio, settle, droop, vctrl_wake, vctrl_min = read_dac(corner, dac_log)
    # the loaded levels and the loaded time constant scale from these: they must step with the code
    if any(b <= a for a, b in zip(levels_open, levels_open[1:])):
        raise mb.BenchError("the DAC deck's operating points do not rise with the code (VCTRL "
                            f"{levels_open[0] * 1e3:.2f} mV at code 0, {levels_open[16] * 1e3:.2f} at 16, "
                            f"{levels_open[31] * 1e3:.2f} at 31): no DAC levels or filter load to read")
    offset = read_tspc(logs["tspc"])

    # The DAC's levels with the ring running (RUN = 1 in the sweeps), from the DAC deck's levels (the ring
    # stopped, its control input connected) and the sweeps' levels at their codes; the source resistance
    # scales the time constant alike.
    codes = list(TUNE_CODES)
    delta = [tune_vctrl[c] - levels_open[c] for c in codes]
    levels = [levels_open[c] + float(np.interp(c, codes, delta)) for c in range(32)]
    slope = (levels[31] - levels[0]) / (levels_open[31] - levels_open[0])
    tau = tau_open * slope
    data = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "ring": {"bands": bands, "period_mid": [mid_periods[b] for b in range(bands)], "gain_bands": gain_bands,
                 "gain_codes": codes, "gain_period": [[gain[c][b] for c in codes] for b in gain_bands],
                 "tune_vctrl": [tune_vctrl[c] for c in codes], "first_edge": first_edge, "drift": drift,
                 "drift_tau": drift_tau},
        "dac": {"levels": levels, "tau": tau, "wake_t": wake_t, "wake_ratio": wake_ratio},
        "bias": {"settle": settle},
        "tspc": {"offset": offset},
        "injection": injection_parameters(corner),
    }
    params = mparams.validate(data)
    mparams.save(params, corner.folder / "params.json")

    print("parameters (measured at this corner in this run, but the injection):")
    for band in range(bands):
        print(f"  band {band:2d}: {1e-6 / mid_periods[band]:8.2f} MHz at code 16" + "".join(
            f", {1e-6 / gain[c][band]:8.2f} MHz at code {c}" for c in (0, 31) if band in gain[c]))
    print(f"  VCTRL at codes 0, 16, 31 (ring running): " + ", ".join(f"{tune_vctrl[c]:.4f} V" for c in codes))
    print(f"  DAC LSB {(levels[31] - levels[0]) / 31 * 1e3:.2f} mV; filter tau {tau_open * 1e9:.1f} ns with the ring stopped, "
          f"{tau * 1e9:.1f} ns with it running (pole {1e-6 / (2 * math.pi * tau):.2f} MHz)")
    print(f"  ring start: first edge {first_edge * 1e12:.0f} ps after the starting reference edge plus a period; drift {drift * 100:.2f} % "
          f"decaying in {drift_tau * 1e9:.1f} ns (window means {start_means[0] * 1e12:.1f}, {start_means[1] * 1e12:.1f} ps, "
          f"steady {mid_periods[mid_band] * 1e12:.1f} ps)")
    print(f"  wake: VCTRL held {droop * 1e3:+.2f} mV on standby entry; after EN rises it dips to {vctrl_min:.4f} V "
          f"and is back within 1 mV after {vctrl_wake * 1e9:.0f} ns")
    print(f"  quantizer offset {offset * 1e12:.2f} ps")
    mb.emit("bias_settle_ns", settle * 1e9, "EN rising to VBN and VBP within 2 mV")
    mb.emit("dac_pole_mhz", 1e-6 / (2 * math.pi * tau), "the DAC filter's pole, loaded by the ring")
    mb.emit("dac_wake_ns", vctrl_wake * 1e9, "EN rising to VCTRL back within 1 mV of its retained level")
    mb.emit("tspc_offset_ps", offset * 1e12)
    for name in sorted(logs):
        points, cpu = ngspice_account(logs[name])
        if points is not None and cpu is not None:
            print(f"  deck {name}: {points} time points, {cpu:.1f} s of analysis (ngspice's rusage), "
                  f"{timing[name]:.0f} s wall")
    print("  time points in a ring cycle, fewest over each deck's read windows: "
          + ", ".join(f"{name} {steps}" for name, steps in sorted(STEPS_READ.items())))
    mb.emit("steps_per_cycle_min", min(STEPS_READ.values()),
            f"fewest time points in a ring cycle where a tune or start deck reads a period (rule: {STEP_RULE})")
    mb.emit("block_sim_s", sum(timing.values()), "all block simulations, the sum of their run times")
    mb.emit("block_wall_s", time.monotonic() - wall, f"all block simulations, wall time (at most {jobs} ngspice at a time)")
    return params


def scenarios(corner, measured=False):
    """Cold start and wake at N = 8, 9, 10 simulated: the plant closed by the logic's RTL itself
    (rtl/mdll_ctrl.sv on Icarus through cocotb, model/rtl_loop.py), on this run's parameter file; returns
    (records, seconds). measured: the same six again on the measured plant (params_measured.json, written by
    measured_plant; model/plant.py measured=True), their records keyed with the suffix _measured. Prints nothing
    (it may run beside the jitter estimate)."""
    start = time.monotonic()
    params_path = corner.folder / "params.json"
    cases = {}
    for nsel in (0, 1, 2):
        cases[f"cold_n{8 + nsel}"] = loop.cold_start_case(params_path, nsel, COLD_SLOTS)
        cases[f"wake_n{8 + nsel}"] = loop.wake_case(params_path, nsel, COLD_SLOTS, after_slots=WAKE_AFTER_SLOTS)
    if measured:
        for name in list(cases):
            case = json.loads(json.dumps(cases[name]))
            case["params"] = str(corner.folder / MEASURED_PARAMS)
            case["plant"] = {"measured": True}
            cases[f"{name}_measured"] = case
    records = loop.run_cases(cases, corner.folder / "rtl_loop", jobs=2)
    return records, time.monotonic() - start


def figures(corner, records, elapsed, suffix="", label="model"):
    """The cold-start and wake figures from the scenarios' records (scenarios). suffix: the records' key suffix
    and the figures' ("_measured": the measured plant's set, printed as cold_start_measured_us and
    wake_measured_us, which no row reads)."""
    cold, wakes = {}, {}
    tag = "" if not suffix else " (measured plant)"
    for nsel in (0, 1, 2):
        n = 8 + nsel
        record = records[f"cold_n{n}{suffix}"]
        last = record["cycles"][-1]
        pins = dict(zip(record["pins"], last))
        t_lock = loop.lock_after(record["windows"], 0.0)
        cold[n] = t_lock
        if t_lock is None:
            print(f"N {n}{tag}: no lock within {len(record['cycles']) * mb.T_REF * 1e6:.0f} us of cold start "
                  f"(band {pins['band']}, state {pins['state']}, cal_fail {pins['cal_fail']}, lock flag {pins['lock']})")
        else:
            print(f"N {n}{tag}: cold start locked at {t_lock * 1e6:.3f} us (band {pins['band']}, DAC code {pins['dac']} "
                  f"at the end, lock flag {pins['lock']})")
        try:
            acc, (least, most) = loop.settled(record, SETTLED_CYCLES)
            print(f"N {n}{tag}: the cold start's last {SETTLED_CYCLES} REF cycles: "
                  + ("" if acc is None else f"integrator {acc[0]:.3f} LSB ({acc[1]:.3f} to {acc[2]:.3f}), ")
                  + f"injected-cycle error {least * 1e12:+.1f} to {most * 1e12:+.1f} ps")
        except loop.LoopError as error:
            print(f"N {n}{tag}: the cold start's end not summed up: {error}")
        record = records[f"wake_n{n}{suffix}"]
        t_release = loop.release_time(record)
        if loop.lock_after([w for w in record["windows"] if w[0] < t_release - 500 * mb.T_REF], 0.0) is None:
            wakes[n] = None
            print(f"N {n}{tag}: wake not measured: no lock to wake from")
            continue
        t_wake = loop.lock_after(record["windows"], t_release)
        wakes[n] = None if t_wake is None else t_wake - t_release
        print(f"N {n}{tag}: wake " + ("did not lock" if t_wake is None else f"locked {(t_wake - t_release) * 1e6:.3f} us after the release"))
    # Not locked within its run: the row's figure is not printed (the row then fails as unmeasured); the run's
    # length is printed under another name, as a lower bound
    for name, values, bound in ((f"cold_start{suffix}_us", cold, COLD_SLOTS * mb.T_REF),
                                (f"wake{suffix}_us", wakes, WAKE_AFTER_SLOTS * mb.T_REF)):
        missing = [n for n, value in values.items() if value is None]
        if missing:
            print(f"{name} not printed: not locked within the run at N {', '.join(map(str, missing))}")
            mb.emit(name.replace("_us", "_bound_us"), bound * 1e6, f"lower bound: not locked within the run ({label})")
        else:
            worst = max(values, key=values.get)
            mb.emit(name, values[worst] * 1e6, f"{label}, worst N {worst}")
    if not suffix:
        mb.emit("model_run_s", elapsed, "the model's own run time, every scenario (the RTL through cocotb)")


MEASURED_PARAMS = "params_measured.json"
# The design study on the measured plant (model/study.py): eight fixed-seed starts at N = 8, 9, 10 from the loop
# bench's start for each candidate: the logic's gear (GAIN.gain_final, reset value 2), its acquisition offset
# (ACODE.boost, reset value 2) and the DAC filter's pole (scaled from the measured one). The integrator's step-back
# (rtl/mdll_integrator.sv JUMP_SHIFT) is a localparam no register or parameter reaches: not a candidate.
DESIGN_LOGIC = ("today", "gain_1", "gain_3", "boost_0", "boost_1")
DESIGN_FILTER_SCALES = (0.6, 1.5)
# MDLL_MODEL_JITTER_BESIDE=0: the jitter estimate after the model's scenarios instead of beside the block
# simulations, so that at most BLOCK_JOBS ngspice run at once on a shared machine (the same figures, a longer wall
# time); the default (and CI) runs it beside them
JITTER_BESIDE = os.environ.get("MDLL_MODEL_JITTER_BESIDE", "1") != "0"


def measured_plant(corner):
    """The measured plant at this corner (benches/modelplant.py measure_plant: the injection's e(x) sweep and the
    carry deck, on the model's own presets), written with this run's parameters as MEASURED_PARAMS. Returns True
    when written. A failure is printed and leaves the measured set unprinted (no row reads it: the rows run on the
    parameter-set injection); it does not stop the bench."""
    import modelplant
    start = time.monotonic()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        data = json.loads((corner.folder / "params.json").read_text())
        section, timing = modelplant.measure_plant(corner, data, jobs=BLOCK_JOBS)
        data["measured"] = section
        mparams.save(mparams.validate(data), corner.folder / MEASURED_PARAMS)
        ok = True
    except (mb.BenchError, measure.MeasureError, fit.FitError, mparams.ParamError, modelplant.PlantError) as error:
        print(f"the measured plant's figures not printed: {error}", flush=True)
        timing, ok = {}, False
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - usage.ru_utime + after.ru_stime - usage.ru_stime
    for name in sorted(timing):
        print(f"  deck {name}: {timing[name]:.0f} s wall")
    mb.emit("plant_wall_s", time.monotonic() - start, "the measured plant's decks, wall time")
    mb.emit("plant_cpu_s", cpu, "the measured plant's decks, CPU seconds (ngspice, this process's children; at tt "
            "the jitter estimate's ngspice runs in a thread beside them and may count here too)")
    return ok


def design_names(data):
    """The design study's candidates on the measured parameter set `data`: DESIGN_LOGIC, then the DAC filter's
    pole at each of DESIGN_FILTER_SCALES of the measured one (study variant filter_T, T in ns)."""
    tau = float(data["measured"]["dac_tau"]) * 1e9
    return list(DESIGN_LOGIC) + [f"filter_{tau * k:.1f}" for k in DESIGN_FILTER_SCALES]


def design_choice(results):
    """The candidate that locks the most starts of all N, then the one with the least worst last-10-cycle error
    over N: (name, locked, worst ps). results: {name: (by_n, worst, count)} (model/study.py summary)."""
    if not results:
        raise loop.LoopError("the design study has no candidate")
    name = min(results, key=lambda k: (-results[k][2], max(results[k][1].values())))
    return name, results[name][2], max(results[name][1].values())


def design_study(corner):
    """Eight fixed-seed starts at N = 8, 9, 10 on this run's measured plant (MEASURED_PARAMS) for each candidate
    (design_names), from the loop bench's start (model/study.py starts: the logic's manual mode on the model's
    presets plus -1, 0 or +1 LSB, the first injected reference edge at -0.05 .. +0.45 of the nominal period, the
    settled start); a start counts as locked within 50 cycles of its first injection with its last-10-cycle worst
    error at most 10 ps. Prints a line a candidate and the choice; emits the logic's reset values' figures
    (plant_locked_nN, plant_worst_nN_ps) and the choice's."""
    from model import replay
    try:
        _design_study(corner)
    except (replay.ReplayError, loop.LoopError, measure.MeasureError, mparams.ParamError) as error:
        # no row reads these figures: the failure is printed, the rows stand
        print(f"the design study's figures not printed: {error}", flush=True)


def _design_study(corner):
    from model import study
    start = time.monotonic()
    data = json.loads((corner.folder / MEASURED_PARAMS).read_text())
    out = corner.folder / "design"
    out.mkdir(exist_ok=True)
    results = {}
    for name in design_names(data):
        rows = study.starts(study.variant(data, name), out / f"params_{name}.json", out / name,
                            study.register_writes(name))
        by_n, worst, count = study.summary(rows)
        results[name] = (by_n, worst, count)
        print(f"design on the measured plant: {name:<14} locked {by_n[8]}, {by_n[9]}, {by_n[10]} of {len(study.SEEDS)} "
              f"(N = 8, 9, 10; within {study.LOCK_BY} cycles, last-{study.WORST_CYCLES} error at most "
              f"{study.WORST_PS:g} ps); worst last-{study.WORST_CYCLES} error {worst[8]:.1f}, {worst[9]:.1f}, "
              f"{worst[10]:.1f} ps", flush=True)
    print("note: the measured plant's quantizer flip is the injection sweep's (one injection from a free-running "
          "ring) at every N; the transistor loop's flip is not measured here (docs/model.md, The model bench's "
          "measured plant)", flush=True)
    by_n, worst, _ = results["today"]
    for n in study.NS:
        mb.emit(f"plant_locked_n{n}", by_n[n], f"measured plant, the logic's reset values: starts locked of "
                f"{len(study.SEEDS)} (model)")
        mb.emit(f"plant_worst_n{n}_ps", worst[n], f"measured plant, the logic's reset values: worst last-"
                f"{study.WORST_CYCLES}-cycle error over the starts (model)")
    # the second round: the first round's best change of the logic with each filter candidate
    logic = design_choice({k: v for k, v in results.items() if k in DESIGN_LOGIC})[0]
    if logic != "today":
        for name in [k for k in results if k.startswith("filter_")]:
            both = f"{logic}+{name}"
            rows = study.starts(study.variant(data, both), out / f"params_{both}.json", out / both,
                                study.register_writes(both))
            by_n, worst, count = study.summary(rows)
            results[both] = (by_n, worst, count)
            print(f"design on the measured plant: {both:<14} locked {by_n[8]}, {by_n[9]}, {by_n[10]} of "
                  f"{len(study.SEEDS)} (N = 8, 9, 10); worst last-{study.WORST_CYCLES} error {worst[8]:.1f}, "
                  f"{worst[9]:.1f}, {worst[10]:.1f} ps", flush=True)
    name, count, worst_all = design_choice(results)
    print(f"design choice on the measured plant: {name} ({count} of {len(study.SEEDS) * len(study.NS)} starts "
          f"locked, worst last-{study.WORST_CYCLES} error {worst_all:.1f} ps); {time.monotonic() - start:.0f} s")
    mb.emit("plant_design_locked", count, f"measured plant, the design choice {name}: starts locked of "
            f"{len(study.SEEDS) * len(study.NS)} (model)")


def jitter_estimate(corner, log=print):
    """The integrated-jitter estimate (model/jitter.py) at typical, the corner its row names: an estimate from
    charge-kick ISF runs and .noise at frozen phases, not a noise simulation. Returns jitter_ps; its own
    simulations find their own operating point, so it needs nothing of the block simulations."""
    from model import jitter
    folder = corner.folder / "jitter"
    folder.mkdir(exist_ok=True)
    return jitter.estimate(os.environ, folder, log=log)["jitter_ps"]


def emit_jitter(value):
    mb.emit("jitter_ps", value, "estimate from device noise (.noise, charge-kick ISF), 100 kHz-50 MHz at 1.0 GHz")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--params-only"]):
        raise mb.BenchError(f"usage: modelbench.py [--params-only], not {' '.join(argv)}")
    corner = mb.Corner.from_environment()
    if argv == ["--params-only"]:
        # bench model_params (make model-params): the block simulations and the parameter file alone
        extract(corner)
        print(f"parameter file: {corner.folder / 'params.json'}")
        return
    if corner.name != "tt":
        extract(corner)
        measured = measured_plant(corner)
        print(f"jitter_ps not estimated at {corner.name}: the specification's row is at typical only")
        done = scenarios(corner, measured)
        figures(corner, *done)
        if measured:
            figures(corner, *done, suffix="_measured", label="model, measured plant")
            design_study(corner)
        return
    if not JITTER_BESIDE:
        print("the jitter estimate runs after the model's scenarios (MDLL_MODEL_JITTER_BESIDE=0)", flush=True)
        extract(corner)
        measured = measured_plant(corner)
        done = scenarios(corner, measured)
        figures(corner, *done)
        if measured:
            figures(corner, *done, suffix="_measured", label="model, measured plant")
            design_study(corner)
        emit_jitter(jitter_estimate(corner))
        return
    # At tt the jitter estimate runs too, beside the block simulations (it finds its own operating point), its
    # log held and printed after them, so that the bench takes about the block simulations' time rather than
    # their sum with the estimate's. Every simulation is the same as one after the other, and so is every
    # figure; only the wall time differs.
    held, box = [], {}

    def run_jitter():
        try:
            box["jitter"] = jitter_estimate(corner, log=lambda *words, **_: held.append(" ".join(map(str, words))))
        except BaseException as error:          # re-raised below
            box["error"] = error

    worker = threading.Thread(target=run_jitter)
    worker.start()
    try:
        print(f"the jitter estimate runs beside the block simulations ({JITTER_CORES} ngspice beside {BLOCK_JOBS})",
              flush=True)
        extract(corner)
        measured = measured_plant(corner)
        done = scenarios(corner, measured)
    finally:
        worker.join()
        for line in held:
            print(line)
    if "error" in box:
        raise box["error"]
    emit_jitter(box["jitter"])
    figures(corner, *done)
    if measured:
        figures(corner, *done, suffix="_measured", label="model, measured plant")
        design_study(corner)


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError, fit.FitError, mparams.ParamError, JitterError, loop.LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
