"""DAC-filter bench: the time constant of mdll_dac's RC filter, against the bounds the loop rests on.

mdll_dac (circuits/mdll_dac.sp) smooths its string tap through an RC filter (xrf, about 14 kOhm, into xcf,
about 1 pF) onto VCTRL. The first-order delta-sigma's LSB toggles the code as often as every reference cycle
(T_REF = 10 ns); the filter must average that dither before it reaches the ring, and must still follow the
integrator's steps within a few reference cycles. For a toggle of one LSB every T_REF, a first-order filter
leaves a ripple of about LSB * tanh(T_REF / (2 tau)) peak to peak at VCTRL: a quarter LSB at tau = 2 T_REF.
So the design's bounds:
  TAU_MIN_NS = 20     tau >= 2 T_REF: the dither's ripple at VCTRL stays under a quarter LSB
  TAU_MAX_NS = 120    the filter's delay inside the loop: the time-step model and the loop's acquisition
                      assume the DAC follows a code step within some 10 reference cycles (tau under 12 T_REF)
The header gives about 25 ns (ff) to 51 ns (tt, upper codes).

The deck: mdll_bias and mdll_dac at this corner, as in the core: D0..D4 and EN from kit buf_2 cells driven
by sources through 1 kOhm, VCTRL loaded by the ring's control input (50 fF), VBN by a ring-like mirror, the
wires' estimates on VBN and VBP (benches/dac.sp's loads). From the operating point at code 16 (EN high, the
bias and the string settled, the isolation gate closed), the code steps to 30 at T_STEP (real edges: the
sources' 100 ps ramps through the kit buffers) and the run goes on to T_STOP at a step of at most 0.5 ns
(under a hundredth of the time constant). Figures (model/fit.py first_order_step, which the model bench's DAC
deck uses too; it fails when the record ends before the step has settled):
  tau_1090_ns   (t90 - t10) / ln 9 of VCTRL's step response (the fitted first-order time constant)
  step_mv       VCTRL's step, code 16 to 30 (14 LSB), from T_STEP to T_STOP
The bench fails outside the bounds and prints "DAC filter time constant outside its design bounds".
Run: signoff sim signoff/mdll.toml dacfilter --corner tt
"""

from __future__ import annotations

import sys

import mdllbench as mb
from mdllbench import measure

sys.path.insert(0, str(mb.ROOT))

from model import fit  # noqa: E402

TAU_MIN_NS = 20.0
TAU_MAX_NS = 120.0
CODE_FROM, CODE_TO = 16, 30
T_STEP = 20e-9
T_STOP = 820e-9             # the step plus more than six of the largest time constant allowed
T_MAX = 0.5e-9
MISSED = "DAC filter time constant outside its design bounds"


def deck(corner):
    vdd = corner.vdd
    lines = [f"* DAC-filter bench at {corner.name}, {vdd} V, {corner.temp} C",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mb.STDCELLS}",
             ".option method=trap klu",
             f"vdd vdd 0 {vdd}", f"vdig vdig 0 {vdd}"]
    for bit in range(5):
        before, after = (CODE_FROM >> bit) & 1, (CODE_TO >> bit) & 1
        if before == after:
            lines.append(f"vs{bit} s{bit} 0 dc {before * vdd}")
        else:
            lines.append(f"vs{bit} s{bit} 0 pwl(0 {before * vdd} {T_STEP:.4e} {before * vdd} "
                         f"{T_STEP + 100e-12:.4e} {after * vdd})")
        lines += [f"rs{bit} s{bit} i{bit} 1k", f"xb{bit} i{bit} 0 0 vdig vdig d{bit} sky130_fd_sc_hd__buf_2"]
    lines += [f"vsen sen 0 dc {vdd}", "rsen sen ien 1k", "xben ien 0 0 vdig vdig en sky130_fd_sc_hd__buf_2",
              "xbias vdd 0 en vbn vbp mdll_bias",
              "xdac vdd 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac",
              "cl_vctrl vctrl 0 50f",
              "xlvbn dvbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "vlvbn vdd dvbn 0", "cw_vbn vbn 0 20f", "cw_vbp vbp 0 20f"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save v(vctrl)", f"tran 0.1n {T_STOP:.4e} 0 {T_MAX:.3e}", "wrdata dacfilter.txt v(vctrl)"]
    return lines + control + ["quit", ".endc"]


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
    mb.emit("tau_1090_ns", tau * 1e9, "fitted first-order time constant, code 16 to 30")
    mb.emit("step_mv", (end - start) * 1e3, "VCTRL's settled step, 14 LSB")
    if not TAU_MIN_NS <= tau * 1e9 <= TAU_MAX_NS:
        raise mb.BenchError(f"{MISSED}: {tau * 1e9:.2f} ns, not within {TAU_MIN_NS:g}-{TAU_MAX_NS:g} ns")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"dacfilter bench failed: {error}", flush=True)
        sys.exit(1)
