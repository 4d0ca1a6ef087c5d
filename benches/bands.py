"""Transistor band bench (locked rows range_low, range_high, band_overlap).

The deck: the ring (mux, stages, band bank and its current generator), the DAC, the bias, and the ring's real
loads as transistors at this corner: the select counter's clock input (its two-inverter clock buffer, with
the loads that buffer drives in the counter), the quantizer mdll_tspc (its EARLY into a kit buffer) and the
output buffer mdll_buf (its output into the serializer's clock input, about 40 fF). The ring's SEL input is
driven by the bench through a kit buffer (the counter's window in the core) and held low; REF is held high
(a reference high when the mux's window would open keeps it shut, and RUN rising with REF high starts the ring
through its feedback at once).
For each DAC code (0 and 31), in a deck of its own (the two decks run side by side, one ngspice thread each, then
the two mid-scale decks, below, side by side), it:
  1. solves one operating point with RUN = 0 (the ring stopped at its fixed phase, n1 high, n2 low, RING high, the
     mux's latches released: an .ic holds these, so the point has one solution) and EN = 1, so the bias, the
     DAC's string and filter (VCTRL under the ring's DC load) and the ring's generator (enabled by EN) are at
     their running levels. That point is the transient's own: ngspice holds .ic nodes only in a transient's
     operating point, and a separate `op` (which the bench ran before) solved the stopped ring and its latches
     free, where Newton, gmin and source stepping all failed at ff -40 C on the drawn ring. The point is plain
     Newton, ngspice's gmin stepping (plain Newton does not converge on the DAC at -40 C) or its source
     stepping, all DC solutions, never the pseudo-transient (it can end off the DC solution); the deck prints
     the point's levels from the transient's first time point, the bench checks VCTRL against the DAC's own tap
     and the log says which method converged (docs/failures/bands-op-dac-cold.md, bands-op-mid-ff.md);
  2. raises RUN at 1 ns and runs one transient through bands 0..31 in turn, SLOT (22 ns) each: the band
     code steps (through kit buffers, as the band search steps it) at the start of a slot, the ring settles for
     10 ns, two 4 ns windows follow, and 4 ns are left before the next change (a window must end at least one
     ring period before it: window_frequency interpolates the cycle count up to the next edge); the odd bands
     and band 16 settle 3 ns longer and band 24 60 ns longer (EXTRA);
  3. takes the second window's mean frequency (measure.window_frequency: the cycles counted over exactly the
     window) as the band's; the two windows must agree within 0.5% (bias, VCTRL and VCN/VCP settled with the
     ring running), else the bench fails.
The step follows each band's frequency (the step rule: at least 50 time points a ring cycle wherever a
frequency is read): a pacer of three B-sources, each across its own 1 pF and connected to nothing else, holds
ngspice's step near 1/(54 f) around the read windows and 1/(32 f) in the settling, f a bound on the band's
frequency that the deck's own script sets at each band change (the transient stops there and resumes) from the
band before's frequency, measured in the same run. The bench counts the time points in every ring cycle each
read window touches, from the run's own time points (measure.points_per_cycle), prints the least as
steps_per_cycle_min and fails below 50.
It prints:
  f_low_mhz        band 0 (the slowest) at DAC code 0
  f_high_mhz       band 31 (the fastest) at DAC code 31
  overlap_pct      least over adjacent bands of the part of their ranges they share, over f_min of band k+1:
                   (f_max of band k - f_min of band k+1) / f_min of band k+1 where band k+1 continues band k
                   (measure.band_figures)
  span_margin_pct  least over bands of (the DAC's span in the band) - (the step to the next band) - 5, in %
  lsb_period_ps, lsb_period_min_ps: the largest and smallest mean ring-period change per DAC LSB over the bands
  steps_per_cycle_min  the fewest time points in a ring cycle over all read windows (the step rule: 50)
  f_b31_c16_mhz    band 31 at DAC code 16: a third deck after the two (bands_mid: its operating point at code
                   16 with band 31's bits static, one slot read as band 0's slot of the code decks, its own drift
                   and step count held to the same rules), the fastest band with the DAC's upper half-span still
                   on top
The plant's figures (no locked row names them; docs/bands.md):
  span_share_min_pct, span_share_max_pct: the least and the largest over the bands of the DAC's span in a band,
                   f(code 31) - f(code 0), as a share of the band's mid frequency (f(code 0) + f(code 31)) / 2
  lsb_q_n10_ps     one DAC LSB at the quantizer at N = 10 near 1 GHz: (N - 1) times the period step of one code,
                   in the band whose mid frequency is nearest 1 GHz. The bench has that band at codes 0 and 31;
                   a fourth deck (bands_mid1g, as bands_mid: one slot at code 16, that band's bits static; not
                   run where that band is band 31, whose code 16 bands_mid has) adds code 16. The step is the
                   larger of the two half-spans' mean period step a code, (T(0) - T(16)) / 16 and
                   (T(16) - T(31)) / 15: the largest over the codes as far as three codes resolve it (a single
                   code's step inside a half-span is not measured)
  top_step_pct     the top band's step: band 31 over band 30 at code 0, in %
and, for the datasheet, each band's frequencies, span, step, overlap and mean period change per LSB, VCTRL at
both codes, the settling drift. It draws the tuning curves into bands.png in its run folder (make bands
copies them to docs/plots). CPU time: docs/bands.md (the pacer's run against the 20 ps step it replaced).
Run: signoff sim signoff/mdll.toml bands --corner tt   (each corner at temp -40 and 125)
"""

