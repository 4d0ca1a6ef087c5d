"""DAC-step bench: mdll_dac alone on its real load, the dither's ripple, one-LSB steps and the 15/16 carry.

mdll_dac (circuits/mdll_dac.sp) and mdll_bias at this corner, as in the core: D0..D4 and EN from kit buf_2 cells
driven by sources through 1 kOhm (the logic's output cells), VBN loaded by a ring-like mirror. VCTRL is loaded by
the ring's own V-to-I input: every element of circuits/mdll_ring.sp's schematic that touches the VCTRL side of the
generator (the EN gate xtn/xtp onto vcs, R_L's three units la1, la2, the diode node na with its diode, its
quarter-unit VBP source and the gates of its copies), copied from that file (ring_input_load) with every other net
of those elements (the copies' drains) on VDD. So the load follows the ring's file. One deck per case, each from
the operating point at its first code (EN high: the isolation gate closed, the string and the filter settled):
  ripple_C      the code toggles C, C + 1 every reference cycle (10 ns: the first-order delta-sigma's dither at a
                code fraction of one half, a 50 MHz square wave of one LSB) for RIPPLE_RUN; the figures:
                ripple_C_mv (VCTRL's peak to peak over the last RIPPLE_READ) and ripple_C_lsb (in LSB, the
                operating points' V(C + 1) - V(C))
  pulse_C       one code C + 1 for a single reference cycle in C (the dither at a small code fraction): the
                largest move of VCTRL, pulse_C_mv and pulse_C_lsb
  up, down      C to C + 1 and back, one LSB; carry_up, carry_down 15 to 16 and back (every bit changes)
                for each: STEP_vctrl63_ns (VCTRL's 63 % point from the code sources' edge), STEP_vctrl_first_ns
                (5 % of the step), STEP_vctrl_dip_mv (VCTRL's largest move against the step before its 63 % point),
                STEP_vctrl_outside_mv and STEP_tout_outside_mv (the largest excursion of VCTRL and of the switch's
                output TOUT, before the filter, outside the range from the start level to the final one: a
                wrong-way dip or an overshoot), STEP_step_mv, and for the carry STEP_pins_skew_ps (D4's crossing
                less D0's at the DAC's pins: the intermediate code's length)
C is the corner's plain-step code (CODES below: the lock code that the code-step bench's preset search gives at
N = 10, docs/codestep.md), and the extremes 0 and 30 for the ripple.
Run: signoff sim signoff/mdll.toml dacstep --corner tt
"""

from __future__ import annotations

import math
import re
import sys

import numpy as np

import mdllbench as mb
from mdllbench import measure
import codestep
import dacfilter

T_STEP = 20e-9              # the code sources switch here
SOURCE_EDGE = 50e-12        # the sources' edges, before the kit buffers
STEP_RUN = 300e-9           # a step's record after T_STEP
FINAL_SPAN = 60e-9          # a step's final level: the mean over the record's last FINAL_SPAN
RIPPLE_RUN = 300e-9         # the toggling's record (some ten of the slowest filter's time constants)
RIPPLE_READ = 100e-9        # the ripple read over the record's last 100 ns (five toggle periods)
T_MAX = 47e-12              # the largest time step (the sources' and the switches' edges set their own breakpoints
                            # and the solver refines there); not a divisor of the 10 ns cycle (at 20 ps the solver's time met a source's breakpoint and its steps
                            # collapsed to under 1e-16 s, docs/failures/codestep-timestep-breakpoint.md)
CARRY = (15, 16)
CODES = {"tt": 14, "ss": 16, "ff": 13}   # the plain steps' first code per corner (the lock codes 15.4, 16.7, 13.9)
RING_NETS_KEPT = {"vctrl", "vcs", "la1", "la2", "na", "vss", "vdd", "vbp", "en", "enb"}


def ring_input_load(ring_text):
    """The ring's VCTRL-side V-to-I input from the ring's schematic text (circuits/mdll_ring.sp's mdll_ring): every
    element line that has one of the nets vcs, la1, la2, na, plus the EN inverter (enb), renamed with a "l_" prefix,
    its nets other than RING_NETS_KEPT on vdd, its internal nets prefixed. Fails when the ring has no such input."""
    lines, inside = [], False
    for raw in ring_text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "mdll_ring"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0].lower() in "xrcm":
            continue
        count = 4 if "fet" in raw else 3 if "res_" in raw or "cap_" in raw else 2
        nets = [word for word in words[1:1 + count]]
        lowered = [net.lower() for net in nets]
        if not ({"vcs", "la1", "la2", "na"} & set(lowered) or (lowered and lowered[0] == "enb")):
            continue
        mapped = []
        for net in lowered:
            if net in ("vss",):
                mapped.append("0")
            elif net == "vdd":
                mapped.append("vdd")
            elif net in ("vctrl", "vbp", "en"):
                mapped.append(net)
            elif net in RING_NETS_KEPT:
                mapped.append(f"l_{net}")
            else:
                mapped.append("vdd")
        lines.append(" ".join([f"{words[0][0]}l_{words[0][1:]}"] + mapped + words[1 + count:]))
    names = {line.split()[0].lower() for line in lines}
    if not any("l_da" in name for name in names) or not any("l_ra" in name for name in names) or len(lines) < 6:
        raise mb.BenchError("the ring's schematic has no VCTRL-side V-to-I input (xtn/xtp, xra*, xda) to load VCTRL with")
    return lines


