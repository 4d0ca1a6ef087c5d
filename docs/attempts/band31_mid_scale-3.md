# band31_mid_scale, attempt 3: the mux's data pfets at l=0.15

Aim: band 31 at DAC code 16 (the DAC's mid-scale) at least 1000 MHz at ss, -40 and 125 C, on the drawn ring,
extracted, while range_low holds (band 0 at code 0 at most 800 MHz at ff -40 C) and the reference still injects
cleanly. Commit a647119 sized the mux's select latch for its drawn wiring (circuits/mdll_mux.sp, Sizes): its
gates add some 14 um of gate width to RING and 4 um to OUT (n1), and the band bench on that commit's extraction
(`signoff sim signoff/mdll.toml bands --corner ss -j 2`) read f_b31_c16_mhz 987.93 MHz at ss -40 C and 995.12 MHz
at ss 125 C (f_high_mhz 1061.5 and 1087.3), 1.2 % and 0.5 % under the 1000 MHz. Attempt 1
(band31_mid_scale-1.md) had put the stages' pfets at l=0.15; its estimates on edited copies of an older
extraction gave the mux's two data pfets at l=0.15 on top of those +5.8 % at band 31.

## The change

- circuits/mdll_mux.sp: xmpa (the REF pull-up's data pfet) and xmpb (the FB pull-up's data pfet, gate on RING)
  w=15 l=0.2 -> w=15 l=0.15 (the kit's minimum), the reason in the header (Data path, Lengths); junction areas
  unchanged (they follow w). The data nfets stay l=0.2, the selects and the starve mirrors as they were, the
  latch untouched. The FB pfet is the one in the ring's loop: it drives the mux's rise (the slowest edge, three
  pfets high) and its gate is a quarter smaller on RING. The REF pfet follows so that the two inputs' pull-ups
  stay alike (its gate is on REF, not on a ring node).
- layout/ring.py: `chain` takes the end strips' width (`se`, SE unless given); the two pfet stacks are drawn
  with outer fingers of l=0.15 and end strips 0.05 um wider (SE_C = SE + 0.05), so that each pfet stack keeps
  its nfet stack's footprint (strips, pads and ends at the same x; the same rule as the stages' SE_P).

`make layout extracted` then `make layout-check ONLY=drc,lvs,pex` in a worktree of a647119 with the change: drc,
lvs and pex pass (15.4 s wall, 29.6 CPU s); the merged extraction holds xmux_vpa/ya and xmux_yb/vpb as w=7.5
l=0.15 m=2 (464 MOSFETs merged into 184, as before). docs/plots/ring_layout.png is redrawn by `make layout`.

## Measured (band bench, drawn ring extracted, worktree of a647119 with the change)

`signoff sim signoff/mdll.toml bands --corner ss -j 2 --out build/signoff/h9_bands_ss` (mdll_ring on its merged
extraction, the other cells schematics; 8 min 52 s wall, 1486 CPU s by /usr/bin/time: the bench runs its three
decks at once at each temperature, so up to six ngspice processes, one thread each):

| figure | a647119 | with the change | |
|---|---|---|---|
| f_b31_c16_mhz, ss -40 C | 987.93 | **1044.7** | +5.7 % |
| f_b31_c16_mhz, ss 125 C | 995.12 | **1057.4** | +6.3 % |
| f_high_mhz, ss -40 / 125 C | 1061.5 / 1087.3 | 1122.3 / 1156.8 | |
| f_low_mhz, ss -40 / 125 C | | 304.35 / 275.3 | |
| overlap_pct, ss -40 / 125 C | | 9.67 / 26.1 | |
| span_margin_pct, ss -40 / 125 C | | 4.85 / 21.6 | |
| steps a cycle (least), ss -40 / 125 C | | 56 / 55 | |

Operating points: at -40 C 2 of 3 by plain Newton, 1 by gmin stepping; at 125 C 3 by gmin stepping; each
checked against the DAC's tap. Settling (second window against the first): -0.082 % and -0.354 %.

`signoff sim signoff/mdll.toml bands --corner ff --at temp=-40 --out build/signoff/h9_bands_ffm40` (12 min 45 s
wall, 1278 CPU s; three ngspice processes): **the bench refused the run** ("an operating point fell back to
ngspice's pseudo-transient: refused"): the mid-scale deck's operating point (band 31, code 16, RUN = 0) failed
both gmin steppings and converged by the pseudo-transient (bands_mid.log), so the bench printed no figure
(range_low, range_high and band_overlap not measured at ff -40 C). Its pseudo-transient point read VCTRL
0.694162 V against the DAC's tap 0.693763 V (0.4 mV apart: the DC solution, but the bench refuses the method
by design, docs/failures/bands-op-dac-cold.md). The two code decks' points converged by gmin stepping (code 0
by true gmin stepping after the dynamic one failed, code 31 by dynamic gmin stepping) and their transients ran
to the end. Read from that run's code0.txt and code31.txt with the bench's own measure_points and
measure.band_figures (a short script in the scratch, not in the project; VDD 1.89 V): band 0 at code 0
**737.97 MHz** (7.8 % under the 800), band 0 at code 31 801.74, band 1 at code 0 749.25 MHz, the least overlap
7.01 % (bands 0 and 1), f_high 1995.2 MHz, at least 56 time points a cycle, the largest drift -0.044 %. These
are not the bench's figures: the bench did not print them.