from __future__ import annotations

import re
import sys

import numpy as np

import mdllbench as mb
from mdllbench import measure

BANDS = range(32)
CODES = (0, 31)
T_SEL = 1e-9                           # RUN rises: the ring starts
SETTLE, WINDOW = 10e-9, 4e-9           # after a band change: 10 ns to settle (VCP1, about 3 ns), two 4 ns windows
DRIFT_MAX_PCT = 0.5
PROBES = ["v(ring)", "v(vctrl)"]
BAND_PINS = ("b0", "b1", "b2", "b3", "b4")
CODE_PINS = ("d0", "d1", "d2", "d3", "d4")
EDGE = 200e-12                          # the band bits through their kit buffers: a band change
SEL_EDGE = 50e-12

# A band's extra settling, added before its windows (its slot is that much longer). Band 24 switches in the
# generator's extra DAC-gain leg (bands 24-31); at 125 C its code-0 frequency settles with a time constant of
# about 10 ns (docs/failures/bands-settling.md): 60 ns. The odd bands (B0 rising: bit 0 switched out) and band 16
# (every bit toggles: the generator's K legs of bits 0-3 out, bit 4's in): 3 ns. On the drawn ring B0's wire
# couples 13.4 fF into the generator's nodes (1.8 fF of it into VCQ, most of the rest into the K legs' drains), and
# its rising edge kicks VCQ up by 3-6 mV; VCP1 and VCN then settle with the generator's own time constants on top
# of its step: at ss 125 C code 0, 10 ns after the change, the odd bands' windows read 0.43-0.56 % apart (bands
# 1-23) against 0.11-0.16 % for the even ones (bands 2-22), 0.24-0.34 % for every band 0-12 with B0's coupling to
# the generator moved to ground. With the odd bands' 3 ns alone band 16 read 0.45 % apart (0.33 % before: its change
# fell elsewhere in the ring's cycle); with band 16's too, the worst band 0.31-0.33 % apart at ss 125 C
# (docs/failures/bands-drawn-ring-settling-125c.md).
SLOW_BANDS = tuple(band for band in BANDS if band % 2 or band == 16)
SLOW_EXTRA = 3e-9
EXTRA = {band: SLOW_EXTRA for band in SLOW_BANDS} | {24: 60e-9}

SLOT = 22e-9                           # each band's time: a band change, 10 ns to settle, two 4 ns windows, 4 ns spare


def band_start(band):
    """Start of band `band`'s slot: SLOT each, and the EXTRA settling of the bands before it."""
    return band * SLOT + sum(extra for b, extra in EXTRA.items() if b < band)


T_STOP = band_start(len(BANDS)) + 2e-9   # the last band's slot, every band's extra settling, 2 ns

# The step rule: at least 50 time points a ring cycle wherever a frequency is read, counted from the run's own
# time points over every cycle a read window touches (measure.points_per_cycle), printed as steps_per_cycle_min.
STEPS_PER_CYCLE_MIN = 50

