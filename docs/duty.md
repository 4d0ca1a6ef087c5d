# Duty bench: the output duty cycle under mismatch (stretch row duty)

**The row is missed at every corner.** Its limit is 48 to 52 % for the mean plus and minus three sigma of 20
mismatch samples (statistic "3sigma"). The schematic gives 41.0-51.7 % at tt, 38.5-53.2 % at ss and 43.1-50.5 % at
ff. Even with no mismatch the CKOUT duty is only 45.3-46.7 %. The row is stretch, so signoff prints the miss and it
gates nothing.

## What the bench is

benches/duty.sp is a plain ngspice deck, bench `duty` of signoff/mdll.toml. It holds the ring (mux, stages, band
bank, current generator) with the IP's own mdll_bias and mdll_dac wired to it, as in the core and the band bench,
so no level is ideal between the blocks. The ring runs free: RUN = 1, SEL = 0 (injection off), REF held high, DAC
code 16. The band is the one nearest 1.0 GHz at code 16, found by two short probes (bands 15 and 31) and the
period's line between them. RING drives mdll_buf into the serializer's clock input, as the core's benches load
CKOUT: one kit dfxtp_1 clock pin plus 36 fF. RING also carries its other loads from the core: the counter's clock
buffer, the quantizer and 6 fF of wire. Every logic level comes through a kit buffer.

Each run starts from the stopped ring, held by an .ic at the operating point, and RUN rises at 1 ns. From 10 ns on,
the deck reads 20 whole cycles at VDD/2: the summed high times over the time from rise 1 to rise 21, for both
CKOUT and RING. It prints:

- duty_pct: the row's figure, at CKOUT.
- duty_ring_pct: the same window at RING, the buffer's input.
- duty_shift_pct: what the buffer adds.
- duty_drift_pct: the last 10 cycles' duty less the first 10's.
- freq_mhz, band and tmax_ps.

The measurement's two marked blocks are tested on known pulses by tests/test_duty_measure.py.

The largest time step is 20 ps in the duty run (50 a cycle at 1 GHz) and 40 ps in the band probes.

## Figures (schematic)

Each line below is one run of

    signoff sim signoff/mdll.toml duty --corner CORNER --samples 20 -j 2 --out build/signoff/duty_CORNER

at commit 1ca6b61, on the schematic (the transistor netlists of circuits/ with their estimated wire loads; no
extracted layout). Seeds 1-20 are signoff's. The kit's models carry mismatch only (MC_MM_SWITCH = 1, process at the
corner). The mean, sigma and extremes are read from the 20 samples' run logs. The 3-sigma ends are signoff's own
figures (spec/values.csv).

| corner | duty_pct mean | sigma | mean - 3 sigma | mean + 3 sigma | samples' range | RING duty mean (sigma) | buffer's shift mean (sigma) | freq_mhz mean (range) | bands | wall for 20 samples, 2 at a time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 46.35 | 1.78 | 41.02 | 51.68 | 44.21-49.38 | 44.69 (0.70) | +1.66 (1.47) | 986 (957-1017) | 23-31 | 394 s |
| ss (1.71 V, 125 C) | 45.87 | 2.45 | 38.53 | 53.21 | 42.30-49.89 | 45.64 (0.88) | +0.23 (2.02) | 922 (716-1006) | 29-31 | 347 s |
| ff (1.89 V, -40 C) | 46.81 | 1.23 | 43.12 | 50.50 | 45.32-48.96 | 44.98 (0.75) | +1.83 (0.88) | 999 (962-1022) | 11-19 | 591 s |

One sample is one ngspice run. With two running side by side on the shared machine, a run takes about 39 s at tt,
35 s at ss and 59 s at ff. The ff runs are slower because each of their three operating points needs gmin
stepping (about 6 s each). Of each run, reading the kit's models takes about 10 s.

**No mismatch** (`--samples 0`, same commit):

| corner | duty_pct | RING | shift | freq_mhz | band |
|---|---|---|---|---|---|
| tt | 46.04 | 44.78 | +1.26 | 975.6 | 26 |
| ss | 45.31 | 45.48 | -0.17 | 956.6 | 31 |
| ff | 46.68 | 45.04 | +1.64 | 992.6 | 15 |