def code_sources(vdd, events, t_stop):
    """The five code bits from sources through 1 kOhm and kit buf_2 cells: events is a list of (time, code), the
    first at time 0; each change is a SOURCE_EDGE ramp starting at its time."""
    lines = []
    for bit in range(5):
        points = [(0.0, vdd * ((events[0][1] >> bit) & 1))]
        for t, code in events[1:]:
            level = vdd * ((code >> bit) & 1)
            if level != points[-1][1]:
                points += [(t, points[-1][1]), (t + SOURCE_EDGE, level)]
        if len(points) == 1:
            lines.append(f"vs{bit} s{bit} 0 dc {points[0][1]}")
        else:
            lines.append(f"vs{bit} s{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
        lines += [f"rs{bit} s{bit} i{bit} 1k", f"xb{bit} i{bit} 0 0 vdig vdig d{bit} sky130_fd_sc_hd__buf_2"]
    return lines


def deck(corner, events, t_stop, data, load):
    vdd = corner.vdd
    lines = [f"* DAC-step bench at {corner.name}, {vdd} V, {corner.temp} C",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mb.STDCELLS}",
             ".option method=trap klu", f"vdd vdd 0 {vdd}", f"vdig vdig 0 {vdd}"]
    lines += code_sources(vdd, events, t_stop)
    lines += [f"vsen sen 0 dc {vdd}", "rsen sen ien 1k", "xben ien 0 0 vdig vdig en sky130_fd_sc_hd__buf_2",
              "xbias vdd 0 en vbn vbp mdll_bias", "xdac vdd 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac",
              "xlvbn dvbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "vlvbn vdd dvbn 0", "cw_vbn vbn 0 20f", "cw_vbp vbp 0 20f", "cw_vctrl_wire vctrl 0 20f"]
    lines += load
    probes = "v(vctrl) v(xdac.tout) v(d0) v(d4)"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save " + probes, f"tran 5p {t_stop:.4e} 0 {T_MAX:.3e}", f"wrdata {data} {probes}", "quit", ".endc"]
    return lines + control


def dc_levels(corner, codes, load):
    """VCTRL's operating-point level at each code (one deck, alter and op)."""
    vdd = corner.vdd
    lines = deck(corner, [(0.0, codes[0])], 1e-9, "unused.txt", load)
    lines = lines[:lines.index(".control")]
    control = [".control", "set num_threads=1", "option numdgt=9"]
    for code in codes:
        control += [f"alter vs{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
        control += ["op", f"echo dac_level {code} $&v(vctrl)"]
    text = mb.run_ngspice(lines + control + ["quit", ".endc"], corner.folder, "dacstep_levels", minutes=10)
    found = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"dac_level (\d+) ([-+0-9.eE]+)", text)}
    missing = [code for code in codes if code not in found]
    if missing:
        raise mb.BenchError(f"no level printed for codes {missing}")
    return found


def peak_to_peak(times, values, t_from):
    """Peak to peak of values from t_from to the record's end: the DAC-filter bench's ripple_pp (fails with fewer
    than ten samples there)."""
    return dacfilter.ripple_pp(times, values, t_from, math.inf)


def run(corner, name, events, t_stop, load):
    data = f"{name}.txt"
    mb.run_ngspice(deck(corner, events, t_stop, data, load), corner.folder, name, minutes=10)
    return measure.read_wrdata(corner.folder / data, ["v(vctrl)", "v(xdac.tout)", "v(d0)", "v(d4)"])


