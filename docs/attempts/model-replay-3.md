# The replay of the tt loop runs (attempt 3: this tree's transistor runs, and the plant measured three ways)

**Target:** as attempts 1 and 2 (the records 'The replay's alternation at N = 10', attempts 1 and 2): the model,
started as the loop bench starts (the settled preset in the logic's manual mode, the first injected reference edge
a quarter nominal period after the ring's own edge), reproduces the transistor loop runs at tt, N = 8 and 10 within
25 % on the first zero crossing of the injected cycle's error, its first overshoot and the size of the period-2
alternation over the 20 cycles before standby (model/replay.py; The time-step model, The replay).

**What changed since attempt 2:** the transistor runs. Attempts 1 and 2 replayed the runs of commit de206cc, whose
delta-sigma still had its register in the loop's path; the logic of this tree forms the DAC code from the
integrator's next value (commit 4a65497), and the model runs this tree's RTL, so the runs were made again:
`signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out build/signoff/loop_tt_n8` and the same with
nsel=10 (`--out build/signoff/loop_tt_n10`), this tree (commit d363d12: circuits and RTL those of 2016c78), tt,
1.8 V, 27 C, drawn ring extracted, side by side, one thread each: 9:31 and 10:34 wall (533 and 598 CPU s). Every
printed figure is the clean-clone CI run of 2016c78's to the digit (lock_final_error_ps 26.0052 and 72.5053,
preset_minus_final_code 2.25 and 1.85).

**What was tried** (`python3 -m model.replay [--params FILE] build/signoff/loop_tt_n8 build/signoff/loop_tt_n10`,
some 3 s for both N; model runs, not transistor runs):

| plant | N = 8: first zero (ns), overshoot (ps), alternation (ps), final code | N = 10: the same |
|---|---|---|
| transistors | 239.42, -45.18, 1.16, 12.75 | 220.20, -87.08, 6.35, 14.15 |
| A: the committed measured plant (tests/cases/model_params_tt.json: the loop flip -14.3 / -28.0 ps, DAC pole 29.0 ns, top-bit kick 18.1 mV at 14 ns, generator 17 ns after 5.5 ns, from de206cc's and 8d47505's runs) | 232.30 (3.0 %), -48.63 (7.6 %), 1.97 (70 %), 13.20 | 221.32 (0.5 %), -88.67 (1.8 %), 6.47 (1.9 %), 14.35 |
| B: A refitted on this tree's runs (scripts/plant_measured.py on loop_tt_n8 and loop_tt_n10: the loop flip -11.3 / -26.5 ps, DAC pole 29.0 ns, kick 17.7 mV at 15 ns, generator 17 ns after 5.5 ns) | 232.32 (3.0 %), -48.64 (7.7 %), 2.09 (80 %), 13.25 | 222.23 (0.9 %), -88.29 (1.4 %), 0.94 (85 %), 14.35 |
| C: the model bench's own measured plant (`MDLL_MODEL_JITTER_BESIDE=0 signoff sim signoff/mdll.toml model --corner tt --out build/signoff/model3_tt`, commit 1944884, the same in its runs at b1d2988 and 13f6330: its params_measured.json; the sweep's flip -6.6 ps at every N, DAC pole 23 ns, kick 21.5 mV at 15 ns, generator 18 ns after 4.5 ns) | 227.98 (4.8 %), -45.31 (0.3 %), 2.33 (101 %), 13.35 | 219.54 (0.3 %), -56.51 (35 %), 1.16 (82 %), 14.80 |
| D: C with this tree's loop flips (-11.3 / -26.5 ps) | 227.98 (4.8 %), -54.69 (21 %), 1.48 (28 %), 13.20 | 219.54 (0.3 %), -95.39 (9.5 %), 2.17 (66 %), 14.40 |
| B with the N = 10 flip at -28.0 ps | as B | 222.23, -88.29, 0.94, 14.35 |
| B with the N = 10 flip at -30.0 ps | as B | 222.23, -88.29, 13.10 (106 %), 14.25 |
| B with the N = 10 flip at -24.0 ps | as B | 222.23, -88.29, 22.64 (257 %), 14.40 |
| B with the N = 8 flip at -14.3 ps | 232.32, -48.64, 1.77 (53 %), 13.15 | as B |
| B with the N = 8 flip at -8.0 ps (a diagnosis: not a measured figure) | 232.32, -48.64, 1.21 (4 %), 13.35 | as B |


The same replay on the N = 8 run from the refined presets (`signoff sim signoff/mdll.toml loop --corner tt --at
nsel=8 --out build/signoff/loop3_tt_n8`, commit 13f6330: preset code 14, one lower; the transistors' first zero
crossing 9.09 ns, overshoot -39.84 ps, alternation 1.54 ps, final code 12.85): plant A 9.62 ns (5.8 %), -15.42 ps
(61 %), 10.32 ps (572 %); plant D 9.31 ns (2.3 %), -29.50 ps (26 %), 1.50 ps (2.4 %).

**What it gave:** on this tree's runs the first zero crossing (0.3-4.8 %) is met at both N by every plant, and the
first overshoot (0.3-21 %) by every plant but C at N = 10 (-56.5 against -87.1 ps, 35 %: with the sweep's flip,
where e is about 0, the loop's swing is damped more than the transistors'; attempt 2 found the same with the
injection bench's flip). The alternation is met at N = 10 by plant A only (6.47 against 6.35 ps, 1.9 %) and missed
at N = 8 by every measured plant (1.97 against 1.16 ps with A: 70 %; 1.48 ps with D, 28 %, the nearest); neither
side alternates at N = 8 (a half-step of 1-2 ps, against the 15 ps lock tolerance). So the row stays missed after three recorded attempts; the
best figure: plant A, N = 8 alternation 1.97 against 1.16 ps (70 %), every other judged figure within 7.6 %.

What the scan shows: the alternation's size is not a stable figure of the model at the 25 % level. With everything
else held, the N = 10 alternation takes 0.94, 13.1 and 22.6 ps for a loop flip of -26.5 .. -28.0, -30.0 and -24.0 ps,
and 6.47 against 0.94 ps between plants A and B, whose only differences are the loop flip by 1.5-3 ps and the kick
by 0.4 mV and 1 ns: the period-2 dither of the delta-sigma (codes 14/15) passes the injection map with a gain set
by the map's slope near the loop's operating point, and the loop's slow swing decides on which side of the flip
it settles. At N = 8 both sides settle without alternating, and the half-step of 1-2 ps reads the delta-sigma's
isolated toggles (the model's final code 13.20 against the transistors' 12.75 moves where they fall). The model
settles 0.2-0.45 LSB above the transistors' code at both N: its ring law (the tune sweeps) runs some 0.3 % slower
than the loop deck's ring (The time-step model, The loop bench's presets against the loop's settled code).
