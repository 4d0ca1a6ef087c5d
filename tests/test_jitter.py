"""Tests of model/jitter.py's arithmetic and readers on cases with known answers, and on bad input.

The ISF-to-phase-noise arithmetic against Hajimiri's textbook 1/f^2 level, the integration against closed
forms, the MDLL transfer's corners and sign, the kick-shift extraction on synthetic edges, the netlist
reading of model/jitter_decks.py, and missing or garbled inputs, which must raise.
"""

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jitter as J  # noqa: E402
from model import jitter_decks as D  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")
F = np.logspace(5, math.log10(50e6), 60)


def flat_case(gamma0, psd, grid=64, harmonics=8):
    gamma = np.full(grid, gamma0)
    low = np.full((grid, F.size), math.sqrt(psd))
    high = np.full((grid, harmonics), math.sqrt(psd))
    return gamma, low, high


# ---------------------------------------------------------------- ISF to phase noise

def test_flat_isf_white_noise_gives_textbook_level():
    gamma0, psd = 3e13, 1e-23          # rad/C, A^2/Hz
    gamma, low, high = flat_case(gamma0, psd)
    s_phi = J.free_phase_psd(F, gamma, low, high)
    textbook = J.hajimiri_white_L(gamma0, psd, F)          # Gamma_rms/q_max = gamma0 for a flat ISF
    assert np.allclose(s_phi / 2, textbook, rtol=1e-12)
    # L ~ 1/f^2: 20 dB a decade
    level = 10 * np.log10(s_phi / 2)
    slope = (level[-1] - level[0]) / math.log10(F[-1] / F[0])
    assert slope == pytest.approx(-20, abs=1e-9)
    # one number by hand: 1e-23 * 9e26 / (2 * (2 pi 1e6)^2) at 1 MHz
    at_1m = J.hajimiri_white_L(gamma0, psd, 1e6)
    assert at_1m == pytest.approx(1e-23 * 9e26 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-12)


def test_twice_the_noise_current_is_6_db():
    gamma, low, high = flat_case(2e13, 4e-24)
    one = J.free_phase_psd(F, gamma, low, high)
    two = J.free_phase_psd(F, gamma, 2 * low, 2 * high)
    assert np.allclose(10 * np.log10(two / one), 20 * math.log10(2), atol=1e-9)   # 6.02 dB


def test_white_noise_sees_gamma_rms_and_flicker_sees_gamma_dc():
    grid = 128
    x = np.arange(grid) / grid
    gamma = 1e13 * (0.2 + np.cos(2 * np.pi * x))           # dc 0.2, rms^2 = 0.04 + 0.5
    white = 1e-23
    low = np.full((grid, F.size), math.sqrt(white))
    high = np.full((grid, 20), math.sqrt(white))
    s_white = J.free_phase_psd(F, gamma, low, high)
    expect = (1e13) ** 2 * (0.04 + 0.5) * white / (2 * np.pi * F) ** 2
    assert np.allclose(s_white, expect, rtol=1e-9)
    # flicker only (no noise near the harmonics): only the dc part of the ISF converts it
    s_flicker = J.free_phase_psd(F, gamma, low, np.zeros((grid, 20)))
    assert np.allclose(s_flicker, (1e13) ** 2 * 0.04 * white / (2 * np.pi * F) ** 2, rtol=1e-9)


def test_noise_only_while_the_isf_is_zero_gives_nothing():
    grid = 100
    x = np.arange(grid) / grid
    gamma = np.where(x < 0.5, 1e13, 0.0)
    amp = np.where(x < 0.5, 0.0, 1e-11)[:, None]
    s = J.free_phase_psd(F, gamma, np.repeat(amp, F.size, 1), np.repeat(amp, 10, 1))
    assert np.all(s == 0)


def test_free_phase_psd_rejects_bad_input():
    gamma, low, high = flat_case(1e13, 1e-23)
    with pytest.raises(J.JitterError):
        J.free_phase_psd(F, gamma[:-1], low, high)           # grid mismatch
    with pytest.raises(J.JitterError):
        J.free_phase_psd(-F, gamma, low, high)
    bad = low.copy()
    bad[3, 3] = np.nan
    with pytest.raises(J.JitterError):
        J.free_phase_psd(F, gamma, bad, high)