# The step follows each band's own frequency through a pacer: three B-sources sin(2 pi (phi + k/3)), k = 0, 1, 2,
# each across its own 1 pF to ground and connected to nothing else. Their charges' truncation error holds
# ngspice's step near PACER_STEP / fp, fp the phase's rate (measured at this deck's trtol 7 on a toy deck: a
# mean step of 0.128 / fp; on the band deck 50 points a cycle of a bound 4.5-10% above the band's frequency gave
# 51-53, so FINE_POINTS is 54, room for a band step up to STEP_UP). Three phases, not
# sin and cos: the largest of their truncation errors then varies by 5% over a cycle (12% with two), inside
# ngspice's 10% allowance, so the step it predicts is seldom rejected (3% of the steps on the toy deck, against
# 41% with two; on the band deck 9% against 30-42%).
# The phase phi integrates fp (a current into 1 nF): fp = PACER_STEP * FINE_POINTS * (the band's bound) between
# the pacer's on and off times around the read windows, COARSE of that elsewhere (settling). The bound and the
# times are DC sources the deck's own script alters at each band change (a stop of the transient, which then
# resumes): band k's bound is STEP_UP times band k-1's frequency, measured there (one period from the start of
# band k-1's second window, ngspice's meas), since no band at any corner is more than 8.5% faster than the
# one before it (docs/bands.md: 8.2% on the schematic, 8.46% on the drawn ring, ss 125 C, code 31); band 0's is
# F0_BOUND (band 0 is at most 812 MHz on the drawn ring of commit c4155f1: ff -40 C, code 31). The fine step
# starts MARGIN band k-1 periods before the first window and ends MARGIN after the second (window_frequency
# interpolates the cycle count between the edges either side of a window; a band slower than the one before
# it, as with a bank bit of the wrong weight, still has its bracketing edges inside while it is under 2.5 times
# slower); band 0's margin is MARGIN_0.
PACER_STEP = 0.128
FINE_POINTS = 54
COARSE = 0.6                           # the settling's step: 0.3 took as many Newton iterations (the ring's edges)
STEP_UP = 1.12
F0_BOUND = 1.0e9
MARGIN, MARGIN_0 = 2.5, 4e-9
PACER_START = 0.2e-9                   # the pacer off at the operating point, on from here
# A breakpoint RESTART_LEAD before each band's first window (a PWL source's corners, the source across its own
# resistor and connected to nothing else): ngspice restarts its step there (first order, a small step) and the
# pacer's step control starts afresh before every read. Without it the step once fell into a pattern that the
# pacer held some 30 % coarser than its rate (ff -40 C, code 0, band 24: 45 points a cycle from about 33 ns into
# its 60 ns settling until the next band change, against 58 in every other band; docs/failures/bands-pacer-lost.md).
# RESTART_LEAD is MARGIN_0: before every band's fine step (at most MARGIN band periods of 1.5 ns before its window).
RESTART_LEAD = MARGIN_0
T_MAX = 50e-12                         # a cap only: the pacer holds the step

# The mid-scale deck (bands_mid): the fastest band at the DAC's mid-scale code, in a deck of its own, read as band
# 0's slot of the code decks is (from RUN's rise: SETTLE, then two windows), its pacer's bound MID_BOUND (band 31 at
# code 16 runs at most 1.95 GHz: 1947.5 MHz at ff -40 C on the drawn ring of commit c4155f1, 54 points a cycle;
# docs/bands.md). Figure f_b31_c16_mhz: the ring's
# fastest band with the DAC's upper half-span still on top, which the drawn ring must hold at 1000 MHz at ss.
MID_BAND, MID_CODE = 31, 16
# It runs at every corner (its operating point is the transient's own, with the stopped state's .ic held:
# docs/failures/bands-op-mid-ff.md).
MID_BOUND = 2.0e9
MID_STOP = SLOT

# The plant's figures: one DAC LSB at the quantizer at N = LSB_N near LSB_TARGET (the band whose mid frequency is
# nearest it, measured at codes 0, 16 and 31: its code-16 deck bands_mid1g, bound STEP_UP times its code-31
# frequency).
LSB_N = 10
LSB_TARGET = 1.0e9
MID1G_RECORD = "mid1g.txt"

# The levels the deck prints at its operating point (the transient's first time point), saved beside PROBES
OP_LEVELS = {"vctrl": "v(vctrl)", "vbn": "v(vbn)", "vbp": "v(vbp)", "tout": "v(xdac.tout)", "vcn": "v(xring.vcn)"}


def band_pwl(bit, vdd):
    """PWL of band bit `bit` stepping through bands 0..31, band k from band_start(k)."""
    points, level = [(0.0, 0.0)], 0
    for band in BANDS:
        new = (band >> bit) & 1
        if new != level:
            t = band_start(band)
            points += [(t, level * vdd), (t + EDGE, new * vdd)]
            level = new
    return "pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def windows(band):
    start = band_start(band) + EXTRA.get(band, 0.0) + SETTLE
    return (start, start + WINDOW), (start + WINDOW, start + 2 * WINDOW)


