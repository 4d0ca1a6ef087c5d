"""DAC-filter bench: the DAC filter's dither ripple and its time constant, against the bounds the loop rests on.

mdll_dac (circuits/mdll_dac.sp) smooths its tap through a two-pole RC filter (the tap switches' output TOUT through
the isolation gate onto xcf1 at F, then xrf, about 14 kOhm, onto xcf at VCTRL). The first-order delta-sigma's LSB
toggles the code as often as every reference cycle (T_REF = 10 ns): at a code fraction of one half the code is a
50 MHz square wave of one LSB, the dither's fastest and, for a filter that is not first order, the figure to hold;
the filter must still follow the integrator's steps within a few reference cycles. So the design's bounds:
  RIPPLE_MAX_LSB      VCTRL's peak-to-peak ripple with the code toggling 16/17 every T_REF, in LSB: at each corner
                      at most the ripple of the one-pole filter (14 kOhm into 1 pF behind a five-level switch
                      tree) that the loop was designed and locked with, measured by this bench at 16/17 there
  TAU_MAX_NS = 120    the filter's delay inside the loop: the time-step model and the loop's acquisition
                      assume the DAC follows a code step within some 10 reference cycles (tau under 12 T_REF)
(Until this tree the lower bound was a first-order time constant, tau >= 2 T_REF for a quarter-LSB ripple: a
two-pole filter has less ripple at 50 MHz for the same 63 % time, so the time constant no longer stands for it.)

The decks: mdll_bias and mdll_dac at this corner, as in the core: D0..D4 and EN from kit buf_2 cells driven
by sources through 1 kOhm, VCTRL loaded by the ring's control input (50 fF), VBN by a ring-like mirror, the
wires' estimates on VBN and VBP (benches/dac.sp's loads). From the operating point at code 16 (EN high, the
bias and the string settled, the isolation gate closed):
  ripple   D0 toggles every T_REF from T_STEP (codes 16/17) to RIPPLE_STOP; the ripple is VCTRL's peak to peak
           over the record's last RIPPLE_READ, in LSB of the step deck's (code 30 less code 16) / 14
  step     the code steps to 30 at T_STEP (real edges: the sources' 100 ps ramps through the kit buffers) and the
           run goes on to T_STOP at a step of at most 0.5 ns (under a hundredth of the time constant)
Figures (model/fit.py first_order_step, which the model bench's DAC deck uses too; it fails when the record ends
before the step has settled):
  ripple_lsb    VCTRL's 16/17 dither ripple, peak to peak, in LSB
  tau_1090_ns   (t90 - t10) / ln 9 of VCTRL's step response (the fitted first-order time constant)
  step_mv       VCTRL's step, code 16 to 30 (14 LSB), from T_STEP to T_STOP
The bench fails outside the bounds and prints "DAC filter time constant outside its design bounds" (the ripple
bound included: a ripple over its bound is a filter too fast for the dither).
Run: signoff sim signoff/mdll.toml dacfilter --corner tt
"""

from __future__ import annotations

import sys

import numpy as np

import mdllbench as mb
from mdllbench import measure

sys.path.insert(0, str(mb.ROOT))

from model import fit  # noqa: E402

# the one-pole filter's 16/17 ripple (commit 15291e2's netlist, this bench: 3.50, 2.62, 4.66 mV) in LSB, the bound
# at each corner; a corner with no figure here fails
RIPPLE_MAX_LSB = {"tt": 0.218, "ss": 0.138, "ff": 0.336}
TAU_MAX_NS = 120.0
CODE_FROM, CODE_TO = 16, 30
T_STEP = 20e-9
T_STOP = 820e-9             # the step plus more than six of the largest time constant allowed
T_MAX = 0.5e-9
RIPPLE_STOP = 320e-9        # the toggling's record: some ten of the slowest filter's 63 % times
RIPPLE_READ = 100e-9        # the ripple read over the record's last five toggle periods
RIPPLE_T_MAX = 47e-12       # not a divisor of T_REF (docs/failures/codestep-timestep-breakpoint.md)
MISSED = "DAC filter time constant outside its design bounds"