# ---------------------------------------------------------------- integration

def test_flat_L_gives_known_jitter():
    f = np.logspace(5, math.log10(50e6), 50)
    level = 1e-12                                          # -120 dBc/Hz
    expect = math.sqrt(2 * level * (50e6 - 100e3)) / (2 * math.pi * 1e9)
    assert J.rms_jitter(f, np.full_like(f, level)) == pytest.approx(expect, rel=1e-9)
    # about 63 fs at -120 dBc/Hz over the band at 1 GHz: a factor of 2 in L is sqrt(2) in jitter
    assert J.rms_jitter(f, np.full_like(f, 2 * level)) == pytest.approx(expect * math.sqrt(2), rel=1e-9)


def test_one_over_f_squared_L_gives_known_jitter():
    f = np.logspace(4, 8, 33)
    h = 1e-2                                               # L = h/f^2 (-100 dBc/Hz at 100 kHz)
    expect = math.sqrt(2 * h * (1 / 100e3 - 1 / 50e6)) / (2 * math.pi * 1e9)
    assert J.rms_jitter(f, h / f ** 2) == pytest.approx(expect, rel=1e-9)


def test_integration_needs_the_whole_band_and_clean_input():
    f = np.logspace(5.5, math.log10(50e6), 20)
    with pytest.raises(J.JitterError):
        J.rms_jitter(f, np.ones_like(f) * 1e-12)           # starts above 100 kHz
    f = np.logspace(5, 8, 20)
    with pytest.raises(J.JitterError):
        J.rms_jitter(f, np.ones(19))
    bad = np.ones_like(f) * 1e-12
    bad[4] = np.nan
    with pytest.raises(J.JitterError):
        J.rms_jitter(f, bad)
    with pytest.raises(J.JitterError):
        J.rms_jitter(f[::-1], np.ones_like(f) * 1e-12)


# ---------------------------------------------------------------- the MDLL's transfer

def test_injection_alone_is_a_first_difference():
    f = np.array([1e5, 1e6, 1e7, 5e7])
    h = J.mdll_transfer(f, beta=1.0, loop_gain=0.0)
    assert np.allclose(np.abs(h) ** 2, 4 * np.sin(np.pi * f / 100e6) ** 2, rtol=1e-12)
    # weak injection: a high-pass with its corner near beta f_ref / (2 pi)
    beta = 0.1
    corner = -100e6 / (2 * math.pi) * math.log(1 - beta)
    h = J.mdll_transfer(np.array([corner]), beta=beta, loop_gain=0.0)
    assert abs(h[0]) ** 2 == pytest.approx(0.5, rel=0.15)
    far = J.mdll_transfer(np.array([corner / 100, corner * 3]), beta=beta, loop_gain=0.0)
    assert abs(far[0]) < 0.02 and abs(far[1]) > 0.9


def test_loop_corner_is_the_loop_bandwidth():
    k = J.loop_gain_for(2e6)
    f = np.array([2e6])
    with_loop = J.mdll_transfer(f, beta=1.0, loop_gain=k)
    without = J.mdll_transfer(f, beta=1.0, loop_gain=0.0)
    assert abs(with_loop[0] / without[0]) ** 2 == pytest.approx(0.5, rel=1e-9)
    # well below the corner the loop takes another 20 dB a decade off; well above it does nothing
    low = J.mdll_transfer(np.array([2e4, 2e5]), beta=1.0, loop_gain=k) / J.mdll_transfer(np.array([2e4, 2e5]), beta=1.0, loop_gain=0.0)
    assert 20 * math.log10(abs(low[1]) / abs(low[0])) == pytest.approx(20, abs=0.2)
    high = J.mdll_transfer(np.array([40e6]), beta=1.0, loop_gain=k) / J.mdll_transfer(np.array([40e6]), beta=1.0, loop_gain=0.0)
    assert abs(high[0]) == pytest.approx(1, abs=0.1)