def pacer_lines(bound=F0_BOUND):
    """The pacer's elements: its bound (GHz; band 0's, or the mid-scale deck's), on and off times as DC sources
    (around band 0's slot's windows: the first slot of every deck), the phase integrator, the three phases each
    across its own 1 pF."""
    (a, _), (_, d) = windows(0)
    rate = f"{PACER_STEP * FINE_POINTS:g}*v(pacer_f)"
    window = "0.5*(tanh((time-v(pacer_on))/20p)-tanh((time-v(pacer_off))/20p))"
    lines = [f"vpacer_f pacer_f 0 {bound / 1e9:g}", f"vpacer_on pacer_on 0 {a - MARGIN_0:.6e}",
             f"vpacer_off pacer_off 0 {d + MARGIN_0:.6e}",
             f"vpacer_en pacer_en 0 pwl(0 0 {PACER_START:.3e} 0 {PACER_START + 0.1e-9:.3e} 1)",
             # dphi/dt = i / 1 nF: with i in A and the bound in GHz, phi counts the pacer's cycles
             f"bpacer_int 0 pacer_phi i = v(pacer_en)*{rate}*({COARSE:g}+{1 - COARSE:g}*{window})",
             "cpacer_phi pacer_phi 0 1n", "rpacer_phi pacer_phi 0 1e12"]
    for k in range(3):
        lines += [f"bpacer{k} pacer{k} 0 v = sin(6.283185307179586*(v(pacer_phi)+{k}/3))", f"cpacer{k} pacer{k} 0 1p"]
    return lines


def restart_line():
    """The breakpoints' source: a PWL at 0 V with a corner RESTART_LEAD before each band's first window after band
    0's (band 0's starts from the operating point), across its own resistor."""
    times = [windows(band)[0][0] - RESTART_LEAD for band in list(BANDS)[1:]]
    return [f"vpacer_restart pacer_restart 0 pwl(0 0 " + " ".join(f"{t:.6e} 0" for t in times) + ")",
            "rpacer_restart pacer_restart 0 1k"]


def pacer_script(vdd):
    """The control lines of the transient with its stops: at each band change, band k-1's period from the start of
    its second window, band k's bound and fine-step times from it; then the transient resumes."""
    level = f"{vdd / 2:g}"
    lines = [f"stop when time > {band_start(1):.6e}", f"tran 5p {T_STOP:.4e} 0 {T_MAX:.3e}"]
    for band in list(BANDS)[1:]:
        (_, _), (c, _) = windows(band - 1)
        (a, _), (_, d) = windows(band)
        lines += [f"meas tran pacer_t{band - 1} trig v(ring) val={level} rise=1 td={c:.6e} "
                  f"targ v(ring) val={level} rise=2 td={c:.6e}",
                  f"let pacer_fb = {STEP_UP:g} / pacer_t{band - 1} / 1e9",
                  f"let pacer_ton = {a:.6e} - {MARGIN:g} * pacer_t{band - 1}",
                  f"let pacer_toff = {d:.6e} + {MARGIN:g} * pacer_t{band - 1}",
                  "alter vpacer_f dc = $&pacer_fb", "alter vpacer_on dc = $&pacer_ton",
                  "alter vpacer_off dc = $&pacer_toff",
                  f"echo pacer band {band}: bound $&pacer_fb GHz, fine from $&pacer_ton to $&pacer_toff s",
                  "delete all"]
        if band + 1 < len(BANDS):
            lines.append(f"stop when time > {band_start(band + 1):.6e}")
        lines.append("resume")
    return lines


def op_lines(code):
    """The operating point's levels, printed after the transient's first part from its first time point (time 0):
    ngspice solves that point with the .ic nodes held (a separate `op` would solve them free)."""
    lines = [f"let op_{name} = {vector}[0]" for name, vector in OP_LEVELS.items()]
    return lines + [f"echo code {code} operating point: " + " ".join(f"{name} $&op_{name}" for name in OP_LEVELS)]


