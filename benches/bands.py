"""Transistor band bench (locked rows range_low, range_high, band_overlap).

The whole analog core in transistors at this corner: ring with its band bank and mux, DAC, bias, select
counter (counting, its SEL gated off by INJ=0), quantizer and output buffer into the serializer's load.
For every band code 0..15 and the DAC codes 0, 16 and 31 it starts the ring from its stopped state (RUN
rises at 1 ns, after an operating point in which the DAC's filter has settled) and measures the ring's
mean frequency over 4 to 16 ns. It prints:
  f_low_mhz    band 0 (the slowest) at DAC code 0
  f_high_mhz   band 15 (the fastest) at DAC code 31
  overlap_pct  least over adjacent bands of (f_max of band k - f_min of band k+1) / f_min of band k+1
and, for the datasheet, each band's frequencies and the ring's period change per DAC LSB.
It draws the tuning curves into bands.png in its run folder (make bands copies it to docs/plots).
Run: signoff sim signoff/mdll.toml bands --corner tt
"""

from __future__ import annotations

import sys

import mdllbench as mb
from mdllbench import measure

BANDS = range(16)
CODES = (0, 16, 31)
T_FROM, T_TO = 4e-9, 16e-9
T_STOP = 16.5e-9
T_MAX = 10e-12          # at least 70 steps a cycle at 1.4 GHz


def deck(corner):
    # N = 10: the counter counts, so it loads the ring as in use; its SEL is gated off by INJ = 0
    levels = dict.fromkeys(mb.CORE_INPUTS, 0) | {"en": 1, "rstb": 1, "n1": 1}
    points = [(band, code) for band in BANDS for code in CODES]
    return mb.open_loop_deck(corner, "transistor band bench", levels, points, T_STOP, T_MAX, "band",
                             ["v(xcore.ring)", "v(xcore.vctrl)"], extra_control=["option numdgt=9"])


def main():
    corner = mb.Corner.from_environment()
    mb.run_ngspice(deck(corner), corner.folder, "bands", minutes=20)
    freq, vctrl = {}, {}
    for band in BANDS:
        for code in CODES:
            wave = measure.read_wrdata(corner.folder / f"band{band}_c{code}.txt", ["v(xcore.ring)", "v(xcore.vctrl)"])
            rises = measure.crossings(wave["time"], wave["v(xcore.ring)"], corner.vdd / 2, "rise")
            freq[band, code] = measure.mean_frequency(rises, T_FROM, T_TO)
            vctrl[band, code] = float(wave["v(xcore.vctrl)"][-1])
    f_min = [freq[band, CODES[0]] for band in BANDS]
    f_max = [freq[band, CODES[-1]] for band in BANDS]
    for band in BANDS:
        print(f"band {band:2d}: " + "  ".join(f"code {code:2d} {freq[band, code] / 1e6:8.2f} MHz" for code in CODES))
    print("vctrl at codes " + ", ".join(f"{code}: {vctrl[0, code]:.4f} V" for code in CODES))
    f_low, f_high, overlap, worst = measure.band_figures(f_min, f_max)
    lsb_ps = max((1 / f_min[band] - 1 / f_max[band]) / (CODES[-1] - CODES[0]) for band in BANDS) * 1e12
    mb.emit("f_low_mhz", f_low / 1e6)
    mb.emit("f_high_mhz", f_high / 1e6)
    mb.emit("overlap_pct", overlap, f"least between bands {worst} and {worst + 1}")
    mb.emit("lsb_period_ps", lsb_ps, "largest mean ring-period change per DAC LSB over the bands")
    try:
        draw(corner, freq)
    except ImportError as error:
        print(f"note: tuning curves not drawn: {error}", file=sys.stderr)
        raise


def draw(corner, freq):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for band in BANDS:
        axes.plot(CODES, [freq[band, code] / 1e6 for code in CODES], marker="o", ms=3, lw=1, label=f"{band}" if band % 3 == 0 else None)
    axes.axhspan(800, 1000, color="0.9", zorder=0, label="800-1000 MHz")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Tuning curves, schematic, {corner.name} {corner.vdd} V {corner.temp:g} C", fontsize=9)
    axes.legend(fontsize=6, ncol=2, title="band", title_fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(corner.folder / "bands.png")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)
