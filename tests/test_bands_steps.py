"""The band bench's step rule: points a ring cycle over its read windows (measure.points_per_cycle, as the bench
calls it), its check, and the pacer's deck lines (stops, measurements and times in order)."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import bands  # noqa: E402
import mdllbench as mb  # noqa: E402


def ring(period, t_end, step, delay=0.0):
    """Time points every `step` and the rising edges of a ring of `period` on them."""
    time = np.arange(int(round(t_end / step))) * step
    rises = np.arange(delay, t_end - period, period)
    return time, rises


def test_points_per_cycle_counts_the_cycles_around_a_read_window():
    # 1 ns cycles at a 20 ps step: 50 points a cycle; at 40 ps from 20 ns: 25
    time = np.concatenate([np.arange(1000) * 20e-12, 20e-9 + np.arange(500) * 40e-12])
    rises = 0.305e-9 + np.arange(39) * 1e-9
    assert m.points_per_cycle(time, rises, 5e-9, 9e-9) == 50
    # a window ending at 20.1 ns reads the cycle from 19.305 to 20.305 ns (its interpolated count), part coarse:
    # 34 fine points (19.32..19.98 ns) and 8 coarse (20.00..20.28 ns), not 50
    assert m.points_per_cycle(time, rises, 10e-9, 20.1e-9) == 42
    assert m.points_per_cycle(time, rises, 25e-9, 30e-9) == 25      # a factor of 2 below the fine part


def test_points_per_cycle_sees_the_cycle_before_the_window():
    # the cycle that brackets the window's start is read (window_frequency interpolates in it): coarse there
    time = np.concatenate([np.arange(250) * 40e-12, 10e-9 + np.arange(1000) * 10e-12])
    rises = np.arange(0.505e-9, 19e-9, 2e-9)                         # 2 ns cycles: ..., 8.505, 10.505, 12.505 ns
    assert m.points_per_cycle(time, rises, 11e-9, 15e-9) == 200      # fine throughout: 2 ns / 10 ps
    # from 10.2 ns the cycle 8.505..10.505 ns counts: 37 coarse points (8.52..9.96 ns) and 51 fine (10.00..10.50)
    assert m.points_per_cycle(time, rises, 10.2e-9, 15e-9) == 88


def test_points_per_cycle_refuses_garbled_input():
    time, rises = ring(1e-9, 20e-9, 20e-12)
    with pytest.raises(m.MeasureError):
        m.points_per_cycle(time[::-1], rises, 2e-9, 5e-9)           # time does not rise
    with pytest.raises(m.MeasureError):
        m.points_per_cycle(time, rises[::-1], 2e-9, 5e-9)           # edges out of order
    with pytest.raises(m.MeasureError):
        m.points_per_cycle(time, rises, 5e-9, 5e-9)                 # an empty window
    with pytest.raises(m.MeasureError):
        m.points_per_cycle(time, [], 2e-9, 5e-9)                    # no edges: no cycle read
    with pytest.raises(m.MeasureError):
        m.points_per_cycle(time, rises, 30e-9, 35e-9)               # no cycle reaches the window


def test_check_steps_prints_the_least_and_fails_below_50(capsys):
    steps = {(band, code): 60 + band for band in bands.BANDS for code in bands.CODES}
    steps[31, 31] = 52
    assert bands.check_steps(steps) == (31, 31)
    assert re.search(r"^steps_per_cycle_min = 52 ", capsys.readouterr().out, flags=re.M)
    steps[30, 0] = 28
    with pytest.raises(mb.BenchError, match="band 30 at code 0"):
        bands.check_steps(steps)
    assert "steps_per_cycle_min = 28" in capsys.readouterr().out
    with pytest.raises(mb.BenchError):
        bands.check_steps({})


def test_pacer_script_stops_at_every_band_change_and_reads_the_band_before():
    lines = bands.pacer_script(1.8)
    stops = [float(line.split()[-1]) for line in lines if line.startswith("stop when time >")]
    assert stops == pytest.approx([bands.band_start(band) for band in list(bands.BANDS)[1:]])
    assert sum(line == "resume" for line in lines) == len(bands.BANDS) - 1
    assert lines.index(next(line for line in lines if line.startswith("tran "))) == 1
    # each band's period is measured from the start of the band before's second window, before its change
    for band in list(bands.BANDS)[1:]:
        meas = next(line for line in lines if line.startswith(f"meas tran pacer_t{band - 1} "))
        td = float(re.search(r"td=(\S+)", meas).group(1))
        assert td == pytest.approx(bands.windows(band - 1)[1][0])
        assert td + 2 * 3.7e-9 < bands.band_start(band)          # two edges of the slowest band before the change
    # band k's fine step covers its windows with MARGIN band k-1 periods either side
    for band in list(bands.BANDS)[1:]:
        (a, _), (_, d) = bands.windows(band)
        ton = next(line for line in lines if line.startswith("let pacer_ton") and f"{a:.6e}" in line)
        toff = next(line for line in lines if line.startswith("let pacer_toff") and f"{d:.6e}" in line)
        assert f"- {bands.MARGIN:g} * pacer_t{band - 1}" in ton and f"+ {bands.MARGIN:g} * pacer_t{band - 1}" in toff
    # band 0's: MARGIN_0 either side; the pacer starts at band 0's bound, off at the operating point
    pacer = "\n".join(bands.pacer_lines())
    (a, _), (_, d) = bands.windows(0)
    assert float(re.search(r"vpacer_on pacer_on 0 (\S+)", pacer).group(1)) == pytest.approx(a - bands.MARGIN_0)
    assert float(re.search(r"vpacer_off pacer_off 0 (\S+)", pacer).group(1)) == pytest.approx(d + bands.MARGIN_0)
    assert float(re.search(r"vpacer_f pacer_f 0 (\S+)", pacer).group(1)) == pytest.approx(bands.F0_BOUND / 1e9)
    assert re.search(r"vpacer_en pacer_en 0 pwl\(0 0 ", pacer)
    rate = float(re.search(r"i = v\(pacer_en\)\*(\S+?)\*v\(pacer_f\)", pacer).group(1))
    assert rate == pytest.approx(bands.PACER_STEP * bands.FINE_POINTS)
    assert bands.FINE_POINTS * bands.STEP_UP / 1.085 >= 54            # room for the largest band step, 8.5%
    assert pacer.count("sin(6.283185307179586*(v(pacer_phi)+") == 3


def test_windows_end_a_slowest_period_before_the_next_change():
    for band in list(bands.BANDS)[:-1]:
        (a, b), (c, d) = bands.windows(band)
        assert bands.band_start(band) < a < b == c < d
        assert bands.band_start(band + 1) - d >= 3.6e-9
    assert bands.windows(31)[1][1] < bands.T_STOP


def test_the_mid_scale_deck_holds_band_31_at_code_16_over_band_0s_slot(tmp_path):
    from types import SimpleNamespace
    netlist = tmp_path / "n.spice"    # a stand-in for the drawn ring's flat extraction (its mux nets xmux_NAME)
    netlist.write_text(".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends\n")
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27, header=Path("/h.spice"), netlist=netlist)
    lines = bands.deck(corner, bands.MID_CODE, mid=True)
    # every band bit high (band 31), static: no PWL on a band pin
    for pin in bands.BAND_PINS:
        assert f"v_{pin} {pin}_l 0 1.8" in lines
    # the code pins at 16: D4 high alone
    alters = [line for line in lines if line.startswith("alter v_d")]
    assert alters == ["alter v_d0 dc = 0", "alter v_d1 dc = 0", "alter v_d2 dc = 0", "alter v_d3 dc = 0",
                      "alter v_d4 dc = 1.8"]
    # one transient of one slot (no stops), the pacer's bound the mid deck's, its own record
    assert [line for line in lines if line.startswith("tran")] == [f"tran 5p {bands.SLOT:.4e} 0 {bands.T_MAX:.3e}"]
    assert not any(line.startswith("stop when") for line in lines)
    assert f"vpacer_f pacer_f 0 {bands.MID_BOUND / 1e9:g}" in lines
    assert any(line.startswith("wrdata mid.txt") for line in lines)
    # the code decks keep band 0's bound and the band schedule
    assert f"vpacer_f pacer_f 0 {bands.F0_BOUND / 1e9:g}" in bands.deck(corner, 0)
    assert bands.windows(0)[1][1] < bands.MID_STOP


def write_mid(folder, freq, points_per_cycle, chirp=0.0):
    """A mid-scale record: the ring a sine at freq (plus chirp, a relative rise over the record), VCTRL flat."""
    t = np.arange(0, bands.MID_STOP, 1 / (freq * points_per_cycle))
    phase = freq * (t + chirp * t ** 2 / (2 * bands.MID_STOP))
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    rows = ["time v(ring) v(vctrl)"] + [f"{a:.9e} {b:.6f} 0.8" for a, b in zip(t, ring)]
    (folder / "mid.txt").write_text("\n".join(rows) + "\n")


def test_measure_mid_reads_its_frequency_drift_and_points(tmp_path):
    from types import SimpleNamespace
    corner = SimpleNamespace(vdd=1.8, folder=tmp_path)
    write_mid(tmp_path, 1.25e9, 80)
    late, drift, steps = bands.measure_mid(corner)
    assert late == pytest.approx(1.25e9, rel=2e-3) and abs(drift) < 0.2 and steps in (79, 80, 81)
    # a ring still speeding up shows as a positive drift (the second window faster than the first)
    write_mid(tmp_path, 1.25e9, 80, chirp=0.2)
    assert bands.measure_mid(corner)[1] > 1.0
    # a record at 30 points a cycle counts 30: the step rule's check then fails it
    write_mid(tmp_path, 1.25e9, 30)
    assert bands.measure_mid(corner)[2] in (29, 30, 31)


def test_measure_mid_fails_without_its_record(tmp_path):
    from types import SimpleNamespace
    with pytest.raises(m.MeasureError):
        bands.measure_mid(SimpleNamespace(vdd=1.8, folder=tmp_path))


def test_the_odd_bands_and_band_16_settle_3_ns_longer_and_band_24_60_ns():
    # known answers: band 1 from 22 ns, band 2 from 47 ns (band 1's slot 25 ns), band 17 from 17 slots, the odd
    # bands 1..15's and band 16's 3 ns: 401 ns; band 25 from 25 slots, the odd bands 1..23, band 16 and band 24's
    # 60 ns: 649 ns; the run to 817 ns (every band's extra, and 2 ns after the last)
    assert sorted(bands.SLOW_BANDS) == sorted(list(range(1, 32, 2)) + [16])
    assert bands.band_start(0) == 0.0
    assert bands.band_start(1) == pytest.approx(22e-9)
    assert bands.band_start(2) == pytest.approx(47e-9)
    assert bands.band_start(3) == pytest.approx(69e-9)
    assert bands.band_start(16) == pytest.approx(376e-9)
    assert bands.band_start(17) == pytest.approx(401e-9)
    assert bands.band_start(25) == pytest.approx(649e-9)
    assert bands.T_STOP == pytest.approx(817e-9)
    # band 11's windows 13 ns after its change (257 ns), band 12's 10 ns after its own (282 ns)
    assert bands.windows(11) == (pytest.approx((270e-9, 274e-9)), pytest.approx((274e-9, 278e-9)))
    assert bands.windows(12)[0][0] == pytest.approx(292e-9)
    for band in bands.BANDS:
        settle = bands.windows(band)[0][0] - bands.band_start(band)
        expected = bands.SETTLE + (60e-9 if band == 24 else 3e-9 if band % 2 or band == 16 else 0.0)
        assert settle == pytest.approx(expected), band
        if band + 1 < len(bands.BANDS):
            # the spare before the next change stays 4 ns whatever the band's extra settling
            assert bands.band_start(band + 1) - bands.windows(band)[1][1] == pytest.approx(4e-9), band


def test_band_pwl_steps_each_bit_at_its_bands_starts():
    def edges(pwl):
        values = [float(word) for word in pwl[len("pwl("):-1].split()]
        points = list(zip(values[::2], values[1::2]))
        return [(t0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
    b0 = edges(bands.band_pwl(0, 1.8))
    # B0 rises at every odd band's start and falls at every even one's (a 200 ps edge after it)
    assert [t for t, _ in b0] == pytest.approx([bands.band_start(band) for band in list(bands.BANDS)[1:]])
    assert [v for _, v in b0] == [1.8 if band % 2 else 0.0 for band in list(bands.BANDS)[1:]]
    assert b0[:3] == [(pytest.approx(22e-9), 1.8), (pytest.approx(47e-9), 0.0), (pytest.approx(69e-9), 1.8)]
    # B4 once, up at band 16 (its start: 16 slots and the odd bands 1..15's extra, 376 ns)
    assert edges(bands.band_pwl(4, 1.8)) == [(pytest.approx(376e-9), 1.8)]


def op_log(code, notes, vctrl=0.69, tout=0.69):
    return (notes + f"\ncode {code} operating point: vctrl {vctrl} vbn 0.6 vbp 1.1 tout {tout} vcn 0.5\n"
            f"code {code}: transient done\n")


def test_operating_points_count_newton_gmin_and_source_stepping():
    newton = ""
    gmin = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
    source = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed")
    log = op_log(0, newton) + op_log(31, gmin) + op_log(16, source)
    assert bands.check_operating_points(log, (0, 31, 16)) == (1, 1, 1)
    # the same counts in another order: each deck's notes are its own
    log = op_log(0, source) + op_log(31, newton) + op_log(16, gmin)
    assert bands.check_operating_points(log, (0, 31, 16)) == (1, 1, 1)


def test_operating_points_refuse_the_pseudo_transient_an_off_tap_vctrl_and_a_missing_point():
    pseudo = "Warning: True gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
    with pytest.raises(bands.mb.BenchError, match="pseudo-transient"):
        bands.check_operating_points(op_log(0, "") + op_log(31, pseudo), (0, 31))
    with pytest.raises(bands.mb.BenchError, match="not a DC solution"):
        bands.check_operating_points(op_log(0, "", vctrl=0.013, tout=0.479) + op_log(31, ""), (0, 31))
    with pytest.raises(bands.mb.BenchError):
        bands.check_operating_points(op_log(0, ""), (0, 31))
    # a deck whose operating point line is missing, though its transient finished
    garbled = op_log(0, "") + "code 31: transient done\n"
    with pytest.raises(bands.mb.BenchError, match="operating points printed"):
        bands.check_operating_points(garbled, (0, 31))


def flat_corner(tmp_path):
    from types import SimpleNamespace
    netlist = tmp_path / "n.spice"    # a stand-in for the drawn ring's flat extraction (its mux nets xmux_NAME)
    netlist.write_text(".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends\n")
    return SimpleNamespace(name="ff", vdd=1.89, temp=-40, header=Path("/h.spice"), netlist=netlist)


def test_the_operating_point_is_the_transients_own_with_the_stopped_state_held(tmp_path):
    corner = flat_corner(tmp_path)
    for lines in (bands.deck(corner, 31), bands.deck(corner, 16, mid=True)):
        control = lines[lines.index(".control"):]
        # no separate op (it would solve the .ic nodes free); the .ic of the stopped state is there
        assert "op" not in control
        assert any(line.startswith(".ic ") and "v(ring)=1.89" in line and "v(xring.n1)=1.89" in line
                   for line in lines)
        # the point's levels are printed after the first transient command, from its first time point
        first_tran = next(i for i, line in enumerate(control) if line.startswith("tran "))
        echo = next(i for i, line in enumerate(control) if " operating point: " in line)
        assert first_tran < echo
        assert "let op_vctrl = v(vctrl)[0]" in control and "let op_tout = v(xdac.tout)[0]" in control
        assert not any(line.startswith(("meas", "resume", "wrdata")) for line in control[first_tran + 1:echo])
        # the levels are saved beside the probes
        save = next(line for line in control if line.startswith("save "))
        assert save.split()[1:] == ["v(ring)", "v(vctrl)", "v(vbn)", "v(vbp)", "v(xdac.tout)", "v(xring.vcn)"]


def test_the_mid_scale_deck_at_another_band_has_its_bits_bound_and_record(tmp_path):
    corner = flat_corner(tmp_path)
    lines = bands.deck(corner, 16, mid=True, band=21, bound=1.2e9, record=bands.MID1G_RECORD)
    # band 21 = 10101: B0, B2, B4 high, static
    assert [f"v_{pin} {pin}_l 0 {'1.89' if (21 >> bit) & 1 else '0'}" in lines
            for bit, pin in enumerate(bands.BAND_PINS)] == [True] * 5
    assert "vpacer_f pacer_f 0 1.2" in lines
    assert any(line.startswith("wrdata mid1g.txt") for line in lines)


def test_span_shares_are_the_span_over_the_bands_mid_frequency():
    # 900..1100 MHz: a span of 200 over a mid of 1000, 20 %; 400..440: 40 over 420, 9.524 %
    shares = bands.span_shares([900e6, 400e6], [1100e6, 440e6])
    assert shares == pytest.approx([20.0, 40 / 420 * 100])
    with pytest.raises(mb.BenchError):
        bands.span_shares([900e6, 440e6], [1100e6, 400e6])          # a band's code 31 below its code 0
    with pytest.raises(mb.BenchError):
        bands.span_shares([900e6], [1100e6, 440e6])                 # lengths differ
    with pytest.raises(mb.BenchError):
        bands.span_shares([], [])


def test_the_band_nearest_1_ghz_by_its_mid_frequency():
    f_min = [700e6, 800e6, 900e6, 1000e6]
    f_max = [800e6, 900e6, 1000e6, 1100e6]                          # mids 750, 850, 950, 1050 MHz
    assert bands.band_nearest(f_min, f_max) == 2                    # 950 and 1050 tie: the lower band
    assert bands.band_nearest(f_min, [800e6, 900e6, 1060e6, 1100e6]) == 2     # mid 980 MHz
    assert bands.band_nearest(f_min, [800e6, 900e6, 960e6, 1100e6]) == 3      # mids 930 and 1050: 1050 nearer
    assert bands.band_nearest(f_min, f_max, target=800e6) == 0                # 750 and 850 tie: the lower
    with pytest.raises(mb.BenchError):
        bands.band_nearest([], [])


def test_lsb_at_the_quantizer_is_n_minus_1_times_the_larger_half_span_step():
    # 900 / 1000 / 1100 MHz: T = 1111.11, 1000, 909.09 ps; steps 111.11 / 16 = 6.944 ps (codes 0-16) and
    # 90.909 / 15 = 6.061 ps (16-31): 9 x 6.944 = 62.5 ps, from the lower half-span
    ps, half = bands.lsb_at_quantizer(900e6, 1000e6, 1100e6)
    assert ps == pytest.approx(62.5, rel=1e-9) and half == "0-16"
    # the upper half-span larger: 950 / 1000 / 1200 MHz: 52.63 / 16 = 3.29 ps, 166.67 / 15 = 11.11 ps: 100 ps
    ps, half = bands.lsb_at_quantizer(950e6, 1000e6, 1200e6)
    assert ps == pytest.approx(9 * (1 / 1000e6 - 1 / 1200e6) / 15 * 1e12) and ps == pytest.approx(100.0)
    assert half == "16-31"
    assert bands.lsb_at_quantizer(900e6, 1000e6, 1100e6, n=8)[0] == pytest.approx(62.5 * 7 / 9)
    for garbled in ((1100e6, 1000e6, 900e6), (900e6, 1200e6, 1100e6), (0, 1000e6, 1100e6)):
        with pytest.raises(mb.BenchError):
            bands.lsb_at_quantizer(*garbled)


def test_the_top_bands_step_is_band_31_over_band_30():
    f_min = [500e6 + 10e6 * band for band in range(30)] + [1000e6, 1050e6]
    assert bands.top_step(f_min) == pytest.approx(5.0)
    assert bands.top_step([1050e6, 1000e6]) == pytest.approx(-100 / 21)      # a fall shows as negative
    with pytest.raises(mb.BenchError):
        bands.top_step([1000e6])


def test_the_step_restarts_before_every_bands_read_and_not_inside_its_fine_step(tmp_path):
    source, resistor = bands.restart_line()
    assert source.startswith("vpacer_restart pacer_restart 0 pwl(0 0 ") and resistor.startswith("rpacer_restart ")
    values = source[source.index("pwl(") + 4:-1].split()
    times, levels = [float(t) for t in values[0::2]], [float(v) for v in values[1::2]]
    assert set(levels) == {0.0}                                        # no level: the corners alone
    # one corner a band after band 0, RESTART_LEAD before its first window: band 1 at 35 - 4 = 31 ns, band 24's
    # after its 60 ns settling (637 - 4 = 633 ns)
    assert times[1:] == pytest.approx([bands.windows(band)[0][0] - bands.RESTART_LEAD for band in list(bands.BANDS)[1:]])
    assert times[1] == pytest.approx(31e-9) and times[24] == pytest.approx(633e-9)
    # each after its band's change, and before its fine step (MARGIN periods of the slowest ring, 1.5 ns, before
    # the window)
    for band in list(bands.BANDS)[1:]:
        assert bands.band_start(band) < times[band] < bands.windows(band)[0][0] - bands.MARGIN * 1.5e-9
    # in the code decks only: the mid-scale deck (one slot from the operating point) has none
    corner = flat_corner(tmp_path)
    assert source in bands.deck(corner, 0) and source not in bands.deck(corner, 16, mid=True)
