"""Closed-loop transistor bench (locked rows lock_typical, lock_corners, det_jitter, power, ...).

Every analog block in transistors (circuits/mdll_core.sp and the six leaf cells), the logic co-simulated
through d_cosim and Verilator (build/cosim/mdll_wrap.so, made by `make cosim` from rtl/). Parameter nsel
is the multiplication N (8, 9 or 10). Three steps, all at this corner and in this run folder:

1. Presets (open loop): the core with injection off, started from its stopped phase, at DAC code 16 in
   every band, then at codes 0 and 31 in the two bands nearest the target. Of those, the band whose
   interpolated lock code lies nearest mid-scale is the preset band; the preset DAC code is PRESET_OFFSET
   LSB above that lock code.
2. Phase probe: the closed-loop deck with injection held off, run until a little after INJ rises, to find
   the free-running ring's rising edges t0 inside the counter's SEL windows. The lock run moves the
   reference once, smoothly, in the half period before the first injected edge, so that it arrives a
   quarter ring period after the window's t0: the ring starts a quarter period early, with its DAC code
   PRESET_OFFSET LSB above lock. The late side is the one inside the window: the INJ gate delays both
   window edges, so the window reaches about 350 ps after t0 at tt but only about 190 ps before it, and
   a reference edge before the window's opening swallows the ring's pending edge and stalls it for half
   a reference period (docs/failures/loop-early-reference-stall.md).
3. The lock run: the closed loop from reset on the preset codes and voltages (the operating point holds
   the core's digital pins at the logic's reset values), for RUN_CYCLES reference cycles, with at most
   T/200 time steps (jitter is read). Figures, from the output (CKOUT) and the ring node:
     lock_cycles  reference cycles from the start until the injected cycle's period error stays within
                  15 ps (to the end of the run, at least 10 cycles)
     dj_pp_ps     peak-to-peak spread of the output periods over the last 20 reference cycles, printed
                  only when those lie after lock
     power_mw     mean power of the IP's supply over the same 20 cycles, printed only when those lie
                  after lock (the core and the logic's interface cells; the bench's reference driver
                  and load are on their own supply); an unlocked run prints power_unlocked_mw instead
   and draws the lock transient into loop_n<N>.png in the run folder (make lock copies it to docs/plots).
These are noiseless transistor runs: dj_pp_ps is deterministic jitter, never random jitter.
Run: signoff sim signoff/mdll.toml loop --corner tt --at nsel=10
"""

from __future__ import annotations

import math
import sys

import numpy as np

import mdllbench as mb
from mdllbench import measure

LOCK_TOLERANCE = 15e-12      # the locked rows' period-error tolerance
PRESET_OFFSET = 2            # DAC LSBs above lock at the start (the ring fast)
RUN_CYCLES = 72              # reference cycles in the lock run
DJ_CYCLES = 20               # cycles over which deterministic jitter and power are read
T_RESET = 12e-9              # the logic's reset is released here, after REF's first rising edge at 5 ns
REF_DELAY = 5e-9             # the reference source's first falling edge (REF's first rising edge)
SWEEP_CODES = (0, 16, 31)
BANDS = range(32)      # the band code, five bits (B4..B0)
MAX_SHIFT = 4.3e-9            # the largest move of the reference edge inside its flat half period
SWEEP_FROM, SWEEP_STOP = 5e-9, 13e-9   # open-loop window: RUN rises at 1 ns


def nsel_from_environment(corner):
    word = corner.params.get("nsel")
    if word is None:
        raise mb.BenchError("parameter nsel (the multiplication 8, 9 or 10) is not set")
    n = int(float(word))
    if n not in (8, 9, 10):
        raise mb.BenchError(f"nsel must be 8, 9 or 10, not {word}")
    return n


# ---------------------------------------------------------------- step 1: presets, open loop

def preset_deck(corner, n, points):
    """Open-loop runs of the core at (band, code) points: RUN rises at 1 ns from the stopped phase."""
    n0, n1 = mb.bits(n - 8, 2)
    levels = dict.fromkeys(mb.CORE_INPUTS, 0) | {"en": 1, "rstb": 1, "n0": n0, "n1": n1}
    return mb.open_loop_deck(corner, f"loop presets, N = {n}", levels, points, SWEEP_STOP, 10e-12, "pre_b",
                             ["v(xcore.ring)"])