def test_loop_sign_removes_a_frequency_error_and_a_wrong_sign_fails():
    # a frequency error is a phase ramp: the loop's (1 - z^-1)^2 numerator takes it to zero at dc
    assert abs(J.mdll_transfer(np.array([1.0]), beta=1.0, loop_gain=0.1)[0]) < 1e-6
    # time domain: a constant w (frequency error), theta -> 0 with K > 0
    k, theta, u = 0.1, 0.0, 0.0
    for _ in range(300):
        u = u - k * theta
        theta = 0.0 * theta + 1.0 + u
    assert abs(theta) < 1e-6
    with pytest.raises(J.JitterError):
        J.mdll_transfer(np.array([1e6]), beta=1.0, loop_gain=-0.1)     # positive feedback
    with pytest.raises(J.JitterError):
        J.mdll_transfer(np.array([1e6]), beta=0.0, loop_gain=0.1)
    with pytest.raises(J.JitterError):
        J.loop_gain_for(-2e6)


def test_sampled_output_folds_white_fm_into_white_increments():
    # free L = h/f^2 (S = 2h/f^2), beta = 1, no loop: theta[k] is the phase gathered over one reference
    # period, a white sequence of variance 4 pi^2 h T: one-sided PSD 8 pi^2 h / f_ref^2 for every f
    h = 1e-2
    f = np.linspace(1e6, 50e6, 25)
    s = J.sampled_output_psd(f, lambda x: 2 * h / x ** 2, beta=1.0, loop_gain=0.0, alias_span=2000)
    assert np.allclose(s, 8 * math.pi ** 2 * h / 100e6 ** 2, rtol=2e-3)
    with pytest.raises(J.JitterError):
        J.sampled_output_psd(np.array([60e6]), lambda x: 2 * h / x ** 2)


def test_dsm_code_noise_total():
    # without the hold, first-order shaped white noise of 1/12 LSB^2 has variance 2/12 over 0..f_ref/2
    f = np.linspace(1, 50e6, 200001)
    s = J.dsm_code_psd(f)
    hold = np.sinc(f / 100e6) ** 2
    assert trapz(s / hold, f) == pytest.approx(2 / 12, rel=1e-4)
    # shaped: 20 dB a decade at low offsets, nothing at dc; the hold nulls it at the reference rate
    low = J.dsm_code_psd(np.array([1e4, 1e5]))
    assert 10 * math.log10(low[1] / low[0]) == pytest.approx(20, abs=0.01)
    assert J.dsm_code_psd(np.array([100e6]))[0] < 1e-30


# ---------------------------------------------------------------- kicks

def synthetic_edges(period, count, kicks, shift_of, phases=None):
    """Rising edges of a ring of `period`, each kick (time, q) shifting the later edges by shift_of(phase, q).

    The phase is the kick's place in the cycle after the (already shifted) edge before it; `phases`, a list,
    collects them.
    """
    edges = []
    offset = 0.0
    t = 0.1e-9
    pending = list(kicks)
    for _ in range(count):
        while pending and pending[0][0] < t + offset:
            time, q = pending.pop(0)
            phase = ((time - offset - 0.1e-9) / period) % 1.0
            if phases is not None:
                phases.append(phase)
            offset += shift_of(phase, q)
        edges.append(t + offset)
        t += period
    return np.array(edges)


def test_kick_isf_recovers_a_known_isf():
    period = 1e-9

    def shift(phase, q):                                  # gamma(x) = 4e13 sin(2 pi x) rad/C
        return -4e13 * math.sin(2 * math.pi * phase) * q * period / (2 * math.pi)
    kicks = [(10.3e-9 + 3e-9 * m + ((m * 0.618) % 1) * 1e-9, 1e-15 * (-1) ** m) for m in range(20)]
    free = synthetic_edges(period, 90, [], shift)
    true_phases = []
    kicked = synthetic_edges(period, 90, kicks, shift, true_phases)
    phase, gamma = J.kick_isf(kicked, free, kicks)
    assert np.allclose(phase, true_phases, atol=1e-9)
    assert np.allclose(gamma, 4e13 * np.sin(2 * np.pi * phase), rtol=1e-6, atol=1e7)


def test_kick_sign_a_later_edge_is_a_negative_phase_shift():
    period = 1e-9
    kicks = [(10.5e-9, 1e-15), (13.5e-9, -1e-15)]
    free = synthetic_edges(period, 30, [], lambda p, q: 0)
    kicked = synthetic_edges(period, 30, kicks, lambda p, q: 2e-12 * np.sign(q))   # +q delays by 2 ps
    _, gamma = J.kick_isf(kicked, free, kicks)
    assert gamma[0] < 0 and gamma[1] < 0
    assert gamma[0] == pytest.approx(-2 * math.pi * 2e-12 / (period * 1e-15), rel=1e-9)