def code_lines(vdd, case):
    """The code sources: "step" 16 to 30 at T_STEP; "ripple" 16 with D0 toggling every T_REF from T_STEP, past
    RIPPLE_STOP (codes 16/17)."""
    lines = []
    for bit in range(5):
        before, after = (CODE_FROM >> bit) & 1, (CODE_TO >> bit) & 1
        if case == "ripple" and bit == 0:
            toggles = int(round((RIPPLE_STOP - T_STEP) / mb.T_REF)) + 2     # past the record's end
            points = [(0.0, before * vdd)]
            for j in range(toggles):
                t, level = T_STEP + j * mb.T_REF, vdd * (1 - before if j % 2 == 0 else before)
                points += [(t, points[-1][1]), (t + 100e-12, level)]
            lines.append(f"vs{bit} s{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
        elif case == "ripple" or before == after:
            lines.append(f"vs{bit} s{bit} 0 dc {before * vdd}")
        else:
            lines.append(f"vs{bit} s{bit} 0 pwl(0 {before * vdd} {T_STEP:.4e} {before * vdd} "
                         f"{T_STEP + 100e-12:.4e} {after * vdd})")
        lines += [f"rs{bit} s{bit} i{bit} 1k", f"xb{bit} i{bit} 0 0 vdig vdig d{bit} sky130_fd_sc_hd__buf_2"]
    return lines


def deck(corner, case="step"):
    vdd = corner.vdd
    lines = [f"* DAC-filter bench ({case}) at {corner.name}, {vdd} V, {corner.temp} C",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mb.STDCELLS}",
             ".option method=trap klu",
             f"vdd vdd 0 {vdd}", f"vdig vdig 0 {vdd}"]
    lines += code_lines(vdd, case)
    lines += [f"vsen sen 0 dc {vdd}", "rsen sen ien 1k", "xben ien 0 0 vdig vdig en sky130_fd_sc_hd__buf_2",
              "xbias vdd 0 en vbn vbp mdll_bias",
              "xdac vdd 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac",
              "cl_vctrl vctrl 0 50f",
              "xlvbn dvbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "vlvbn vdd dvbn 0", "cw_vbn vbn 0 20f", "cw_vbp vbp 0 20f"]
    stop, t_max, data = (RIPPLE_STOP, RIPPLE_T_MAX, "ripple.txt") if case == "ripple" else (T_STOP, T_MAX,
                                                                                           "dacfilter.txt")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save v(vctrl)", f"tran 0.1n {stop:.4e} 0 {t_max:.3e}", f"wrdata {data} v(vctrl)"]
    return lines + control + ["quit", ".endc"]


def ripple_pp(time, value, t_from, t_to):
    """Peak to peak of value over [t_from, t_to]; fails with fewer than ten samples there."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"fewer than ten samples between {t_from * 1e9:.1f} and {t_to * 1e9:.1f} ns")
    return float(value[inside].max() - value[inside].min())


def judge(corner_name, ripple_lsb, tau_ns):
    """The bounds: raises BenchError with MISSED when the ripple is over the corner's RIPPLE_MAX_LSB or tau over
    TAU_MAX_NS, and a plain BenchError for a corner with no ripple bound."""
    if corner_name not in RIPPLE_MAX_LSB:
        raise mb.BenchError(f"no ripple bound for corner {corner_name!r} (RIPPLE_MAX_LSB has {sorted(RIPPLE_MAX_LSB)})")
    bound = RIPPLE_MAX_LSB[corner_name]
    if not ripple_lsb <= bound:
        raise mb.BenchError(f"{MISSED}: the 16/17 dither's ripple {ripple_lsb:.3f} LSB is over {bound:g} LSB "
                            f"at {corner_name}")
    if not 0 < tau_ns <= TAU_MAX_NS:
        raise mb.BenchError(f"{MISSED}: {tau_ns:.2f} ns, not within 0-{TAU_MAX_NS:g} ns")


def main():
    corner = mb.Corner.from_environment()
    mb.run_ngspice(deck(corner), corner.folder, "dacfilter", minutes=10)
    wave = measure.read_wrdata(corner.folder / "dacfilter.txt", ["v(vctrl)"])
    try:
        tau, start, end = fit.first_order_step(wave["time"], wave["v(vctrl)"], T_STEP, T_STOP)
    except fit.FitError as error:
        raise mb.BenchError(f"VCTRL's step: {error}") from None
    if not end > start:
        raise mb.BenchError(f"VCTRL's step does not rise ({(end - start) * 1e3:.3f} mV)")
    lsb = (end - start) / (CODE_TO - CODE_FROM)
    mb.emit("tau_1090_ns", tau * 1e9, "fitted first-order time constant, code 16 to 30")
    mb.emit("step_mv", (end - start) * 1e3, "VCTRL's settled step, 14 LSB")
    mb.run_ngspice(deck(corner, "ripple"), corner.folder, "ripple", minutes=10)
    wave = measure.read_wrdata(corner.folder / "ripple.txt", ["v(vctrl)"])
    pp = ripple_pp(wave["time"], wave["v(vctrl)"], RIPPLE_STOP - RIPPLE_READ, RIPPLE_STOP)
    mb.emit("ripple_mv", pp * 1e3, "VCTRL peak to peak, codes 16/17 toggling every 10 ns")
    mb.emit("ripple_lsb", pp / lsb, f"of the LSB {lsb * 1e3:.2f} mV, at most {RIPPLE_MAX_LSB.get(corner.name)}")
    judge(corner.name, pp / lsb, tau * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"dacfilter bench failed: {error}", flush=True)
        sys.exit(1)