def deck(corner, code, mid=False, band=MID_BAND, bound=MID_BOUND, record="mid.txt"):
    """The band deck at DAC code `code`: bands 0..31 in one transient, the pacer setting the step. mid: the
    mid-scale deck instead, band `band` alone (its bits static) at code `code` over one slot, the pacer's bound
    `bound`, its waveform into `record`."""
    vdd = corner.vdd
    lines = [f"* transistor band bench at {corner.name}, {vdd} V, {corner.temp} C",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mb.STDCELLS}",
             ".option method=trap klu"]
    lines += mb.supplies(vdd)
    # the reference held high: a DC level behind the source's 50 ohm, squared by the kit inverter
    lines += [f"vrefsrc refsrc 0 0", f"rrefsrc refsrc refin {mb.REF_SOURCE_OHM}",
              "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2"]
    # logic levels through kit buffers (the logic's output cells): EN, RUN and the DAC code static, the band
    # code stepping 0..31, SEL stepping 1 -> 0 at T_SEL
    for pin in ("en",) + CODE_PINS:
        lines += [f"v_{pin} {pin}_l 0 {vdd if pin == 'en' else 0}",
                  f"xbuf_{pin} {pin}_l 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2"]
    lines += [f"v_run run_l 0 pwl(0 0 {T_SEL:.3e} 0 {T_SEL + SEL_EDGE:.3e} {vdd})",
              "xbuf_run run_l 0 0 vdd vdd run sky130_fd_sc_hd__buf_2"]
    for bit, pin in enumerate(BAND_PINS):
        level = f"{vdd if (band >> bit) & 1 else 0}" if mid else band_pwl(bit, vdd)
        lines += [f"v_{pin} {pin}_l 0 {level}",
                  f"xbuf_{pin} {pin}_l 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2"]
    lines += ["v_sel sel_l 0 0", "xbuf_sel sel_l 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2",
              mb.stopped_state(vdd, mb.ring_flat(corner.netlist)).replace("v(xcore.ring)", "v(ring)").replace("v(xcore.", "v(")]
    lines += [
        "xbias vdd 0 en vbn vbp mdll_bias",
        "xdac vdd 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac",
        "xring vdd 0 ref sel run en vctrl vbn vbp b0 b1 b2 b3 b4 ring mdll_ring",
        # the select counter's clock input: its clock buffer (ickb, ickp as in mdll_count) with the loads they
        # drive there: the window NAND3 and wire on ckb (about 6 fF), five flip-flops' clock pins and the clock
        # wire on ckp (about 15 fF). The counter's flip-flops are not simulated (their dynamic nodes cost the
        # operating point its plain Newton solution); they do not load the ring
        "xck1 vdd 0 ring ckb mdll_count_inv wn=1.2 wp=2.4",
        "xck2 vdd 0 ckb ckp mdll_count_inv wn=1.5 wp=3.0",
        "cl_ckb ckb 0 6f", "cl_ckp ckp 0 15f",
        "xtspc vdd 0 ref ring early mdll_tspc",
        "xbuf vdd 0 ring ckout mdll_buf",
        # the core's wire loads on the nets between blocks
        "cw_ring ring 0 6f", "cw_vctrl vctrl 0 4f", "cw_vbn vbn 0 3f", "cw_vbp vbp 0 3f", "cw_sel sel 0 2f",
    ]
    # the logic reads EARLY through a kit buffer; CKOUT's load is the serializer's clock input (four flip-flop
    # clock pins and 30 fF of wire, about 40 fF), as one capacitance: it loads the buffer's output, not the ring
    lines += ["xbuf_early early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_2", "cl_ckout ckout 0 40f"]
    lines += pacer_lines(bound) if mid else pacer_lines() + restart_line()
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for pin, bit in zip(CODE_PINS, mb.bits(code, 5)):
        control.append(f"alter v_{pin} dc = {vdd if bit else 0}")
    # only the probes and the operating point's levels are kept (the bench reads nothing else): a few MB a run,
    # not the near 1 GB of every node and branch over the whole transient. No `op`: the operating point is the
    # transient's, with the stopped state's .ic held, and its levels are printed from the first time point
    control += ["save " + " ".join(PROBES + [v for v in OP_LEVELS.values() if v not in PROBES])]
    if mid:
        control += [f"tran 5p {MID_STOP:.4e} 0 {T_MAX:.3e}"] + op_lines(code)
    else:
        script = pacer_script(vdd)
        control += script[:2] + op_lines(code) + script[2:]
    record = record if mid else f"code{code}.txt"
    control += [f"echo code {code}: transient done", f"wrdata {record} {' '.join(PROBES)}", "rusage all",
                "destroy all"]
    return lines + control + ["quit", ".endc"]


def measure_points(corner, codes=CODES):
    """Frequency (second window of each band's slot), settling drift, and the fewest time points in a ring cycle
    over each band's two read windows (measure.points_per_cycle), from each code's waveform file."""
    freq, drift, vctrl, steps = {}, {}, {}, {}
    for code in codes:
        wave = measure.read_wrdata(corner.folder / f"code{code}.txt", PROBES)
        rises = measure.crossings(wave["time"], wave["v(ring)"], corner.vdd / 2, "rise")
        for band in BANDS:
            freq[band, code], drift[band, code], steps[band, code] = read_slot(wave["time"], rises, band)
        vctrl[code] = float(np.interp(windows(0)[1][1], wave["time"], wave["v(vctrl)"]))
    return freq, drift, vctrl, steps