def test_kicks_reject_bad_runs():
    period = 1e-9
    free = synthetic_edges(period, 30, [], lambda p, q: 0)
    with pytest.raises(J.JitterError):
        J.kick_isf(free, free, [(10.5e-9, 0.0)])          # zero charge
    with pytest.raises(J.JitterError):
        J.kick_isf(free, free, [(40e-9, 1e-15)])           # after the run
    with pytest.raises(J.JitterError):
        J.kick_isf(free + 0.5e-9, free, [(10.5e-9, 1e-15)])   # not the same start
    with pytest.raises(J.JitterError):
        J.kick_isf(free, free, [(10.5e-9, 1e-15), (10.7e-9, 1e-15)])   # no settled edge between
    garbled = free.copy()
    garbled[7] = np.nan
    with pytest.raises(J.JitterError):
        J.kick_isf(garbled, free, [(10.5e-9, 1e-15)])


def test_periodic_interp_wraps_and_rejects_short_input():
    grid = np.array([0.0, 0.25, 0.95])
    values = J.periodic_interp([0.1, 0.5, 0.9], [1.0, 3.0, 5.0], grid)
    assert values[1] == pytest.approx(1.75)
    assert values[2] == pytest.approx(5.0 + (1.0 - 5.0) * 0.05 / 0.2)
    assert values[0] == pytest.approx(5.0 + (1.0 - 5.0) * 0.1 / 0.2)
    with pytest.raises(J.JitterError):
        J.periodic_interp([0.1, 0.2], [1.0, 2.0], grid)
    m = J.interp_matrix([0.1, 0.5, 0.9], grid)
    assert np.allclose(m @ np.array([1.0, 3.0, 5.0]), values)


# ---------------------------------------------------------------- readers

def write_raw(path, names, rows):
    head = ["Title: test", "Date: x", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(names), *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_device_spectra_keep_totals_and_sum_by_instance(tmp_path):
    names = ["frequency", "inoise_spectrum",
             "onoise.m.xcore.xring.xs2.xmn.msky130_fd_pr__nfet_01v8",
             "onoise.m.xcore.xring.xs2.xmn.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xcore.xring.xs2.xmn.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xcore.xdac.xrf.rbody", "onoise_r.xcore.xdac.xrf.rbody_thermal",
             "onoise_r.xcore.xdac.xrf.rhead", "onoise_spectrum"]
    rows = [[1e3, 0, 3.0, 2.0, 2.2, 1.0, 1.0, 0.5, 0], [1e6, 0, 4.0, 3.9, 0.9, 2.0, 2.0, 1.0, 0]]
    write_raw(tmp_path / "n.raw", names, rows)
    f, spectra = J.device_spectra(J.read_raw(tmp_path / "n.raw"))
    assert list(f) == [1e3, 1e6]
    assert set(spectra) == {"xcore.xring.xs2.xmn", "xcore.xdac.xrf"}
    assert np.allclose(spectra["xcore.xring.xs2.xmn"], [9.0, 16.0])      # the total, squared, parts left out
    assert np.allclose(spectra["xcore.xdac.xrf"], [1.25, 5.0])           # body + head, squared


def test_raw_reader_rejects_missing_truncated_and_garbled(tmp_path):
    with pytest.raises(J.JitterError):
        J.read_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "t.raw", ["frequency", "onoise.m.x.m1"], [[1.0, 2.0], [2.0, 3.0]])
    data = (tmp_path / "t.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-5])
    with pytest.raises(J.JitterError):
        J.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("this is not a raw file\n")
    with pytest.raises(J.JitterError):
        J.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "empty.raw", ["frequency", "inoise_spectrum"], [[1.0, 2.0], [2.0, 3.0]])
    with pytest.raises(J.JitterError):
        J.device_spectra(J.read_raw(tmp_path / "empty.raw"))