def sweep(corner, n, points, name):
    """Open-loop ring frequency at each (band, code) point."""
    mb.run_ngspice(preset_deck(corner, n, points), corner.folder, name, minutes=20)
    freq = {}
    for band, code in points:
        wave = measure.read_wrdata(corner.folder / f"pre_b{band}_c{code}.txt", ["v(xcore.ring)"])
        rises = measure.crossings(wave["time"], wave["v(xcore.ring)"], corner.vdd / 2, "rise")
        freq[band, code] = measure.mean_frequency(rises, SWEEP_FROM, SWEEP_STOP)
    return freq


def find_presets(corner, n, target):
    """Mid-code frequency of every band, then both ends of the two bands nearest the target."""
    mid = sweep(corner, n, [(band, 16) for band in BANDS], "presets_mid")
    near = sorted(BANDS, key=lambda band: abs(mid[band, 16] - target))[:2]
    ends = sweep(corner, n, [(band, code) for band in near for code in (0, 31)], "presets_ends")
    freq = {key: value for key, value in (mid | ends).items() if key[0] in near}
    return choose_presets(freq, target, bands=near)


def choose_presets(freq, target, bands=range(32)):
    """Preset band and code from the open-loop frequencies freq[band, code] (codes SWEEP_CODES).

    The lock code of a band is the code at which its piecewise-linear tuning curve meets the target.
    The preset band is the one whose lock code lies nearest mid-scale (15.5); the preset code is
    PRESET_OFFSET LSB above the lock code (rounded down first), so the ring starts fast: its edge then
    comes early and the reference late inside the SEL window, the side where the window has more room
    (the INJ gate delays both window edges). Returns (band, lock_code, preset_code) or raises BenchError
    when no band reaches the target.
    """
    best = None
    for band in bands:
        curve = [freq[band, code] for code in SWEEP_CODES]
        if not all(b > a for a, b in zip(curve, curve[1:])):
            continue
        if not curve[0] <= target <= curve[-1]:
            continue
        code = float(np.interp(target, curve, SWEEP_CODES))
        if best is None or abs(code - 15.5) < abs(best[1] - 15.5):
            best = (band, code)
    if best is None:
        raise mb.BenchError(f"no band reaches {target / 1e6:.0f} MHz between DAC codes 0 and 31")
    band, code = best
    preset = int(math.floor(code)) + PRESET_OFFSET
    return band, code, min(31, preset)


# ---------------------------------------------------------------- steps 2 and 3: the closed loop

def first_injection(wave, half, t_nom):
    """Where to put the reference so that the first injection finds the ring a quarter period early.

    From the phase probe's waveforms (injection held off at the pin): INJ rises at the logic's output
    (v(dl11)) at t_inj, on a falling reference edge. The first counter window (xcore.selc) that opens after
    t_inj is the first that injection will use; t0 is the free-running ring's rising edge in it. The
    reference's rising edge e_m nearest t0 + T/4 after t_inj is to move by one shift, so that it falls at
    t0 + T/4. Returns (e_m, shift, t0, window start, window end, t_inj).
    """
    time = wave["time"]
    inj = measure.crossings(time, wave["v(dl11)"], half, "rise")
    if len(inj) == 0:
        raise mb.BenchError("the logic never raised INJ in the phase probe")
    t_inj = float(inj[0])
    refs = measure.crossings(time, wave["v(ref)"], half, "rise")
    ring = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    for start, end in measure.high_windows(time, wave["v(xcore.selc)"], half):
        if start <= t_inj:
            continue
        inside = ring[(ring > start) & (ring < end)]
        if len(inside) != 1:
            raise mb.BenchError(f"the counter window at {start * 1e9:.3f} ns holds {len(inside)} ring edges, not one")
        t0 = float(inside[0])
        later = refs[refs > t_inj]
        if len(later) == 0:
            break
        e_m = float(later[np.argmin(np.abs(later - (t0 + t_nom / 4)))])
        return e_m, t0 + t_nom / 4 - e_m, t0, start, end, t_inj
    raise mb.BenchError("no counter window after INJ rose in the phase probe")