def step_case(corner, name, a, b, load):
    t_stop = T_STEP + STEP_RUN
    wave = run(corner, name, [(0.0, a), (T_STEP, b)], t_stop, load)
    time = wave["time"]
    out = {}
    for key, probe in (("vctrl", "v(vctrl)"), ("tout", "v(xdac.tout)")):
        base = codestep.level(time, wave[probe], T_STEP - 10e-9, T_STEP)
        final = codestep.level(time, wave[probe], t_stop - FINAL_SPAN, t_stop)
        out[key] = codestep.step_figures(time, wave[probe], T_STEP, base, final) | {"base": base, "final": final}
    v = out["vctrl"]
    mb.emit(f"dacstep_{name}_step_mv", (v["final"] - v["base"]) * 1e3, f"VCTRL, code {a} to {b}")
    mb.emit(f"dacstep_{name}_vctrl_first_ns", (v["first"] - T_STEP) * 1e9, "5 % of the step, from the sources' edge")
    mb.emit(f"dacstep_{name}_vctrl63_ns", (v["settled"] - T_STEP) * 1e9, "63 % of the step, from the sources' edge")
    mb.emit(f"dacstep_{name}_vctrl_dip_mv", v["dip"] * 1e3, "VCTRL's largest move the wrong way before its 63 %"
            + (f", at {(v['dip_at'] - T_STEP) * 1e9:.2f} ns" if v["dip_at"] else ""))
    if ((a ^ b) & 1) and ((a ^ b) & 16):
        skew = pin_skew(time, wave["v(d0)"], wave["v(d4)"], corner.vdd / 2, T_STEP)
        mb.emit(f"dacstep_{name}_pins_skew_ps", skew * 1e12, "D4's crossing less D0's at the DAC's pins: the "
                "intermediate code's length (D0 and D4 change in opposite ways)")
    for key in ("vctrl", "tout"):
        far, at = excursion(time, wave[f"v({'xdac.' if key == 'tout' else ''}{key})"], T_STEP, out[key]["base"],
                            out[key]["final"])
        mb.emit(f"dacstep_{name}_{key}_outside_mv", far * 1e3, f"{key.upper()}'s largest excursion outside its "
                "start and final levels after the step" + (f", at {(at - T_STEP) * 1e9:.3f} ns" if at else ""))
    return out


def pin_skew(times, d0, d4, half, t_step):
    """D4's first crossing of half after t_step less D0's (seconds): how long the code on the pins sits between its
    two values when both bits change. Fails when either bit does not cross."""
    out = []
    for wave in (d4, d0):
        t, v = np.asarray(times, float), np.asarray(wave, float)
        cross = np.sort(np.concatenate([measure.crossings(t, v, half, edge) for edge in ("rise", "fall")]))
        cross = cross[cross >= t_step]
        if len(cross) == 0:
            raise measure.MeasureError("a code bit does not cross its threshold after the step")
        out.append(float(cross[0]))
    return out[0] - out[1]


def excursion(times, values, t_step, base, final):
    """The largest excursion of values after t_step outside the range between base and final (below the lower or
    above the higher: a wrong-way dip or an overshoot), as (volts, time); (0, None) when it stays inside."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    after = times >= t_step
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("fewer than two samples after the step")
    low, high = min(base, final), max(base, final)
    outside = np.maximum(values[after] - high, low - values[after])
    k = int(np.argmax(outside))
    return (float(outside[k]), float(times[after][k])) if outside[k] > 0 else (0.0, None)


def main():
    corner = mb.Corner.from_environment()
    load = ring_input_load((mb.ROOT / "circuits/mdll_ring.sp").read_text())
    c = CODES.get(corner.name, 14)
    ripple_codes = sorted({0, c, 30})
    levels = dc_levels(corner, sorted({code for k in ripple_codes for code in (k, k + 1)} | set(CARRY)), load)
    for k in ripple_codes:
        lsb = levels[k + 1] - levels[k]
        mb.emit(f"dacstep_level_{k}_mv", levels[k] * 1e3, "VCTRL's operating point")
        events = [(0.0, k)] + [(T_STEP + j * mb.T_REF, k + 1 if j % 2 == 0 else k)
                               for j in range(int(RIPPLE_RUN / mb.T_REF) + 2)]     # toggling past the record's end
        wave = run(corner, f"ripple_{k}", events, T_STEP + RIPPLE_RUN, load)
        pp = peak_to_peak(wave["time"], wave["v(vctrl)"], T_STEP + RIPPLE_RUN - RIPPLE_READ)
        mb.emit(f"dacstep_ripple_{k}_mv", pp * 1e3, f"VCTRL peak to peak, code {k}/{k + 1} toggling every 10 ns")
        mb.emit(f"dacstep_ripple_{k}_lsb", pp / lsb, f"of the LSB {lsb * 1e3:.2f} mV")
        wave = run(corner, f"pulse_{k}", [(0.0, k), (T_STEP, k + 1), (T_STEP + mb.T_REF, k)], T_STEP + 100e-9, load)
        base = codestep.level(wave["time"], wave["v(vctrl)"], T_STEP - 10e-9, T_STEP)
        move = float(np.max(np.asarray(wave["v(vctrl)"])[np.asarray(wave["time"]) >= T_STEP]) - base)
        mb.emit(f"dacstep_pulse_{k}_mv", move * 1e3, f"VCTRL's largest move, code {k + 1} for one 10 ns cycle")
        mb.emit(f"dacstep_pulse_{k}_lsb", move / lsb, "in LSB")
    for name, a, b in (("up", c, c + 1), ("down", c + 1, c), ("carry_up", *CARRY), ("carry_down", *CARRY[::-1])):
        step_case(corner, name, a, b, load)


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"dacstep bench failed: {error}", flush=True)
        sys.exit(1)