def test_ac_reader(tmp_path):
    (tmp_path / "z.txt").write_text(" frequency zr zi\n 1e5 100 -1\n 1e6 90 -10\n 1e7 50 -40\n")
    wave = J.read_ac(tmp_path / "z.txt", ["zr", "zi"])
    assert list(wave["zr"]) == [100, 90, 50]
    (tmp_path / "g.txt").write_text(" frequency zr zi\n 1e5 100 -1\n 1e6 x -10\n 1e7 50 -40\n")
    with pytest.raises(J.JitterError):
        J.read_ac(tmp_path / "g.txt", ["zr", "zi"])
    with pytest.raises(J.JitterError):
        J.read_ac(tmp_path / "z.txt", ["zq"])
    (tmp_path / "t.txt").write_text(" time zr zi\n 1 1 1\n 2 2 2\n 3 3 3\n")
    with pytest.raises(J.JitterError):
        J.read_ac(tmp_path / "t.txt", ["zr", "zi"])


def test_corner_environment_must_be_complete(tmp_path):
    with pytest.raises(J.JitterError):
        J.CornerEnv.from_env({"SIGNOFF_CORNER": "tt"})
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* h\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(J.JitterError):
        J.CornerEnv.from_env(env)                           # the cells' netlist is missing
    cells.write_text("* c\n")
    assert J.CornerEnv.from_env(env).vdd == 1.8
    with pytest.raises(J.JitterError):
        J.CornerEnv.from_env(env | {"SIGNOFF_VDD": "one"})


# ---------------------------------------------------------------- the decks' reading of the netlists

def project_netlists():
    cells = "\n".join((ROOT / "circuits" / name).read_text()
                      for name in ("mdll_mux.sp", "mdll_stage.sp", "mdll_band.sp", "mdll_ring.sp", "mdll_dac.sp"))
    return cells, (ROOT / "circuits" / "mdll_core.sp").read_text()


def test_ring_info_finds_the_loop_and_its_lines():
    info = D.ring_info(*project_netlists())
    assert len(info.nodes) == 3 and info.nodes[-1].upper() == "RING"
    assert [net.upper() for net in info.lines] == ["VCN", "VCP"]
    assert info.band_pins[0].upper() == "B0" and len(info.code_pins) == 5
    assert info.starve_devices["mdll_stage"] == {"xmnv", "xmpv"}
    text, extra_ring, extra_core = D.exposed_subckts(info)
    assert ".subckt mdll_ring_x" in text and ".subckt mdll_core_x" in text
    assert "mdll_ring_x" in next(line for line in text.splitlines() if line.lower().startswith("xring"))


def test_ring_info_follows_more_band_bits():
    cells, core = project_netlists()
    cells = cells.replace("VBN VBP B0 B1 B2 B3 RING", "VBN VBP B0 B1 B2 B3 B4 RING")
    core = core.replace("D4 B0 B1 B2 B3 EARLY DIV", "D4 B0 B1 B2 B3 B4 EARLY DIV").replace(
        "vbn vbp B0 B1 B2 B3 ring", "vbn vbp B0 B1 B2 B3 B4 ring")
    info = D.ring_info(cells, core)
    assert [pin.upper() for pin in info.band_pins] == ["B0", "B1", "B2", "B3", "B4"]
    levels = D.levels_for(info, 17, 5)
    assert (levels["B0"], levels["B4"], levels["D0"], levels["D2"]) == (1, 1, 1, 1)


def test_ring_info_rejects_a_broken_netlist():
    cells, core = project_netlists()
    with pytest.raises(D.DeckError):
        D.ring_info(cells.replace(".subckt mdll_stage", ".subckt mdll_stagex"), core)
    with pytest.raises(D.DeckError):
        D.ring_info(cells.replace("xs3 VDD VSS n2 RING VCN VCP mdll_stage", "xs3 VDD VSS n2 nx VCN VCP mdll_stage"), core)
    with pytest.raises(D.DeckError):
        D.ring_info(cells, core.replace("D4 B0", "D5 B0"))            # code pins with a gap
    with pytest.raises(D.DeckError):
        D.parse_subckts(".subckt a x y\nr1 x y 1\n")                  # no .ends


def test_kick_source_charge():
    line = D.kick_source("ik", "n1", [(1e-9, 1e-15)])
    points = [float(w) for w in line.split("pwl(")[1].rstrip(")").split()]
    t, i = np.array(points[0::2]), np.array(points[1::2])
    assert trapz(i, t) == pytest.approx(1e-15, rel=1e-9)
    with pytest.raises(D.DeckError):
        D.kick_source("ik", "n1", [(1e-9, 1e-15), (1.005e-9, 1e-15)])


