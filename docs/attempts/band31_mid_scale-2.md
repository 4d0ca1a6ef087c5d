# band31_mid_scale, attempt 2: attempt 1 with the mux's select latch sized for its drawn wiring

Aim (as attempt 1): band 31 at DAC code 16 at least 1000 MHz at ss, -40 and 125 C, on the drawn ring, extracted,
while range_low holds (band 0 at code 0 at most 800 MHz at ff -40 C).

## What changed, and why it was needed

Attempt 1 (docs/attempts/band31_mid_scale-1.md, commit c4155f1: the stages' pfets at l=0.15) met the aim in the
band bench: f_b31_c16_mhz 1011.46 MHz at ss -40 C (`signoff sim signoff/mdll.toml bands --corner ss --at
temp=-40`, commit c4155f1, extracted). But on that drawing the injection failed: the mux's select latch, sized
for some 0.5 fF of wiring a net, carried 5-52 fF of drawn wiring, opened its window about 0.2 ns after t0 and
closed it late, and the reference at the window's centre was not injected (docs/failures/injection-drawn-latch-slow.md;
`signoff sim signoff/mdll.toml injection --corner tt --at nsel=10`, drawn ring). A ring whose injection fails is
not a design point, so the figure of attempt 1 does not stand alone.

Commit a647119 sized the latch's gates for their drawn load (circuits/mdll_mux.sp, Sizes; the start gates drawn
beside the latch's main NAND in layout/ring.py): the injection works again (-0.095 T to +0.51 T at tt, 4.4 ps short
at the flip: docs/injection.md). Its gates add some 14 um of gate width to RING (ringb n 3.36 / p 6.72, the close
gate xr n 5 / p 6) and 4 um to OUT (n1; outb n 2 / p 4), which the ring's stages must now drive.

## The run

`signoff sim signoff/mdll.toml bands --corner ss -j 2 --out build/signoff/lead_bands_ss`, commit a647119 (a scratch
worktree of it, `make layout extracted` there; the extraction's md5 b9e2eec3, the same as main's), drawn ring,
extracted; both temperatures side by side beside three other simulations, some 7 minutes of wall time.

| ss | f_b31_c16_mhz | f_high_mhz (range_high) | f_low_mhz | overlap_pct | steps_per_cycle_min |
|---|---|---|---|---|---|
| -40 C | **987.93** | 1061.5 | 292.76 | 9.0646 | 55 |
| 125 C | **995.12** | 1087.3 | 267.26 | 24.571 | 55 |

Against attempt 1 (commit c4155f1, the same bench at ss -40 C): f_b31_c16_mhz 1011.46 -> 987.93 (-2.3 %), f_high
1086.23 -> 1061.5 (-2.3 %).

## Result

Not met: 987.93 MHz at ss -40 C and 995.12 at ss 125 C, 1.2 % and 0.5 % short of 1000. range_high (code 31) holds
with 6.2 % to spare. range_low at ff -40 C on this drawing is not measured by this attempt (the clean-clone CI run
measures it at every corner). The latch's load on RING and OUT costs the 2.3 %; attempt 3 aims at it (or at the
mux's data-path pull-ups, which attempt 1's what-ifs found worth some +5.8 % at the top).
