# Duty bench: the output duty cycle under mismatch (stretch row duty)

*Commits named here that main's history does not hold (1ca6b61) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

**The row is missed at every corner.** Its limit is 48 to 52 % for the mean plus and minus three sigma of 20
mismatch samples (statistic "3sigma"). The schematic gives 41.0-51.7 % at tt, 38.5-53.2 % at ss and 43.1-50.5 % at
ff. Even with no mismatch the CKOUT duty is only 45.3-46.7 %. The row is stretch, so signoff prints the miss and it
gates nothing. On the drawn ring's extraction (every run since commit 036cd14) it is missed by more at tt: 39.96-48.90 %
(On the drawn ring, below).

## On the drawn ring

Since commit 036cd14 every run of signoff/mdll.toml simulates mdll_ring as the drawn layout's merged extraction
(build/extracted/mdll_ring.merged.spice, `make extracted`; capacitance only, the parallel fingers merged) and the other
blocks on their schematics. The deck is the same; its .ic names the mux's inner nets as the extraction does
(xring.xmux_NAME), and the run's log shows the operating point's stopped state on those nets (xring.xmux_sm at 0 V), with
no warning of an unknown node.

    signoff sim signoff/mdll.toml duty --corner tt --samples 20 -j 2 --out build/signoff/h6_duty_tt

at commit c4155f1 (the ring stages' pfets at 0.15 um, the band bank's bits 0 and 1 on larger units), the extraction of
21:16 UTC on 21 December, seeds 1-20 (signoff's), statistics from the 20 samples' run logs, the 3-sigma ends signoff's
own:

| tt (1.8 V, 27 C) | duty_pct mean | sigma | mean - 3 sigma | mean + 3 sigma | samples' range | RING duty mean (sigma) | buffer's shift mean (sigma) | freq_mhz mean (range) | bands | steps_per_cycle_min | CPU, wall for 20 samples, 2 at a time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn ring (extracted) | 44.43 | 1.49 | 39.96 | 48.90 | 41.31-47.23 | 43.01 (0.64) | +1.42 (1.28) | 964 (930-1000) | 22-27 | 55 | 792 s, 6:43 |
| schematic (clean-clone CI of 3253da9: stage pfets 0.2 um, the bank's equal units) | 46.37 | 1.78 | 41.02 | 51.73 | 44.22-49.40 | 44.72 (0.73) | +1.65 (1.45) | 979 (937-1007) | 23-31 | 55 | (under CI's load) |

The drawn ring's RING duty is 1.7 points lower than the schematic's and the buffer adds about as much as before, so
the mean falls by 1.9 points; the sigma is a little smaller (1.49 against 1.78 %), mostly the buffer's (1.28 against
1.45 %). Two things differ between the two runs, the drawn wiring (the extraction's capacitance on n1, n2, RING and the
mux's nets) and commit c4155f1's shorter stage pfets (0.15 um, stronger pull-ups), and these runs do not separate
them. The pattern of "Why the duty misses" below is not rerun on the drawn ring. ss and ff were not run on it.

## What the bench is

benches/duty.sp is a plain ngspice deck, bench `duty` of signoff/mdll.toml. It holds the ring (mux, stages, band
bank, current generator) with the IP's own mdll_bias and mdll_dac wired to it, as in the core and the band bench,
so no level is ideal between the blocks. The ring runs free: RUN = 1, SEL = 0 (injection off), REF held high, DAC
code 16. The band is the one nearest 1.0 GHz at code 16, found by two short probes (bands 31, then 15) and the
period's line between them. Each probe reads one period of RING from its first rise after 2.5 ns and runs only
until that period is complete: band 31 to 5.6 ns (two rises after 2.5 ns for a period up to 1.4 ns; the slowest
band 31 on record is 716 MHz, ss under mismatch), band 15 to 2.5 ns + 2 x 2.3 x band 31's period + 0.3 ns (band
15's period is 1.78-1.93 times band 31's at tt, 2.03-2.17 at ss in the runs below; the bound holds a ratio up to
about 2.4 at the worst phase). A probe whose run holds fewer than two rises after 2.5 ns (counted from its samples,
so that no measure runs that must fail) is run again to 12 ns from its operating point: the same run further, so
the read is the same either way. RING drives mdll_buf into the serializer's clock input, as the core's benches load
CKOUT: one kit dfxtp_1 clock pin plus 36 fF. RING also carries its other loads from the core: the counter's clock
buffer, the quantizer and 6 fF of wire. Every logic level comes through a kit buffer.

Each run starts from the stopped ring, held by an .ic at the operating point, and RUN rises at 1 ns. From 9 ns on
(10 ns before the cut below), the deck reads 20 whole cycles at VDD/2: the summed high times over the time from
rise 1 to rise 21, for both CKOUT and RING. It prints:

- duty_pct: the row's figure, at CKOUT.
- duty_ring_pct: the same window at RING, the buffer's input.
- duty_shift_pct: what the buffer adds.
- duty_drift_pct: the last 10 cycles' duty less the first 10's.
- freq_mhz, band and tmax_ps.
- steps_per_cycle_min: the run's own time points in each of the 20 cycles read (CKOUT and RING), the least.
- probe_steps_per_cycle_min: the same in each probe's read period, the least of the two probes.

Under 50 (the step rule: at least 50 time points a ring cycle where a frequency, a period or a phase is read)
either count prints no duty figure. The measurement's marked blocks (vectors, probe rises, probe read, edges) are
tested on known pulses and sines by tests/test_duty_measure.py: known duties, periods and counts (125 points in an
800 MHz period at the probes' 10 ps step, 40 at 2.5 GHz, which prints no figure), a probe run too short to read,
and missing edges.

The largest time step is 18 ps in the duty run (55 a cycle at 1 GHz) and 10 ps in the band probes (50 a cycle up
to 2 GHz). The supply's value the script needs for the band sources comes from a parameter (.csparam), not from
an operating point of its own, as it did before the cut below.

## Figures (schematic)

These are the deck of commit 1ca6b61 (the read from 10 ns, 9 ns probes); the deck as it is now reads the same
samples within 0.007 % (tt, samples 1-4: The bench's work, below). Each line below is one run of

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

The duty run's largest step is the deck's parameter tmax_ps (default 20 then, 18 now). To check it, the bench was
also run with `--at tmax_ps=5` at commit c2165f4 (not in the repository): the same deck before its measurement was split into marked blocks, which gives
the same figures (tt nominal 46.039 at both commits, and the same 20 tt samples). The runs were:

    signoff sim signoff/mdll.toml duty --corner tt --samples 0 --at tmax_ps=5
    signoff sim signoff/mdll.toml duty --corner tt --samples 2 -j 2 --at tmax_ps=5

| tt | 20 ps | 5 ps | difference |
|---|---|---|---|
| no mismatch | 46.039 | 46.057 | +0.018 |
| seed 1 | 49.164 | 49.188 | +0.024 |
| seed 2 | 48.111 | 48.137 | +0.026 |

The 20 ps step reads 0.02-0.03 % low, a hundredth of the row's window. A 5 ps run takes about 97 s against 39 s.

The step is 18 ps now. Its own error, the figure's accuracy for the cut below, was measured on the unchanged deck
(commit 106261b, run in a worktree of it) at tt, samples 1-4:

    signoff sim signoff/mdll.toml duty --corner tt --samples 4 -j 2 --out build/signoff/h2_duty_before
    signoff sim signoff/mdll.toml duty --corner tt --samples 4 -j 2 --at tmax_ps=5 --out build/signoff/h2_duty_step5_4

| tt, commit 106261b | 18 ps | 5 ps | the step's own error (5 ps less 18 ps) | steps_per_cycle_min 18 / 5 ps |
|---|---|---|---|---|
| sample 1 (band 28) | 49.2241 | 49.2398 | +0.0157 | 58 / 210 |
| sample 2 (band 29) | 48.1150 | 48.1369 | +0.0219 | 58 / 208 |
| sample 3 (band 25) | 44.2152 | 44.2265 | +0.0113 | 55 / 199 |
| sample 4 (band 29) | 49.3086 | 49.3301 | +0.0215 | 56 / 204 |

## The bench's work: the spans cut

One sample is one ngspice run: the kit's models read (some 6 s), two band probes (about 6 s of CPU each before),
the duty run (about 17 s). What was cut, with the read of 20 cycles unchanged:
- The probes' spans: each ran 9 ns; now each runs only until its read period is complete (band 31 to 5.6 ns,
  band 15 to a bound from band 31's period; What the bench is, above), with a rerun to 12 ns where a run holds
  fewer than two rises after 2.5 ns (none in the runs below). Their reads are the same: every probe frequency
  printed equals the unchanged deck's, and so does every band.
- The settling before the read: from 10 ns to 9 ns.
- The operating point that read the supply's value (one of four per sample; at ff each needs gmin stepping).

Runs at tt, the same four samples (seeds 1-4), schematic: the unchanged deck in a worktree of commit 106261b
(before) and the working tree with these changes on commit 7fd333f (after; the commits from 106261b to 7fd333f
change no circuit, no deck and no measurement: budgets, CI scripts and pages):

    signoff sim signoff/mdll.toml duty --corner tt --samples 4 -j 2 --out build/signoff/h2_duty_before   (worktree at 106261b)
    signoff sim signoff/mdll.toml duty --corner tt --samples 4 -j 2 --out build/signoff/h2_duty_after    (working tree on 7fd333f)

| tt | band | duty_pct before | after | after less before | the step's own error | within it | steps_per_cycle_min before / after | probe_steps_per_cycle_min after | time points before / after |
|---|---|---|---|---|---|---|---|---|---|
| sample 1 | 28 | 49.2241 | 49.2210 | -0.0031 | 0.0157 | yes | 58 / 58 | 89 | 3677 / 3069 |
| sample 2 | 29 | 48.1150 | 48.1216 | +0.0066 | 0.0219 | yes | 58 / 58 | 92 | 3677 / 3086 |
| sample 3 | 25 | 44.2152 | 44.2172 | +0.0020 | 0.0113 | yes | 55 / 55 | 75 | 3657 / 2983 |
| sample 4 | 29 | 49.3086 | 49.3142 | +0.0056 | 0.0215 | yes | 56 / 56 | 91 | 3661 / 3061 |

The unchanged deck does not print probe_steps_per_cycle_min; its probes had the same 10 ps step. Time points are
the rows of each run's transients (ngspice's "No. of Data Rows"): before 915 + 915 in the probes and 1826-1846 in
the duty run, after 575 + 637..720 and 1771-1791. duty_ring_pct moved by +0.002 to +0.005, freq_mhz by at most
+0.03 MHz.

CPU (user + system of the whole `signoff sim`, /usr/bin/time, ngspice included), on the shared machine:

| runs | before | after | |
|---|---|---|---|
| the two runs above, one after the other (-j 2 each; load average some 3 during the first, 7 during the second) | 165.1 s, wall 85 s | 192.3 s, wall 99 s | not comparable: the load differed |
| the same two decks side by side, -j 1 each, started together (`--out build/signoff/h2_duty_before_pair`, `h2_duty_after_pair`) | 185.0 s, wall 185 s | 158.0 s, wall 158 s | -14.6 % |

Side by side (the same load on both) the cut saves 14.6 % of a sample's CPU, 46.2 against 39.5 s a sample: 17 % of
the time points. Every figure of the side-by-side runs equals the runs above.

At ss (ss, the slowest ring), the changed deck on two samples:

    signoff sim signoff/mdll.toml duty --corner ss --samples 2 -j 2 --out build/signoff/h2_duty_ss   (working tree on 7fd333f)

| ss | probe band 31 / 15 (MHz) | band | duty_pct | duty_ring_pct | freq_mhz | steps_per_cycle_min | probe_steps_per_cycle_min | time points |
|---|---|---|---|---|---|---|---|---|
| sample 1 | 853.1 / 420.8 | 31 | 49.9188 | 47.5925 | 812.2 | 68 | 117 | 575 + 834 + 1982 |
| sample 2 | 832.3 / 384.3 | 31 | 48.2556 | 46.5255 | 790.4 | 70 | 121 | 575 + 848 + 2019 |

Both step rules met, no probe run again; 80.1 CPU s, wall 42 s for the two. The rerun of a probe was checked on a
copy of the after run's sample-1 deck, run by ngspice alone (`ngspice -b`, which gave another mismatch draw than
signoff's sample 1): with band 31's stop set to 3.0 ns the probe printed its one rise and ran again to 12 ns, and the
probe frequencies (1323.15 and 695.54 MHz), the band (25) and duty_pct (47.7357) were those of the copy with 5.6 ns. The unchanged deck was not run at ss,
and ff was not run with either.

### Tried and not taken

- The read from 8 or 7 ns. The unchanged deck's duty run, with one `wrdata` line added (CKOUT and RING; a
  diagnostic run, `--out build/signoff/h2_duty_diag`, the same four samples), read by the same definition
  (scripts/measure.py crossings, 20 cycles from the first rise after the start of the read) from each start:

  | tt, start of the read | 10 ns | 9 ns | 8 ns | 7 ns | 5 ns | 3 ns |
  |---|---|---|---|---|---|---|
  | sample 1 | 49.2210 | +0.0000 | +0.0065 | +0.0153 | +0.0443 | +0.1001 |
  | sample 2 | 48.1149 | +0.0067 | +0.0156 | +0.0273 | +0.0635 | +0.1317 |
  | sample 3 | 44.2151 | +0.0020 | +0.0043 | +0.0078 | +0.0196 | +0.0448 |
  | sample 4 | 49.3086 | +0.0057 | +0.0134 | +0.0242 | +0.0589 | +0.1233 |

  (differences against the 10 ns read; at 10 ns the Python read equals the deck's to 0.0001 but for sample 1,
  49.2210 against the deck's 49.2241: the deck's measure from a delay inside a step.) From 7 ns, samples 2 and 4
  move by more than their step's own error (0.0273 against 0.0219, 0.0242 against 0.0215). From 8 ns all four stay
  inside it, but samples 2 and 4 by only 0.006-0.008, and the read's start moves by one or two ring periods with
  the edges' phase, more at ss where the periods are longer: 9 ns was taken (every sample within a third of its
  step's error), saving 55 points a sample; 8 ns would save 55 more.
- Probes that stop themselves once their period is read (ngspice `stop when` and `resume` in the deck's script):
  `stop when time > t` fires again at every step once it holds, and a measure run before its edges exist fails
  ("out of interval"), which voids signoff's run. The probes have fixed stops with a rerun instead.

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
