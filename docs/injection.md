# The injection's transfer

Made by `INJECTION_PRESET=28,14 signoff sim signoff/mdll.toml injection --corner tt --at nsel=10` (make injection
finds the presets itself) at commit b62f8ed, tt
(1.8 V, 27 C), schematic: the whole core in transistors at band 28, DAC code 14 (999.8 MHz free-running), injection
on for one counter window, the reference's rising edge placed at x = t_ref - t0 over -T/2..+T/2 in 25 steps, then
6 more across the quantizer's flip. Plot: docs/plots/injection_tt.png.

| x (ps) | D (ps) | e (ps) | e - x (ps) | EARLY | injected |
|---|---|---|---|---|---|
| -501 .. -460 | 955, 913 | 2.3, 2.2 | | 1 | no (the reference was high when the window would open: the ring free-runs) |
| -419 .. -166 | 1450-1750 | | | | no: a runt, then the latch's escape restarts the ring (one stretched cycle, no stall) |
| -126 | 350 | -162 | -36 | 0 | yes |
| -85.5 | 417 | -145 | -60 | 0 | yes |
| -46.3 | 443 | -76 | -30 | 0 | yes |
| -14.4 | 459 | -15.5 | -1.1 | 0 | yes |
| -4.1 | 463 | 1.9 | 6.0 | 1 | yes |
| +38.5 | 476 | 62.9 | 24.3 | 1 | yes |
| +123.5 | 491 | 162 | 39 | 1 | yes |
| +248.7 | 501 | 298 | 49 | 1 | yes |
| +375 | 493 | 422 | 47 | 1 | yes |
| +500.6 | 459 | 514 | 13 | 1 | yes |

Figures printed: inj_x_min_pct = -12.6, inj_x_max_pct = +50.0 (the cleanly injected range, share of T),
dd_dx_max = 1.64 (over |x| <= T/4; on the late side D moves 0.15 ps a ps, the early side's short pulses make the
rest), x_flip_ps = -9.3, e_flip_ps = -6.8 (the injected cycle's static error at the quantizer's flip).

Against the design targets:
- every reference edge with |x| <= 0.4 T injected with no lost or stalled cycle: met on the late side (to +0.5 T),
  not on the early side: from -0.126 T down the ring's first pulse after the reference edge is too short for
  stage 2 (a runt), and the mux's escape restarts the ring, a stretched cycle but no stall. The early side is set by
  the ring's shortest passable pulse: T/2 + x against about two stage delays.
- |dD/dx| <= 0.3 over |x| <= T/4: met for x >= 0 (0.15), not for x < 0 (up to 1.6, the same short pulses). The
  phase map x' = x - e(x) + delta has slope 1 - de/dx = 1 - 1.7 = -0.7 at the flip: it settles, with alternating
  steps.
- |e| <= 10 ps at the x where EARLY flips: met, -6.8 ps.