The refusal is not the change's: that run's bands_mid.sp with its transient removed (the operating point alone,
the run's .spiceinit, ngspice -b, one thread, 8.4 s), once on the run's cells.spice and once with its mdll_ring
replaced by a647119's own merged extraction (`make cosim layout extracted` in a worktree of a647119), fails both
gmin steppings and takes the pseudo-transient in both: VCTRL 0.694162 V (tap 0.693763) with the change, 0.694147
V (tap 0.695519) at a647119. So the band bench at ff -40 C refuses its run at a647119 as well; the bench's
mid-scale deck (benches/bands.py) needs an operating point that converges there before range_low is read at
ff -40 C by the bench. Not run: the whole band bench at ff -40 C at a647119.

## Injection (drawn ring extracted, worktree of a647119 with the change)

`signoff sim signoff/mdll.toml injection --corner tt --at nsel=10 --out build/signoff/h9_inj_tt` (13 min 49 s
wall, 1870 CPU s; the sweep three decks at once). Presets found by the bench: band 25, DAC code 14 (lock code
14.25), free-running 1005.8 MHz (t0 21.6918 ns, T = 994.2 ps), reference lag 294.4 ps (a647119: band 26, code
15, 1001.0 MHz, docs/injection.md, The drawn ring).

| figure | a647119 | with the change |
|---|---|---|
| inj_x_min_pct | -9.46 | -9.75 |
| inj_x_max_pct | +50.98 (the sweep's end) | +51.31 (the sweep's end) |
| dd_dx_max over abs(x) <= T/4 | 1.73 | 1.445 |
| x_flip_ps | -9.73 | +11.07 |
| e_flip_ps | -4.40 | **+36.09** |

Every reference from -0.097 T to the sweep's end at +0.513 T injected with no lost or stalled cycle; from
-0.418 T to -0.142 T a runt and the escape's one stretched cycle, as at a647119; -0.489 and -0.454 T free-run.
The quantizer's flip is not resolved in this run: the coarse sweep has EARLY = 0 at -9.3 ps (e +3.3 ps) and
EARLY = 1 from +31.4 ps (e +68.9 ps), and the six points of the finer sweep all fell at +31.4 to +64.6 ps, on
the EARLY = 1 side; the bench's x_flip_ps and e_flip_ps (+11.1 and +36.1 ps) come from the two points around
the flip, 40.7 ps apart, where e changes by 65.6 ps. So |e| <= 10 ps at the flip is not shown by this run (the
printed +36.1 ps is over it); where the flip lies between -9.3 and +31.4 ps, and e there, is not measured. On
the late side the cycle is 38-69 ps longer than x (a647119: 50-69 ps from +0.075 T).

## Verdict

Band 31 at code 16 met with margin at both ss temperatures (band bench, extracted: 1044.7 and 1057.4 MHz).
range_low at ff -40 C: the band bench refused its run (the mid-scale deck's operating point), so not measured
by the bench; its code-0 deck, read by the bench's own functions, gives band 0 at code 0 at 737.97 MHz, under
800 with 7.8 % to spare. Injection at tt: the capture holds (-9.75 % to +51.31 %) and
dd_dx_max is lower (1.445 against 1.73), but the printed error at the quantizer's flip is +36.1 ps against
a647119's -4.40 ps: the flip moved from -9.7 ps to somewhere between -9.3 and +31.4 ps, and the bench's finer
sweep did not land across it, so the injected cycle's error at lock is not shown to be within 10 ps. Not met
as a whole: the injection's flip is to be resolved (a run whose finer sweep lands between -9.3 and +31.4 ps)
before the change is taken. Not run: the band bench at tt and ff 125 C, the ring, duty, loop and model benches,
the injection at ss and ff.

## Where it stands

Not taken: the circuits and layout stay those of attempt 2 (commit a647119), whose injection flip is measured
(-4.40 ps); this attempt's change (the two data pfets at l = 0.15, layout/ring.py's `chain` end strips) lives in
this record only. The band bench's refusal at ff -40 C, which this attempt found on a647119 as well, is mended in
the bench since commit 02cc7e0 (ngspice's source stepping allowed after gmin stepping; the pseudo-transient still
refused: docs/failures/bands-op-mid-ff.md). The best figure of band31_mid_scale on the drawing in the project is
attempt 2's, 987.93 MHz at ss -40 C.