def cosim_library():
    library = mb.ROOT / "build/cosim/mdll_wrap.so"
    if not library.is_file():
        raise mb.BenchError(f"{library} is missing: run make cosim first")
    return library


def reference_smooth(vdd, shift_at, shift):
    """The reference source for the co-simulated loop: a smooth waveform with 50 ps edges behind 50 ohm,
    squared by a kit inverter. The source falls (REF rises) at REF_DELAY + k T_REF.

    A pulse or PWL source's breakpoints stop the XSPICE co-simulation with 'Timestep too small' (see
    docs/failures/rtl-cosim-breakpoints.md), so the source is tanh(K sin(phase)): its 10-90% edge is
    2.2 / (K 2 pi F_REF) = 50 ps. At shift_at its phase moves by `shift` seconds, smoothly over about
    0.3 ns, in a half period where the source sits at a rail both before and after the move (the caller
    places shift_at there).
    """
    k = 2.2 / (2 * math.pi * mb.F_REF * mb.REF_EDGE)
    phase = f"2*pi*{mb.F_REF:.6e}*(time - {REF_DELAY:.6e})"
    if shift_at is not None:
        phase += f" - 2*pi*{mb.F_REF:.6e}*{shift:.6e}*0.5*(1 + tanh((time - {shift_at:.6e})/0.1e-9))"
    return [f"brefsrc refsrc 0 v = {vdd / 2:.4f}*(1 - tanh({k:.4f}*sin({phase})))",
            f"rrefsrc refsrc refin {mb.REF_SOURCE_OHM}",
            "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2"]