def check_steps(steps):
    """Print steps_per_cycle_min, the fewest time points in a ring cycle over all read windows ({(band, code):
    count}), and fail below the step rule's STEPS_PER_CYCLE_MIN. Returns the (band, code) of the fewest."""
    if not steps:
        raise mb.BenchError("no read window's points per cycle: nothing to check the step rule on")
    fewest = min(steps, key=steps.get)
    mb.emit("steps_per_cycle_min", steps[fewest],
            f"fewest time points in a ring cycle over the read windows (band {fewest[0]}, code {fewest[1]}; "
            f"the step rule: at least {STEPS_PER_CYCLE_MIN})")
    if steps[fewest] < STEPS_PER_CYCLE_MIN:
        raise mb.BenchError(f"band {fewest[0]} at code {fewest[1]}: a ring cycle of {steps[fewest]} time points in a "
                            f"read window, under the step rule's {STEPS_PER_CYCLE_MIN}")
    return fewest


# Decks at once: two (the code decks side by side, then the mid-scale decks side by side), each ngspice on one
# thread: each deck's operating point and transient are solved on their own, so running them side by side changes
# only the wall time.
WIDTH = 2


def run_codes(corner, codes=CODES):
    """One deck a DAC code (bands_cCODE), side by side. Returns the logs, joined in the order of `codes`; the first
    failure is raised."""
    calls = {code: (lambda code=code: mb.run_ngspice(deck(corner, code), corner.folder, f"bands_c{code}",
                                                     minutes=30))
             for code in codes}
    logs = mb.run_side_by_side(calls, WIDTH)
    return "".join(logs[key] for key in calls)


def run_mid(corner, band_1g=None, bound_1g=None):
    """The mid-scale deck (bands_mid: band MID_BAND at code MID_CODE) and, unless band_1g is None, the same at band
    band_1g (bands_mid1g, pacer bound bound_1g, record MID1G_RECORD), side by side. Returns their logs, joined."""
    calls = {"mid": lambda: mb.run_ngspice(deck(corner, MID_CODE, mid=True), corner.folder, "bands_mid",
                                           minutes=30)}
    if band_1g is not None:
        calls["mid1g"] = lambda: mb.run_ngspice(deck(corner, MID_CODE, mid=True, band=band_1g, bound=bound_1g,
                                                     record=MID1G_RECORD), corner.folder, "bands_mid1g", minutes=30)
    logs = mb.run_side_by_side(calls, WIDTH)
    return "".join(logs[key] for key in calls)


def measure_mid(corner, record="mid.txt"):
    """A mid-scale deck's band: (frequency of its second window, drift of the first against it in %, the fewest
    time points in a ring cycle over both windows), read as measure_points reads band 0's slot."""
    wave = measure.read_wrdata(corner.folder / record, PROBES)
    rises = measure.crossings(wave["time"], wave["v(ring)"], corner.vdd / 2, "rise")
    return read_slot(wave["time"], rises, 0)


def read_slot(time, rises, slot):
    """One slot's (frequency of its second window, drift of the first against it in %, the fewest time points in a
    ring cycle over both windows); slot is the band whose slot it is in a code deck (0 for the mid-scale deck)."""
    (a, b), (c, d) = windows(slot)
    early = measure.window_frequency(rises, a, b)
    late = measure.window_frequency(rises, c, d)
    steps = min(measure.points_per_cycle(time, rises, a, b), measure.points_per_cycle(time, rises, c, d))
    return late, (late - early) / late * 100, steps


def check_operating_points(log, codes=CODES, what="code decks"):
    """Each deck's operating point (one a deck, of DAC code `codes` in turn): plain Newton, ngspice's gmin stepping
    or its source stepping (DC solutions all), never the pseudo-transient.

    The pseudo-transient operating point can end away from the DC solution (a short one left VCTRL at 13 mV
    instead of 0.479 V at ff -40 C, docs/failures/bands-op-dac-cold.md), so it is refused. The DC solution
    is also checked: VCTRL within 30 mV of the DAC's tap (the filter carries only the ring's DC load).
    Returns (plain Newton, gmin stepping, source stepping) counts over the codes, and prints them.
    """
    done = len(re.findall(r"^code \d+: transient done", log, flags=re.M))
    if done != len(codes):
        raise mb.BenchError(f"{done} of {len(codes)} transients finished")
    if "transient op" in log.lower():
        raise mb.BenchError("an operating point fell back to ngspice's pseudo-transient: refused")
    for code, vctrl, tout in re.findall(r"^code (\d+) operating point: vctrl (\S+) vbn \S+ vbp \S+ tout (\S+)",
                                        log, flags=re.M):
        if abs(float(vctrl) - float(tout)) > 0.03:
            raise mb.BenchError(f"code {code}: VCTRL {vctrl} V against the DAC's tap {tout} V: not a DC solution")
    printed = len(re.findall(r"^code \d+ operating point:", log, flags=re.M))
    if printed != len(codes):
        raise mb.BenchError(f"{printed} of {len(codes)} operating points printed")
    segments = re.split(r"^code \d+ operating point:.*$", log, flags=re.M)[:len(codes)]
    source = sum("source stepping completed" in segment.lower() for segment in segments)
    stepped = sum("gmin stepping" in segment.lower() for segment in segments) - source
    newton = len(codes) - stepped - source
    print(f"operating point ({what}): {newton} of {len(codes)} by plain Newton, {stepped} by ngspice's gmin "
          f"stepping, {source} by its source stepping (plain Newton does not converge on the DAC at some corners "
          "at -40 C); each checked against the DAC's tap")
    return newton, stepped, source