At ss 125 C, band 31 at code 16 is the fastest the bench can set, and it runs below 1.0 GHz. The loop would raise
the DAC code there. Under mismatch at ss the frequency falls as low as 716 MHz, and the duty correlates with it
(-0.73 over the 20 samples).

The settling drift (the last 10 cycles against the first 10) is at most 0.29 % over all 60 samples. Reading from
10 ns is therefore settled well within the row's ±2 %.

## Time step

The duty run's largest step is the deck's parameter tmax_ps (default 20). To check it, the bench was also run with
`--at tmax_ps=5` at commit c2165f4: the same deck before its measurement was split into marked blocks, which gives
the same figures (tt nominal 46.039 at both commits, and the same 20 tt samples). The runs were:

    signoff sim signoff/mdll.toml duty --corner tt --samples 0 --at tmax_ps=5
    signoff sim signoff/mdll.toml duty --corner tt --samples 2 -j 2 --at tmax_ps=5

| tt | 20 ps | 5 ps | difference |
|---|---|---|---|
| no mismatch | 46.039 | 46.057 | +0.018 |
| seed 1 | 49.164 | 49.188 | +0.024 |
| seed 2 | 48.111 | 48.137 | +0.026 |

The 20 ps step reads 0.02-0.03 % low, a hundredth of the row's window. A 5 ps run takes about 97 s against 39 s.

## Why the duty misses

The stage delays below are at tt with no mismatch (band 26, 975.6 MHz), at VDD/2. They come from a diagnostic
run, not a bench: the deck that `signoff sim signoff/mdll.toml duty --corner tt --samples 0` wrote at commit
1ca6b61, run again by ngspice with one wrdata line added (n1, n2, RING, the buffer's middle node and CKOUT). That
run printed the same duty_pct, 46.04. ss and ff show the same pattern, with different delays.

| stage | falling output | rising output | fall - rise |
|---|---|---|---|
| mux (stage 1) | 129.5 ps | 255.7 ps | -126.2 ps |
| stage 2 | 145.5 ps | 225.0 ps | -79.5 ps |
| stage 3 | 104.6 ps | 164.8 ps | -60.2 ps |
| buffer stage 1 | 84.7 ps | 98.2 ps | -13.5 ps |
| buffer stage 2 | 103.4 ps | 104.1 ps | -0.7 ps |

**The ring (nominal offset, about -5 %).** RING's high time is the mux's fall, plus stage 2's rise, plus stage 3's
fall. Its low time is the other three delays. High less low is

    (fall - rise) of the mux - (fall - rise) of stage 2 + (fall - rise) of stage 3
    = -126.2 + 79.5 - 60.2 = -107 ps

which makes RING's duty 44.8 % at 1025 ps. Every stage pulls up more slowly than it pulls down. The mux does so
most of all, because its feedback stack pulls down through low-threshold nfets (w = 7.5) and up through standard
pfets (w = 15). Its output n1 rises in 280 ps (20-80 %) and falls in 198 ps, and n1's duty is 42.9 %. At ss and
ff, RING's high time is short by 95 and 100 ps in the same way.

**The buffer (most of the mismatch).** On its own the buffer adds only +1.3 % (tt), -0.2 % (ss) and +1.6 % (ff),
because its first stage's pull-up (p/n = 2) is slower. Under mismatch, however, its shift has a sigma of 1.47 %
at tt and 2.02 % at ss, against 0.70 % and 0.88 % for the ring. Its first stage is a near-minimum inverter
(0.42 / 0.84 um, l = 0.15), and it reads RING's slow edges (136 / 109 ps, 20-80 %). Its threshold's mismatch then
moves the two edges in opposite directions.

**Neither part alone fits the window.** A ±2 % window on three sigma needs a total sigma of at most 0.67 %. The
ring's sigma alone (0.70-0.88 %) exceeds that, even with its nominal offset removed and an ideal buffer. The design
change this calls for is in the failure note "duty: the output duty misses 48-52 % (ring pull-up, buffer
mismatch)". The circuits are unchanged in this record.