def loop_deck(corner, n, band, code, t_stop, t_max, shift_at=None, shift=0.0, probes=None, data="loop.txt",
              phase_probe=False):
    """The closed loop: core, logic through d_cosim, the logic's interface through kit buffers.

    phase_probe: the deck of step 2. INJ's buffer is held low, so no injection disturbs the ring; the
    counter's ungated SEL (xcore.selc) shows its windows.
    """
    vdd = corner.vdd
    lines = mb.deck_head(corner, f"closed loop, N = {n}")
    lines += mb.supplies(vdd) + reference_smooth(vdd, shift_at, shift)
    # Static inputs of the logic: reset, the multiplication and the preset codes (bench settings).
    static = {"nsel0": (n - 8) & 1, "nsel1": (n - 8) >> 1 & 1}
    # the preset band, five bits: the logic takes bits 0..3 (pb0..pb3) and drives B0..B3; B4, the band
    # bank's fifth bit, comes from the bench's preset level through a kit buffer until the logic's band
    # register has five bits
    static |= {f"pb{i}": bit for i, bit in enumerate(mb.bits(band, 5))}
    static |= {f"pc{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    for name, bit in static.items():
        lines.append(f"v_{name} {name} 0 {vdd if bit else 0}")
    # the reset is released between reference edges, smoothly (no source breakpoint)
    lines.append(f"b_rstn rstn 0 v = {vdd / 2:.4f}*(1 + tanh((time - {T_RESET:.6e})/50e-12))")
    # Analog to digital: the logic's inputs. EARLY and DIV come through kit buffers (their loads).
    lines += mb.logic_loads()
    din = ["ref", "div_l", "rstn", "early_l", "nsel0", "nsel1", "pb0", "pb1", "pb2", "pb3",
           "pc0", "pc1", "pc2", "pc3", "pc4", "0"]
    # d_cosim takes a vector's nodes most significant bit first: din[15] ... din[0]
    msb = list(range(15, -1, -1))
    lines.append("a_in [" + " ".join(din[i] for i in msb) + "] [" + " ".join(f"din{i}" for i in msb) + "] adc_in")
    lines.append(f".model adc_in adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=10e-12 fall_delay=10e-12)")
    lines.append("a_logic [" + " ".join(f"din{i}" for i in msb) + "] [" + " ".join(f"dout{i}" for i in msb) + "] logic")
    lines.append(f'.model logic d_cosim(simulation="{cosim_library()}" delay=10e-12)')
    lines.append("a_out [" + " ".join(f"dout{i}" for i in msb) + "] [" + " ".join(f"dl{i}" for i in msb) + "] dac_out")
    lines.append(f".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=50e-12 t_fall=50e-12)")
    # Digital to analog: each output of the logic drives the core through a kit buffer.
    out_map = ["d0", "d1", "d2", "d3", "d4", "b0", "b1", "b2", "b3", "en", "run", "inj", "rstb", "n0", "n1", "lockhint"]
    for index, pin in enumerate(out_map):
        source = "0" if (phase_probe and pin == "inj") else f"dl{index}"
        # EN comes as its complement through an inverter (see rtl/mdll_wrap.v): no glitch at t = 0
        cell = "sky130_fd_sc_hd__inv_2" if pin == "en" else "sky130_fd_sc_hd__buf_2"
        lines.append(f"xbuf_{pin} {source} 0 0 vdd vdd {pin} {cell}")
    lines.append("cw_lockhint lockhint 0 2f")
    lines.append("xbuf_b4 pb4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2")
    lines += mb.core_instance() + mb.serializer_load()
    # The start from preset codes and voltages: XSPICE gives the bridges' outputs as 0 at the operating
    # point (the co-simulated logic is first evaluated just after t = 0), so the core's digital pins are
    # held at the logic's reset values for the operating point only (.ic without uic); the bridges take
    # over within one edge after t = 0.
    reset_levels = {"en": 1, "run": 0, "inj": 0, "rstb": 0, "n0": (n - 8) & 1, "n1": (n - 8) >> 1 & 1}
    reset_levels |= {f"d{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    reset_levels |= {f"b{i}": bit for i, bit in enumerate(mb.bits(band, 5))}
    lines.append(".ic " + " ".join(f"v({pin})={vdd if bit else 0}" for pin, bit in reset_levels.items()))
    probes = probes or ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "v(inj)",
                        "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "i(vip)"]
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames",
               f"tran 5p {t_stop:.6e} 0 {t_max:.3e}", f"wrdata {data} " + " ".join(probes), "quit", ".endc"]
    return lines + control


def main(corner=None):
    corner = corner or mb.Corner.from_environment()
    n = nsel_from_environment(corner)
    target = n * mb.F_REF
    t_nom = 1 / target
    folder = corner.folder

    # 1. presets
    band, lock_code, code = find_presets(corner, n, target)
    print(f"presets: band {band}, lock code {lock_code:.2f} (open loop), preset DAC code {code}")

    # 2. phase probe: the free-running ring's edges, to place the first injected reference edge
    probe_stop = T_RESET + 9 * mb.T_REF
    names = ["v(ref)", "v(xcore.ring)", "v(xcore.selc)", "v(dl11)"]
    mb.run_ngspice(loop_deck(corner, n, band, code, probe_stop, t_nom / 100, probes=names, data="probe.txt",
                             phase_probe=True), folder, "probe", minutes=20)
    wave = measure.read_wrdata(folder / "probe.txt", names)
    e_m, shift, t0, start, end, t_inj = first_injection(wave, corner.vdd / 2, t_nom)
    start_phase = t_nom / 4
    if abs(shift) > MAX_SHIFT:
        start_phase -= shift - math.copysign(MAX_SHIFT, shift)
        shift = math.copysign(MAX_SHIFT, shift)
        print(f"note: the reference moves by {MAX_SHIFT * 1e9:.1f} ns at most inside its half period; "
              f"the start phase is {start_phase * 1e12:.0f} ps, not a quarter period")
    shift_at = e_m + shift / 2 - mb.T_REF / 4
    if shift_at - 0.3e-9 < t_inj:
        raise mb.BenchError("the reference's move would overlap INJ's rise")
    print(f"phase probe: INJ rises at {t_inj * 1e9:.4f} ns; first counter window {start * 1e9:.4f}-{end * 1e9:.4f} ns "
          f"around the free-running ring edge t0 {t0 * 1e9:.4f} ns; the reference edge at {e_m * 1e9:.4f} ns "
          f"and those after it move by {shift * 1e12:.1f} ps")
    mb.emit("start_phase_ps", start_phase * 1e12, "first injected reference edge minus the free-running ring edge")
    half = corner.vdd / 2

    # 3. the lock run
    t_stop = REF_DELAY + RUN_CYCLES * mb.T_REF
    mb.run_ngspice(loop_deck(corner, n, band, code, t_stop, t_nom / 200, shift_at=shift_at, shift=shift),
                   folder, "loop", minutes=50)
    names = ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "i(vip)",
             "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"]
    wave = measure.read_wrdata(folder / "loop.txt", names)
    time = wave["time"]
    ring_rises = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    out_rises = measure.crossings(time, wave["v(ckout)"], half, "rise")
    windows = measure.high_windows(time, wave["v(xcore.sel)"], half)
    errors = measure.injected_errors(out_rises, ring_rises, windows, t_nom)
    cycles = measure.lock_cycles(errors, LOCK_TOLERANCE, mb.T_REF, t_start=0.0)
    t_end = time[-1]
    dj_from = t_end - DJ_CYCLES * mb.T_REF
    if cycles is None:
        # not locked within the run: the run's length in cycles is a lower bound, printed as such
        bound = int(round(t_end / mb.T_REF))
        print("not locked: the injected cycle's error never stayed within 15 ps; lock_cycles printed as the run's length")
        mb.emit("lock_cycles", bound, "lower bound: not locked within the run")
        locked_at = math.inf
    else:
        mb.emit("lock_cycles", cycles)
        locked_at = measure.lock_time(errors, LOCK_TOLERANCE)
    final = [error for when, error in errors if when >= dj_from]
    if final:
        mb.emit("final_error_ps", max(abs(e) for e in final) * 1e12, "largest injected-cycle error over the last 20 cycles")
    if locked_at <= dj_from:
        pp, _ = measure.peak_to_peak_periods(out_rises, dj_from, t_end)
        mb.emit("dj_pp_ps", pp * 1e12)
    else:
        print("dj_pp_ps not measured: the last 20 reference cycles do not all lie after lock")
    power = measure.mean_power(time, -wave["i(vip)"], corner.vdd, dj_from, t_end)
    if locked_at <= dj_from:
        mb.emit("power_mw", power * 1e3)
    else:
        # the row's figure is the power while locked: an unlocked run's power is printed under another name
        print("power_mw not measured: the last 20 reference cycles do not all lie after lock")
        mb.emit("power_unlocked_mw", power * 1e3, "mean supply power over the last 20 cycles, not locked")
    code_trace = sum((wave[f"v(d{i})"] > half).astype(int) << i for i in range(5))
    mb.emit("final_code_mean", float(np.mean(code_trace[time >= dj_from])), "mean DAC code over the last 20 cycles")
    draw(corner, n, time, wave, errors, code_trace)


def draw(corner, n, time, wave, errors, code_trace):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6), dpi=90, sharex=True)
    t_us = time * 1e6
    when = np.array([t for t, e in errors]) * 1e6
    error = np.array([e for t, e in errors]) * 1e12
    finite = np.isfinite(error)
    axes[0].plot(when[finite], error[finite], marker=".", lw=0.8)
    axes[0].axhspan(-15, 15, color="0.9", zorder=0)
    axes[0].set_ylabel("injected-cycle\nerror (ps)")
    axes[0].set_ylim(max(-200, np.min(error[finite], initial=-20) - 5), min(200, np.max(error[finite], initial=20) + 5))
    axes[1].step(t_us, code_trace, where="post", lw=0.6)
    axes[1].set_ylabel("DAC code")
    axes[2].plot(t_us, wave["v(xcore.vctrl)"], lw=0.8)
    axes[2].set_ylabel("VCTRL (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Lock transient, transistors (schematic), N = {n}, {corner.name} {corner.vdd} V {corner.temp:g} C", fontsize=9)
    for ax in axes:
        ax.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(corner.folder / f"loop_n{n}.png")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