def span_shares(f_min, f_max):
    """Each band's DAC span, f(code 31) - f(code 0), as a share of its mid frequency (f(code 0) + f(code 31)) / 2,
    in %. Each band needs 0 < f_min < f_max."""
    f_min, f_max = list(f_min), list(f_max)
    if not f_min or len(f_min) != len(f_max):
        raise mb.BenchError("span shares need each band's code-0 and code-31 frequencies")
    if any(not (0 < low < high) for low, high in zip(f_min, f_max)):
        raise mb.BenchError("a band's code-31 frequency is not above its code-0 frequency: no span")
    return [(high - low) / ((high + low) / 2) * 100 for low, high in zip(f_min, f_max)]


def band_nearest(f_min, f_max, target=LSB_TARGET):
    """The band whose mid frequency (f(code 0) + f(code 31)) / 2 is nearest `target` (the lower band on a tie)."""
    if not f_min or len(f_min) != len(f_max):
        raise mb.BenchError("the band nearest a frequency needs each band's code-0 and code-31 frequencies")
    return min(range(len(f_min)), key=lambda band: (abs((f_min[band] + f_max[band]) / 2 - target), band))


def lsb_at_quantizer(f0, f16, f31, n=LSB_N):
    """One DAC LSB at the quantizer, in ps: (n - 1) times the larger of the two half-spans' mean period step a code,
    (T(0) - T(16)) / 16 and (T(16) - T(31)) / 15, from the band's frequencies at codes 0, 16 and 31 (rising).
    Returns (ps, the half-span: "0-16" or "16-31")."""
    low, mid, high = CODES[0], MID_CODE, CODES[-1]
    if not (0 < f0 < f16 < f31):
        raise mb.BenchError(f"the band's frequencies at codes {low}, {mid}, {high} do not rise: "
                            f"{f0:g}, {f16:g}, {f31:g} Hz")
    lower = (1 / f0 - 1 / f16) / (mid - low)
    upper = (1 / f16 - 1 / f31) / (high - mid)
    return (n - 1) * max(lower, upper) * 1e12, (f"{low}-{mid}" if lower >= upper else f"{mid}-{high}")


def top_step(f_min):
    """The top band's step, band 31 over band 30 at code 0, in %."""
    if len(f_min) < 2 or not (f_min[-2] > 0 and f_min[-1] > 0):
        raise mb.BenchError("the top band's step needs the two top bands' code-0 frequencies")
    return (f_min[-1] / f_min[-2] - 1) * 100