def test_a_vanishing_last_step_is_run_again_once_and_nothing_else(monkeypatch, tmp_path):
    calls = []

    def fake_run(deck, folder, name, minutes=15):
        calls.append(deck)
        if len(calls) == 1 or deck == "fail twice":
            raise J.JitterError(f"ngspice on {name}.sp: doAnalyses: TRAN:  Timestep too small; time = {deck_stop[0]:.6e}, "
                                "timestep = 2.5e-23")
        return "ok"
    deck_stop = [2.4e-08]
    monkeypatch.setattr(J, "_run", fake_run)
    assert J._run_tran(lambda stop: f"deck {stop:.6e}", 2.4e-08, tmp_path, "t", log=lambda *a: None) == "ok"
    assert calls == ["deck 2.400000e-08", "deck 2.400730e-08"]
    # a failure before the stop time is a failure
    calls.clear()
    deck_stop[0] = 1.7e-08
    with pytest.raises(J.JitterError):
        J._run_tran(lambda stop: f"deck {stop:.6e}", 2.4e-08, tmp_path, "t", log=lambda *a: None)
    assert len(calls) == 1
    # and a second vanishing step too
    calls.clear()
    deck_stop[0] = 2.4e-08
    with pytest.raises(J.JitterError):
        J._run_tran(lambda stop: "fail twice", 2.4e-08, tmp_path, "t", log=lambda *a: None)


def test_kick_schedule_covers_the_cycle_and_keeps_kicks_apart():
    period = 1e-9
    by_node, ordered = J.kick_schedule(["a", "b", "c"], period, 20e-9, per_node=20, spacing=2)
    assert len(ordered) == 60 and all(len(v) == 20 for v in by_node.values())
    times = np.array([t for t, _, _ in ordered])
    assert np.all(np.diff(times) > 2.04 * period)
    assert [q > 0 for _, q, _ in ordered[:4]] == [True, False, True, False]
    for node in "abc":
        phases = np.sort([((t - 20e-9) / period) % 1 for t, _, n in ordered if n == node])
        assert np.max(np.diff(np.r_[phases, phases[0] + 1])) < 0.06
    # a ring 2% slower still leaves a settled edge between kicks (1/(spacing per_node) = 2.5 % at 20 a node)
    free = 0.1e-9 + np.arange(200) * 1.02e-9
    kicked = free.copy()
    J.kick_shifts(kicked, free, times)


# ---------------------------------------------------------------- the step rules' figures

