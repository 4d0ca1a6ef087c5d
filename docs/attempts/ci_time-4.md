# ci_time, attempt 4: a DAC decoder of fewer transistors (two switch levels), started, not taken

The bound: a clean-clone `.ci/run` green within 3600 s on 8 cores, every run inside 60 % of its budget (docs/ci.md).

## Why the DAC

Every deck of the core simulates some 780 transistors: mdll_dac 451, mdll_ring 185 (the drawn ring's merged
extraction), mdll_count 110, mdll_bias 16, mdll_tspc 13, mdll_buf 4 (counted from the clean-clone run's cells.spice
of commit 3cb9dea, the kit's buf_2 cells not counted). The DAC's one-gate-a-tap decoder (the fix of
docs/failures/dac-major-carry-dip.md) is 58 % of them: 32 per-tap NAND2 and inverters (192), 12 deglitch cells (96),
the predecoders (64), the 32 tap gates (64) and the buffers. The kit's models keep some 1 MB of model cards for each
transistor instance (docs/failures/ci-memory-jobs.md), and every instance is evaluated at every time point, so the
decoder costs every band, loop, model and agreement deck about half its memory and a large share of its CPU: the
band runs took 780-1492 CPU s in the clean-clone run of 3cb9dea against 328-635 in that of 2016c78, before the
decoder.

## The variant (branch dacdec, scripts/gen_dac.py)

Two switch levels behind the same deglitched lines: tap j (j = 4b + a) reaches its group node G_b through a
transmission gate on P_a (eight taps a line), and each of the eight group nodes reaches TOUT through one gate on Q_b;
the gates' pmos lines PN_a and QN_b from inverters w=2/4. No per-tap logic: 299 transistors against 451. The
deglitch (a line on only after two long-channel inverter delays, off at once) is unchanged, so the break before make
holds at both levels. At a code change only the eight group nodes move, by three LSB at most.

## What was run

`signoff sim signoff/mdll.toml C --corner tt` for C = dac, dacfilter, dacstep, on the branch and on main's netlist
(worktree of commit c7075bf, the same DAC as main), 17:22-17:35 UTC on 22 December beside the clean-clone CI run of
3cb9dea:

| figure (tt) | main | two levels | two levels, group lines' deglitch at l = 2 |
|---|---|---|---|
| levels, codes 0 / 15 / 31 (dac bench, mV) | 387.88 / 559.00 / 741.53 | the same | |
| ripple, dac bench (mV) | 2.086 | 1.980 | |
| 10-90 % time, dacfilter (ns) | 23.37 | 24.01 | |
| ripple k/k+1 at codes 0, 14, 30 (dacstep, mV) | 2.84, 2.21, 1.67 | 2.56, 2.01, 1.50 | the same |
| one-cycle pulse at codes 0, 14, 30 (mV) | 5.09, 4.12, 3.31 | 5.80, 5.19, 4.33 | the same |
| VCTRL 63 %, one LSB up / down (ns) | 20.00 / 20.93 | 18.30 / 24.99 | the same |
| VCTRL 63 %, 15/16 carry up / down (ns) | 20.13 / 21.25 | 9.01 / 17.45 | 13.54 / 21.54 |
| VCTRL the wrong way, largest (mV) | 0.129 | 0.216 | 0.268 |
| TOUT outside its levels, carry up (mV) | 4.80 | 10.72 | 13.55 |
| dacstep bench CPU (s) | 233.7 | 152.4 | 176.6 |

## Outcome

Not taken. The levels are the same and the ripple a little lower, the wrong-way move stays under 0.3 mV, and the
DAC's own deck takes 35 % less CPU; but the step response is no longer one response: VCTRL's 63 % spans 9.0-25.0 ns
over the four steps (20.0-21.3 on main), with TOUT overshooting by 10.7 mV at the carry up. Holding the group lines
back (their deglitch at l = 2, so that a group node reaches its new tap before its gate closes) slowed the carry up
to 13.5 ns and raised TOUT's overshoot to 13.6 mV, so the group node's own charge is not the cause; what makes the
down step slower (its first effect 5.2 ns against 3.3) was not traced. Not run: ss and ff, the band, code-step and
loop benches with this decoder, and CI's time with it. Next: trace TOUT and the group nodes through a carry and a
down step (the eight group nodes moving together, the string's taps under them), then the band runs at ff -40 C,
where band_overlap's margin is least (5.716 % against 5).