def main():
    corner = mb.Corner.from_environment()
    log = run_codes(corner)
    check_operating_points(log, CODES)
    freq, drift, vctrl, steps = measure_points(corner)
    f_min = [freq[band, CODES[0]] for band in BANDS]
    f_max = [freq[band, CODES[-1]] for band in BANDS]
    # the mid-scale decks: band 31 at code 16, and the band nearest 1 GHz at code 16 (unless that is band 31)
    band_1g = band_nearest(f_min, f_max)
    extra = band_1g != MID_BAND
    log = run_mid(corner, band_1g if extra else None, STEP_UP * f_max[band_1g])
    check_operating_points(log, (MID_CODE,) * (2 if extra else 1), "mid-scale decks")
    f_mid, drift[MID_BAND, f"{MID_CODE} (mid-scale deck)"], steps[MID_BAND, MID_CODE] = measure_mid(corner)
    if extra:
        f_1g, drift[band_1g, f"{MID_CODE} (mid-scale deck)"], steps[band_1g, MID_CODE] = \
            measure_mid(corner, MID1G_RECORD)
    else:
        f_1g = f_mid
    check_steps(steps)
    worst = max(drift, key=lambda key: abs(drift[key]))
    print(f"settling: each band's second 4 ns window against its first differs by at most {drift[worst]:+.3f}% "
          f"(band {worst[0]}, code {worst[1]}; limit {DRIFT_MAX_PCT}%)")
    if abs(drift[worst]) > DRIFT_MAX_PCT:
        raise mb.BenchError(f"the ring's frequency is still drifting ({drift[worst]:+.3f}%): not settled")
    print("band  code0_MHz  code31_MHz  span_%  step_to_next_%  overlap_%  lsb_ps")
    for band in BANDS:
        f0, f31 = f_min[band], f_max[band]
        span = (f31 / f0 - 1) * 100
        nxt = band + 1 < len(BANDS)
        step = (f_min[band + 1] / f0 - 1) * 100 if nxt else float("nan")
        over = (f31 - f_min[band + 1]) / f_min[band + 1] * 100 if nxt else float("nan")
        lsb = (1 / f0 - 1 / f31) / (CODES[-1] - CODES[0]) * 1e12
        print(f"{band:4d}  {f0 / 1e6:9.2f}  {f31 / 1e6:10.2f}  {span:6.2f}  {step:14.2f}  {over:9.2f}  {lsb:6.3f}")
    print("vctrl (settled, band 0) at codes " + ", ".join(f"{code}: {vctrl[code]:.4f} V" for code in CODES))
    f_low, f_high, overlap, worst_band = measure.band_figures(f_min, f_max)
    margins = [(f_max[b] / f_min[b] - f_min[b + 1] / f_min[b]) * 100 - 5 for b in range(len(BANDS) - 1)]
    lsb_ps = [(1 / f_min[band] - 1 / f_max[band]) / (CODES[-1] - CODES[0]) * 1e12 for band in BANDS]
    mb.emit("f_low_mhz", f_low / 1e6)
    mb.emit("f_high_mhz", f_high / 1e6)
    mb.emit("overlap_pct", overlap, f"least between bands {worst_band} and {worst_band + 1}")
    mb.emit("span_margin_pct", min(margins), "least over bands of the DAC's span less the step to the next band less 5%")
    mb.emit("lsb_period_ps", max(lsb_ps), "largest mean ring-period change per DAC LSB over the bands")
    mb.emit("lsb_period_min_ps", min(lsb_ps), "smallest mean ring-period change per DAC LSB over the bands")
    mb.emit("f_b31_c16_mhz", f_mid / 1e6, f"band {MID_BAND} at DAC code {MID_CODE} (the mid-scale deck)")
    shares = span_shares(f_min, f_max)
    least, most = min(BANDS, key=lambda b: shares[b]), max(BANDS, key=lambda b: shares[b])
    mb.emit("span_share_min_pct", shares[least], f"band {least}: the DAC's span f(31) - f(0) over the band's mid "
            "frequency (f(0) + f(31)) / 2")
    mb.emit("span_share_max_pct", shares[most], f"band {most}")
    lsb, half = lsb_at_quantizer(f_min[band_1g], f_1g, f_max[band_1g])
    print(f"band nearest {LSB_TARGET / 1e9:g} GHz: band {band_1g}, {f_min[band_1g] / 1e6:.2f} / {f_1g / 1e6:.2f} / "
          f"{f_max[band_1g] / 1e6:.2f} MHz at codes {CODES[0]} / {MID_CODE} / {CODES[-1]}")
    mb.emit("lsb_q_n10_ps", lsb, f"(N - 1) x the period step of one code at N = {LSB_N}, band {band_1g}, the larger "
            f"half-span's mean step (codes {half})")
    mb.emit("top_step_pct", top_step(f_min), f"band {BANDS[-1]} over band {BANDS[-2]} at code {CODES[0]}")
    draw(corner, freq)


def draw(corner, freq):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for band in BANDS:
        axes.plot(CODES, [freq[band, code] / 1e6 for code in CODES], marker="o", ms=2, lw=0.8,
                  label=f"{band}" if band % 4 == 0 else None)
    axes.axhspan(800, 1000, color="0.9", zorder=0, label="800-1000 MHz")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (MHz)")
    ring = "drawn ring, extracted" if mb.ring_flat(corner.netlist) else "schematic"
    axes.set_title(f"Tuning curves, {ring}, {corner.name} {corner.vdd} V {corner.temp:g} C "
                   f"(signoff sim signoff/mdll.toml bands)", fontsize=8)
    axes.legend(fontsize=6, ncol=3, title="band", title_fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(corner.folder / "bands.png")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)