def test_step_figures_print_both_counts_as_figures_then_hold_their_rules(capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import mdllbench as mb
    lines = []
    least = J.step_figures({"op_b27_c16": 61, "free": 58, "line_i_vcn": 60}, {"kick": 99, "free": 101}, lines.append)
    assert least == (58, 99)                 # each the least of its own runs, not of both (58) or the other's
    assert [line.split("   ")[0] for line in lines] == ["jitter_freq_steps_per_cycle_min = 58",
                                                         "jitter_isf_steps_per_cycle_min = 99"]
    # the line is mdllbench.emit's, so signoff reads it as a figure
    mb.emit("jitter_isf_steps_per_cycle_min", 99, lines[1].split("   ", 1)[1])
    assert capsys.readouterr().out == lines[1] + "\n"
    assert J.ISF_STEP_RULE == J.STEP_RULE == 50


@pytest.mark.parametrize("freq, isf", [({"op_b3_c16": 49, "free": 58}, {"kick": 99}),
                                       ({"op_b3_c16": 61}, {"kick": 99, "free": 49})])
def test_step_figures_under_a_rule_are_printed_and_fail_the_estimate(freq, isf):
    lines = []
    with pytest.raises(J.JitterError, match="fewer than the rule's 50"):
        J.step_figures(freq, isf, lines.append)
    # both figures were printed before the estimate failed (the count under its rule among them)
    assert [line.split(" = ")[0] for line in lines] == ["jitter_freq_steps_per_cycle_min",
                                                        "jitter_isf_steps_per_cycle_min"]
    assert any(line.split("   ")[0].endswith(" = 49") for line in lines)


def test_step_figures_refuse_missing_or_garbled_counts():
    for freq, isf in (({}, {"kick": 99}), ({"free": 58}, {}), ({"free": "many"}, {"kick": 99}),
                      ({"free": None}, {"kick": 99}), ({"free": 58}, {"kick": -1})):
        with pytest.raises(J.JitterError):
            J.step_figures(freq, isf, lambda *_: None)


# ---------------------------------------------------------------- the drawn ring's flat extraction

FLAT_RING = """* a drawn ring's flat extraction, as Magic names it (no hierarchy; inner nets INST_NET)
.subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
X0 n1 xmux_smx xmux_xa VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 m=2
X1 xmux_vpb vcp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8
X2 VSS vcn xs2_vn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8
X3 n2 n1 xs2_vn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2
X4 RING n2 xs3_vp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2
X5 n2 xband_m2b sky130_fd_pr__cap_mim_m3_1 l=1.65 w=1.65
X6 xband_m4a xband_bb4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4
X7 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
X8 vcp vcn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
X9 net_25_8_4_3 net_24_8_1_15 VSS sky130_fd_pr__res_high_po_0p35 l=1.15
Cw0 RING VSS 1.5f
.ends
"""


def flat_netlists(ring=FLAT_RING):
    return ring + (ROOT / "circuits" / "mdll_dac.sp").read_text(), (ROOT / "circuits" / "mdll_core.sp").read_text()


def test_ring_info_reads_the_flat_ring_through_the_schematic():
    info = D.ring_info(*flat_netlists())
    assert [net.lower() for net in info.nodes] == ["n1", "n2", "ring"]        # the schematic's loop order
    assert [net.upper() for net in info.lines] == ["VCN", "VCP"]
    assert info.stage_instances == ["xmux", "xs2", "xs3"]
    assert info.ring.body[0].startswith("X0 ")                                 # the drawn ring's own body
    assert info.device_groups == {"x0": "stage devices", "x1": "starving mirrors", "x2": "starving mirrors",
                                  "x3": "stage devices", "x4": "stage devices", "x5": "band bank",
                                  "x6": "band bank", "x7": "current generator", "x8": "current generator",
                                  "x9": "current generator"}
    text, extra_ring, _ = D.exposed_subckts(info)
    assert [net.lower() for net in extra_ring] == ["n1", "n2", "vcn", "vcp"]
    assert "Cw0 RING VSS 1.5f" in text and "X3 n2 n1 xs2_vn VSS" in text      # every element kept
    # the schematic's hierarchy still reads as before, with no device groups
    assert D.ring_info(*project_netlists()).device_groups == {}


def test_source_of_groups_the_flat_ring_by_its_nets_and_refuses_an_unknown_device():
    info = D.ring_info(*flat_netlists())
    assert J.source_of("xcore.xring.x1", info) == "starving mirrors"
    assert J.source_of("xcore.xring.x3", info) == "stage devices"
    assert J.source_of("xcore.xring.x6", info) == "band bank"
    assert J.source_of("xcore.xring.x7", info) == "current generator"
    assert J.source_of("xcore.xbias.xm1", info) == "bias"                    # the other blocks as before
    names = J._Names(info.stage_instances, info.starve_devices, info.dac_filter_resistors, info.device_groups)
    assert J.source_of("xcore.xring.x2", names) == "starving mirrors"        # as the run's record rebuilds it
    with pytest.raises(J.JitterError):
        J.source_of("xcore.xring.x99", info)
    with pytest.raises(J.JitterError):
        J.source_of("xcore.xring.xs2.xmn", info)                              # a schematic path on a flat ring


def test_ring_info_rejects_a_flat_ring_without_the_schematic_nets_or_ports():
    with pytest.raises(D.DeckError):                                          # no n2: the loop is not there
        D.ring_info(*flat_netlists(FLAT_RING.replace(" n2 ", " nz ")))
    with pytest.raises(D.DeckError):                                          # a port left out
        D.ring_info(*flat_netlists(FLAT_RING.replace("B3 B4 RING", "B3 RING")))
    with pytest.raises(D.DeckError):                                          # no schematic loop to follow
        D.ring_info(*flat_netlists(), schematic_text=FLAT_RING)
