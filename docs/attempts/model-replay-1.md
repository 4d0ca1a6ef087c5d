# The replay's alternation at N = 10 (attempt 1)

**Target:** the model, started as the loop bench starts, reproduces the transistor loop runs at tt, N = 8 and 10
(`signoff sim signoff/mdll.toml loop --corner tt --at nsel=8` and `nsel=10`, commit de206cc, drawn ring
extracted): the first zero crossing of the injected cycle's error, the first overshoot and the size of the
period-2 alternation, each within 25 % (The time-step model, The replay).

**What was tried:** the measured plant (The time-step model, The measured plant) with one of its figures changed at a
time, each a replay of both runs (`python3 -m model.replay --params FILE build/signoff/loop_tt_n8
build/signoff/loop_tt_n10`, the file a copy of tests/cases/model_params_tt.json with the one change). These are
diagnoses on the model, not transistor runs, and none is taken: each changes a measured figure away from its
measurement.

| plant | N = 8: first zero (ns), overshoot (ps), alternation (ps), final code | N = 10: the same |
|---|---|---|
| transistors | 254.4, -83.0, 2.5, 12.80 | 229.9, -123.0, 16.4, 14.45 |
| measured (as committed) | 245.3, -71.0, 3.5, 13.25 | 232.6, -93.7, 1.5, 14.85 |
| generator lag 18 ns + 3 ns (the design review's figures) | 243.8, -71.7, 2.1, 13.25 | 231.0, -93.1, 1.7, 14.75 |
| no generator lag | 222.0, -45.2, 3.9, 13.25 | 207.0, -51.9, 5.6, 14.80 |
| no top-bit kick | 245.1, -70.4, 3.3, 13.25 | 219.6, -73.1, 2.0, 14.80 |
| top-bit kick at its largest 8 ns after the change (18 mV) | 245.1, -70.5, 3.3, 13.25 | 224.5, -74.5, 1.4, 14.75 |
| DAC pole 40 ns (the model bench's, ring stopped) | 254.5, -73.5, 1.6, 13.15 | 240.3, -98.2, 4.7, 15.20 |
| ring 0.3 % slower | 225.1, -60.5, 1.7, 13.65 | 220.1, -97.5, 7.5, 15.15 |
| ring 0.37 % faster (the transistors' free period before the first injection at N = 10) | 265.8, -73.7, 2.3, 12.70 | 248.5, -78.6, 1.6, 14.35 |
| quantizer flip at x = -20 ps | 245.3, -83.1, 23.5, 12.85 | 232.6, -109.5, 1.4, 14.55 |
| quantizer flip at x = 0 | 245.3, -53.6, 1.4, 13.60 | 232.6, -73.9, 2.8, 15.15 |
| e(x) 5 % steeper | 245.0, -71.3, 32.1, 13.10 | 232.3, -92.9, 2.1, 14.75 |
| e(x) 10 % steeper | 244.7, -68.2, 19.1, 13.25 | 232.1, -95.7, 35.5, 14.85 |

**What it gave:** the measured plant meets the first zero crossing (3.6 and 1.2 %) and the first overshoot
(14.4 and 23.8 %) at both N, and misses the alternation at N = 10 (1.5 against 16.4 ps, 91 %). The generator's lag
makes the slow swing (without it the crossing comes 23-25 ns early and the overshoot halves); the top-bit kick
moves only N = 10's first swing. No single change brings the N = 10 alternation without breaking N = 8: an
e(x) 10 % steeper alternates at N = 10 (35 ps) but also at N = 8 (19 ps, where the transistors do not); a flip
10 ps earlier alternates at N = 8 only. The table is the injection bench's at N = 10 and is taken at N = 8 too
(the injection bench has not run at N = 8 on the drawn ring); the replay at N = 10 settles on the flip's early
side (+15 to +55 ps) while the transistors sit some 15 ps below it, where the table's slope is steepest (de/dx 2.1
between -50.8 and -11.4 ps: a map slope of -1.1, not damped). What stays to try: the injection table at N = 8
and a finer table across the flip (the injection record's 31 rows, of which the committed case holds 14); why the
two sides' codes part at cycle 26 (N = 10): from there the model's VCTRL runs 7-10 mV above the transistors' and its
free cycles some 4 ps a period faster (over cycles 27-71; within 1.5 ps before), so its error comes back up
across the flip instead of staying below it.
