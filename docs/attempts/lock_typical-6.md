# lock_typical, attempt 6: the integrator's step-back at a slew's end, a shorter acquisition, a 1/64-LSB final step

Change (the logic only; every circuit as in attempt 5): mdll_integrator steps the code back by four of the old
steps at the sign change that ends a run of at least four samples of one sign (the loop's delay, some five to
six samples, leaves the code that many steps past the right one at a slew's end); mdll_ctrl's acquisition
takes a capture run of 4 early samples and 4 settling cycles (8 and 8 before); GAIN.gain_final resets to 2
(final step 1/64 LSB, 1/32 before). The loop bench presets the DAC one LSB above the open-loop lock code
rounded down (PRESET_OFFSET = 1, the start code the logic's own code search gives: the first code that reads
at or over the target; 2 before).

Model first (the time-step model closed by the RTL through cocotb, tests/cases/model_params_tt.json from the
model bench's block simulations at tt on commit 3b7fae6's circuits, manual mode on the bench's preset, 150
cycles): lock in 30, 31 and 35 cycles after the first window at N = 8, 9 and 10 (N = 9 then leaves 15 ps for
one cycle at a time when its delta-sigma, at a fraction of 0.04, puts single LSB pulses through the filter:
-17 ps, so the record's lock is at cycle 98), against 69 cycles and no lock at N = 8 and 10 with the logic of
attempt 5 at the same preset (2 LSB above). The model bench at tt: cold_start 9.28 us (29.9 before) and wake
0.677 us (not locked in 4 us before), both met at tt.

Transistors: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10` on copies of commit cbf18c8 with the
change (schematic, 29 minutes each, three variants side by side):
- as above, but GAIN.wake_shift 3: not locked; the last 10 cycles before standby at most 38.2 ps; final mean
  code 12.55 against the open-loop lock code 13.76.
- the same with the acquisition's boost 0: not locked; at most 24.1 ps over the last 10 cycles.
- the same as the first with the preset 2 LSB above (15): not locked; at most 46.4 ps.
Read per cycle (the first variant without boost): the ring starts 70 ps fast at code 14 (the closed loop's lock
code lies some 1.1 LSB under the open-loop one, so the preset is about 1.3 LSB fast), the first slew at 1/4 LSB
overshoots to -97 ps at cycle 20 although the step-back came at the crossing (cycle 15), and the error then swings
+30 ps (cycle 36) and -49 ps (cycle 53) before it settles near 0 by cycle 74: the transistor loop's delay is
seven to nine samples (VCTRL's settling through the DAC's tap and switch resistance is slower than the 40 ns the
model takes), so the second and third step-backs overshoot too.
A fourth variant, the step halving only at the end of a run of four samples or more (so that a short sign change
around a crossing does not halve it), run at N = 8, 9 and 10 on a copy of commit c887584: not locked; 27.1, 43.2 and
38.2 ps (N = 9 and 10 the same to the digit as without it, N = 8 worse than the 19.9 ps of the product's logic),
so it was not taken.
The product's logic of this attempt, run at every corner the lock rows name (commit c887584's logic, the same
command with `--corner` and `--at nsel=`): not locked anywhere; the last 10 cycles before standby at most 19.9,
43.2 and 38.2 ps at tt, N = 8, 9, 10; 66.9 and 31.5 ps at ss, N = 8 and 10; 39.4 and 17.6 ps at ff, N = 8 and 10.
The same runs met refloss_flag (3.18-3.70 periods) and holdover (0.32-0.98%) everywhere, and relock at ss,
N = 8 (12 cycles; 13 at ss, N = 10).
The boost 0 variant settles best, but the logic bench then misses its wake bound at N = 8 (the model's ring is
not captured within the bound after a restart), so the product keeps the boost of 2 LSB.

Learned: with one DAC LSB worth 70-75 ps at the quantizer at tt (the DAC's span is 23% of the band's frequency at
tt, set by the band overlap at ff -40 C), a bang-bang loop behind seven to nine samples of delay cannot both
slew an LSB and settle inside 15 ps within 50 cycles: its limit cycle is about the delay times the step times
75 ps, so the step must be 1/40 LSB or less, and an LSB then takes 40 cycles. A faster filter shortens the delay
but lets the first-order delta-sigma's single LSB pulses through (near-integer fractions: 27 ps with a 15 ns
filter). What it needs is a finer DAC step at tt: a DAC span that follows the ring's gain over the corners (the
span at tt 2.4 times what the overlap needs), so that an LSB is some 30 ps at the quantizer.
The step-back, the shorter acquisition and the 1/64-LSB final step stay in the product: every figure they move
moved the right way but one (the model's cold start and wake at tt met; the transistor loop's last-10-cycle error
49 to 38 ps; the logic bench on the same plant parameters 2 failures to 1: wake_n10, 164 cycles to the flag
against a bound of 116 with the old logic, passes; reference_return_low_n10 fails both ways, 103 cycles against
100 before and 130 against 110 now, the finer final step taking longer to settle the held code's error).

Next, with a model run behind it: the same model and preset (tt parameters of this attempt, manual mode, 150
cycles), with every DAC level moved halfway to mid-scale (the DAC's span, and so its LSB at the ring, halved),
locks at N = 8, 9 and 10 in 16, 30 and 42 cycles after the first window, its last 20 cycles within 3-8 ps pp
(0.4 of the span: 11, 29, 45 cycles). The DAC's span grows with temperature (docs/bands.md: 8.5-16% of the band's
frequency at tt -40 C, 18.5-26% at 125 C) while the least overlap sits at the slow bands when cold and the fast
bands when hot; a string current that falls with temperature would hold the span near its cold value at every
temperature, about half of it at 27 C.

