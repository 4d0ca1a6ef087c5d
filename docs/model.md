# The time-step model

*Commits named here that main's history does not hold (5fd45e6, 2efc978, 9b22ffd, 7037199) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

`model/` is a Python model of the MDLL at the reference rate, built as a plant (the analog parts,
model/plant.py) and a controller (the logic's RTL, through cocotb: model/rtl_loop.py) joined by one
interface, and closed by model/loop.py. Its parameters come from block simulations of the transistor netlists that the model bench
(benches/modelbench.py, bench `model` in signoff/mdll.toml) runs at the corner, in its own run folder, in the
same run; nothing is read from another bench or cached. Since commit 036cd14 every run of signoff/mdll.toml
simulates the ring (mdll_ring) as the drawn layout's merged extraction (build/extracted/mdll_ring.merged.spice, `make
extracted`; capacitance only) and the other blocks on their schematics: those figures are in "On the drawn ring"
below. Every other figure on this page comes from the model with parameters measured on the schematic (circuits/
with estimated wire loads), not from an extracted layout.

    signoff sim signoff/mdll.toml model --corner tt      # or: make model CORNER=tt

## The interface

The plant runs in continuous time, one ring edge at a time (model/plant.py). The controller is the logic's RTL
itself, rtl/mdll_ctrl.sv on Icarus through cocotb (model/rtl_loop.py): no copy of the logic stands in for it.

    plant.set_pins(t, dac, band, en, run, inj, nsel)   # the logic's pins from time t on
    event = plant.advance(t_stop)                      # to t_stop, or to the next DIV edge (returned)
    q = plant.early(t_ref)                             # the quantizer's decision at a REF rising edge

model/rtl_loop.py drives REF's edges (rising at k T_REF, falling half a period later, each present unless a
case stops the reference) and each DIV edge that the plant makes into the RTL, reads the pins 1 ps after every
clock edge and hands them to the plant, and gives the quantizer's decision at REF's rising edge k to the
logic's `early` input 100 ps later (mdll_tspc's clock-to-output), so the logic takes it at edge k + 1 as in
the core. A pin that changes at a DIV edge (INJ and the held code on a reference loss) acts on the ring's next
edges. The model bench runs its scenarios (cold start and wake at N = 8, 9, 10) this way, and so does the logic
bench (docs/logic.md, "The logic bench").

## The equations

| symbol | equation | parameter and where it comes from |
|---|---|---|
| V_c | the DAC's level at code c | `dac.levels`: deck `dac`, an operating point of the core at every code with the ring stopped (RUN = 0) and EN high (the DAC's hold timer passed, its isolation gate closed, the ring's VCTRL input connected: EN gates it), the counter held in reset, plus the difference to the ring running measured at codes 0, 16 and 31 in the tune sweeps (RUN = 1), interpolated over the codes |
| a, tau | v_{k+1} = V_c + (v_k - V_c) a, a = exp(-T_REF / tau); the slot's mean vbar_k = V_c + (v_k - V_c)(tau / T_REF)(1 - a) | `dac.tau`: deck `dac`, a step of code 16 to 24 with the ring stopped, from the operating point at code 16, tau = (t90 - t10) / ln 9, scaled by the slope of the levels with the ring running over the deck's own |
| f(b, v) | T = 1 / f(b, vbar), f(b, v) = f_mid[b] rho_b(v) | `ring.period_mid`: decks `sweep_c16_0` to `sweep_c16_3` (8 bands each, two at a time, each from the operating point, so that none crosses the switch of the generator's extra DAC-gain leg at band 24), the core open loop at DAC code 16 with the ring started from its stopped phase (the operating point with EN high: generator and VCTRL settled; the counter released at 0.5 ns, RUN at 1 ns, the ring's start on REF's rise at 2 ns), the bands switched in turn in one transient, each band's mean period over one whole reference period (the reference pulls the ring within its period: docs/failures/ring-reference-pull.md) from 8 ns for the first band and 6 ns after each band change (the generator's VCP1 settles in about 3 ns: docs/failures/bands-settling.md); `ring.gain_period`, `ring.tune_vctrl`: decks `sweep_c0_*`, `sweep_c31_*`, codes 0 and 31 in the slowest band, the fastest and the one nearest 900 MHz, one deck a band; rho_b is the frequency over its code-16 value, piecewise linear in VCTRL, interpolated between those bands |
| start | RUN rising with REF low (the logic raises RUN on REF's falling edge) starts the ring at REF's next rising edge, the mux starting through the reference (`START_THROUGH_REFERENCE`); RUN rising with REF high starts it at once; never before t_bias after EN | circuits/mdll_mux.sp (logic, no parameter) |
| first_edge, drift, drift_tau | the first rising edge comes first_edge + T after the start; T(t) = T_ss (1 + drift exp(-(t - t_start) / drift_tau)) | deck `start`: the ring started from its stopped phase (RUN = 0 and EN high at the operating point, the counter held in reset over it) in the band nearest 900 MHz at code 16, RUN rising with REF low; the start is REF's next rising edge; the drift fitted period by period (`fit.start_drift_periods`: ln of each period's deviation from the start run's own settled period, least squares over the periods from the first while the deviation stays over 0.1 %) |
| e, x | at the window's ring edge t0 with INJ = 1: the select latch opens open_share T before t0; a reference already high then is not injected (the ring runs free); a reference rising edge t_r after the opening and before the time-out t0 + timeout is injected: e = t0 - t_r, x = offset + (1 - strength) e, the next ring edge at t_r + x + T; with no reference edge by the time-out the ring's edge comes at the time-out, the next at t0 + timeout + T | `injection.*`: for the rows (cold_start, wake), a parameter set, not measured: full reset (strength 1), offset 0, open_share 0.17, timeout 0.5 ns (circuits/mdll_mux.sp's header at tt). The bench says so in its log. The same bench measures the injection's e(x) apart (benches/modelplant.py: The model bench's measured plant, below) and runs the scenarios on it again, printed apart |
| epsilon | the injected cycle's period error: (next ring edge) - t0 - T_REF / N | the lock criterion's figure |
| Q | Q = 1 (early) when RING is high at t_r + offset_q, RING high from each rising edge until half a period before the next (a window waiting for a late reference or its time-out keeps RING high the longer); a stopped ring rests high | `tspc.offset`: deck `tspc`, the quantizer's own bench (benches/tspc.sp: a coarse sweep and a fixed-count bisection of the D-CLK offset at which Q flips) run on this run's netlist |
| counter | mdll_count's five-bit self-correcting Johnson counter, clocked by RING, held in its reset state 11000 while RUN = 0 (`COUNTER_RESET_STATE`), so the first window after a start ends on the ring's N-th rising edge; the window is state 10000 (the next rising edge is t0); DIV = NOT q3 | circuits/mdll_count.sp (logic, no parameter) |
| band | the core takes the band bits its band bank has (B3..B0 for 16 bands); the logic's B4 is not connected | circuits/mdll_core.sp |
| t_bias | the ring starts no earlier than t_bias after EN rises | `bias.settle`: deck `dac`, EN rising (after 1 us of standby) until VBN and VBP stay within 2 mV of their final values |
| wake | EN = 0 holds VCTRL; after EN rises (after a standby) VCTRL follows the filter law plus v_held (r(t - t_en) - r_end) over the measured response r | `dac.wake_t`, `dac.wake_ratio`: deck `dac`, VCTRL over its retained level after EN rises, every 2 ns |
| the logic | the RTL itself (rtl/, Icarus through cocotb): sequencer, band search, integrator and delta-sigma, lock detector, watchdog, standby and wake, with SETTLE = 24 | rtl/ (Ferriss, "Fractional-N Synthesizer Architectures with Digital Phase Detection", sections 2.3-2.4 for the single-bit quantizer loop, 3.2-3.3 for the quantizer's gain with the DAC's LSB toggling as its dither, 5.2 for the first-order delta-sigma into a 5-bit string DAC with an RC filter) |

Lock is the transistor loop bench's own criterion, through the same function (scripts/measure.py
`lock_time`): the injected cycle's period error stays within 15 ps from that cycle to the end of the record,
at least 10 cycles. cold_start_us is the time from power-up (EN from the first slot, every node at rest)
to lock, band search included, the worst of N = 8, 9, 10, over a 30 us run; wake_us is the time from the
standby release (after 2 us of standby, 3 us after the cold start's lock) to lock, the worst N, over 4 us.
A run that does not lock prints its length as a lower bound, as the loop bench does. The log also sums up each
cold start's last 2 us (model/loop.py `settled`: the integrator's mean and range in LSB, the injected-cycle
error's range): a lock code within about 0.1 LSB of a whole code puts isolated delta-sigma toggles of some 20 ps
past the 15 ps tolerance, and the lock is then met only by chance (docs/failures/model-lock-code-fraction.md).
Each sweep and start deck ends with `rusage all`, and the bench prints each deck's time points and ngspice's
analysis seconds.

## The block simulations' time steps

The project's rule (shared notes, toolchain): at least 50 time points a ring cycle where a frequency, a
period or a phase is read, 200 where jitter (a spread of periods) is. What each deck reads:

| deck | reads | rule | step |
|---|---|---|---|
| `sweep_c16_*`, `sweep_c0_*`, `sweep_c31_*` | mean periods over a reference period | 50 | 8 ps (benches/modelbench.py TUNE_TMAX, since commit c4155f1: 60 a cycle at 2.06 GHz, band 31 at code 31, ff -40 C; 10 ps before) |
| `start` | every period from the start (the drift fit) | 50 | 8 ps (TUNE_TMAX; 10 ps before c4155f1) |
| `dac` | VCTRL, VBN, VBP: no ring cycle (the ring is stopped) | none | 0.5 ns |
| `tspc` | the flip offset (its own clock, no ring) | none | benches/tspc.sp's own |
| jitter `op_*` (model/jitter.py) | mean frequency 18-24 ns | 50 | 16 ps (55 a cycle at 1.14 GHz; at 20 ps band 28 at 1.07 GHz had 46) |
| jitter `kick`, `free` | each kick's phase shift (the ISF), from the cycle before the first kick | 50 | 10 ps (99 points a cycle at 1.007 GHz) |
| jitter `lines` | mean frequency 6-13 ns against the free run's over the same window | 50 | 10 ps |

Every tune and start deck's read windows are counted from the run's own time points (scripts/measure.py
`points_per_cycle`: the points t with r_k <= t < r_(k+1) for every cycle that overlaps a window); a deck under 50
fails the bench, and the fewest is printed as `steps_per_cycle_min` (the jitter estimate's as
`jitter_freq_steps_per_cycle_min` and `jitter_isf_steps_per_cycle_min`, model/jitter.py, which fails under them).
Only the vectors a deck writes are saved (`save` before its transient), so a deck holds a few MB of waveforms, not
every node of the core over the whole run.

No deck of this bench reads a spread of periods: jitter_ps is an estimate from the ISF and .noise, and the kicked
and free runs read each kick's phase shift, so they are held to the rule of 50. Held to 200 points a cycle anyway
(ISF_STEPS 210, 208 points a cycle at the fewest), the same run at tt gave jitter_ps 24.4822 against 24.4809 at 99
points (10 ps), the kicked and free runs costing twice as much (31900 time points each against 15900): the finer
step changes no figure (`signoff sim signoff/mdll.toml model --corner tt`, working tree of cf5610c, model).

**Tried and not taken: a step that follows each band.** The tune decks at 1/(55 f) of each deck's fastest band
(the end bands first, the code-16 groups from them), the DAC deck with a pacer (0.5 ns where read, 10 ns through
its standby) and the quantizer deck cut after its flip offset took the block decks from 76377 to 43273 time points
at tt and the run's CPU from 2398 to 2080 s (13 %, two runs side by side, load 9-19), with the code-16 periods
within 0.072 % of the 10 ps runs'. But the model's lock is a discrete event that so small a change can move a
whole lock attempt: at ss the cold start at N = 9 went from 7.06 us (10 ps decks: cold_start_us 9.41, worst N
10, met) to 29.84 us (cold_start_us 29.84, missed), and at tt the base run's parameters with every period scaled
by 1 +- 0.0003 or 1 +- 0.0007 give cold_start_us 9.40 to 9.56 and a wake at N = 10 that does not lock within 4 us
at 1 - 0.0007 (`signoff sim signoff/mdll.toml model --corner ss`, working trees of cf5610c with and without the
change). A row once met must not be lost to a time step, so the tune decks keep a fixed step (10 ps then; 8 ps since commit c4155f1, for the faster ff corner) until the model's
lock is less brittle (the plant's and the model's repairs). Found on the way, and kept in mind for any coarser
step: after a breakpoint ngspice restarts its step at a tenth of tmax and doubles it, so the time points are
b + 1.5 tmax + n tmax after each breakpoint b; at 20 ps the reference's corners 122.05 ns and 127 ns lie 1.5 + 246
steps apart, the time arrives one rounding error short of 127 ns and the step left (2.5e-23 s) is under ngspice's
smallest: the 'Timestep too small' that all four code-16 sweeps met at 20 ps.

**Tried again, and not taken (commit 2def2a6 and copies): the step, the cliff and the delta-sigma on both edges.**
The same step came back with its bound from the end bands' code-31 periods (each code-16 deck at 55 points a cycle at
a bound on its fastest band, at most 50 ps, lowered until its grid clears the deck's breakpoints), and the cliff was
looked for first, on saved parameter files in Python (no ngspice): it is neither the band search nor the
acquisition but the settled loop near a whole DAC code, where the first-order delta-sigma's LSB toggles come one at
a time and each one-period toggle kicks the injected cycle past the 15 ps tolerance
(docs/failures/model-lock-code-fraction.md, with the scans). The repair found there, the delta-sigma stepping on
both REF edges (a toggle half a period long, half the kick), made the model's cold start lock at every corner with
the new step; but the logic then missed setup in the stock flow by 3.67 ns, and with the kick's sum moved before the
registers by 2.03 ns: a code launched on REF's falling edge has half a period, less the DAC pins' 2 ns output delay
and the clock tree's 1.3 ns, to reach the pins (docs/failures/logic-dsm-kick-adder.md). The logic and the code-16
decks' fixed step (10 ps then, 8 ps since c4155f1) stay as they were; the repair needs the pins' timing for a code on both edges, which the plant's
redesign of the delta-sigma's timing takes up. The runs:

Runs (schematic blocks, model; `signoff sim signoff/mdll.toml model --corner C --out build/signoff/h3_model_C_...`;
"before": commit 106261b's model files, unchanged, in a worktree of commit 0f0d94d, whose model, rtl and benches
are 106261b's; "after": a worktree of commit 7fd333f (model, rtl and benches/modelbench.py those of 106261b; its
benches/mdllbench.py adds only the bench's closing CPU line) with this step; one run at a time, on a machine shared with other simulations, two
ngspice at a time, at tt two more for the jitter estimate; CPU from /usr/bin/time: 27 % less at ss):

| | ss before (10 ps) | ss after | tt after | ff after |
|---|---|---|---|---|
| code-16 decks' steps | 10 ps | 45.5, 35.6, 26.7, 17.2 ps (bands 0-7, 8-15, 16-23, 24-31) | 31.4, 25.5, 19.5, 13.4 ps | 20.8, 17.3, 13.6, 10.1 ps |
| code-16 decks' time points | 4 x 13619 = 54476 | 3171 + 3996 + 5259 + 7992 = 20418 | 4509 + 5473 + 7112 + 10247 = 27341 | 6652 + 7966 + 10112 + 13536 = 38266 |
| code-16 decks' wall (s) | 147 + 150 + 155 + 158 = 610 | 54 + 64 + 77 + 116 = 311 (ngspice's analysis 297 s) | 77 + 88 + 167 + 228 = 560 (545 s), beside the jitter estimate | 160 + 190 + 212 + 270 = 832 (813 s) |
| the core's block decks' time points (tune, start, dac; the quantizer deck's 87.8k points of one flip-flop aside) | 76404 | 42346 (-45 %) | 49274 (-36 % against 76409 with 10 ps, CI's counts of 4a6f983) | 60200 (-21 %) |
| steps_per_cycle_min | 94 | 60 | 59 | 55 |
| block_sim_s, block_wall_s | 929, 499 | 669, 388 | 942, 525 | 1418, 820 |
| the bench's CPU, wall | 970 s, 8:46 | 705 s, 6:49 | 1692 s, 9:09 (with the jitter estimate) | 1457 s, 14:01 |
| code-16 periods against the 10 ps run's | | +0.023 to +0.103 % (mean +0.055 %) | +0.016 to +0.080 % (mean +0.044 %) against tests/cases/model_params_tt.json | (no 10 ps run at ff) |
| cold_start_us (worst N) | 9.41 (N = 10; N = 8 7.07, N = 9 7.06) | not printed: N = 9 not locked in 30 us (cold_start_bound_us 30; N = 8 7.06, N = 10 9.22) | 9.35 (N = 10; N = 8 9.21, N = 9 8.67) | 9.60 (N = 9; N = 8 8.40, N = 10 8.56) |
| wake_us (worst N) | 1.358 (N = 8; N = 9 0.957, N = 10 1.247) | not printed: N = 9 has no lock to wake from (N = 8 1.068, N = 10 1.237) | 0.667 (N = 9; N = 8 0.587, N = 10 0.578) | 0.498 (N = 9; N = 8 0.377, N = 10 0.478) |
| jitter_ps | (tt only) | (tt only) | 24.48 | (tt only) |

At tt the 10 ps decks were not rerun: CI's clean-clone run of 4a6f983 gave cold_start_us 9.48 (N = 8 9.21, N = 9
8.73) and wake_us 0.697 (0.538, 0.687), jitter 24.48, with 13619 points in each code-16 deck, and the committed
tests/cases/model_params_tt.json gives the same cold and wake figures on the RTL of 106261b. Every parameter but
the code-16 periods is the same in both runs to 0.14 uV and 0.5 ps (the other decks' steps did not change), and the
periods' move is within the sweep's own error (it reads bands 0.3-0.45 % fast against settled single-band runs,
below). The cold start at ss, N = 9, is not: the model's lock is brittle to a 0.07 % period change when the lock
code lies near a whole DAC code, through the delta-sigma's isolated toggles, not the step
(docs/failures/model-lock-code-fraction.md, which also gives the logic's repair and its figures in the model).
The tt and ff runs met their rows (ff: not run with 10 ps here; CI's run of 4a6f983 gave cold_start_us 9.39 and
wake_us 0.488 at ff); the ss run lost cold_start for that reason. At ff the fastest group's band 31 runs at 1710 MHz
at code 16 (its bound 1805.6 MHz, 5.6 % over), so its step (10.07 ps) is about the 10 ps of before. The bounds lie
4.6-6.1 % over each group's fastest band at ff, 6.4-8.3 % at tt and 9.7-11.4 % at ss (the code-16 decks' fewest points a cycle
57 to 62 against the 55 aimed at).

With the delta-sigma on both REF edges and this step (`signoff sim signoff/mdll.toml model --corner C --out
build/signoff/lead2_model_C`, the working tree of commit 25ebd9b with rtl/mdll_dsm.sv's dual-edge register and
model/jitter.py's delta-sigma noise at two steps a period; schematic blocks, model; the three corners side by side
with a loop and a flow run; CPU the bench's own `bench cpu` line), before the flow's miss:

| corner | cold_start_us (worst N) | wake_us (worst N) | jitter_ps | steps_per_cycle_min | block_sim_s, block_wall_s | bench CPU, wall |
|---|---|---|---|---|---|---|
| ss | 9.21 (N = 10), met | 1.357 (N = 10), missed as before | (tt only) | 60 | 1069, 602 | 878 s, 10:24 |
| tt | 9.29 (N = 10), met | 0.618 (N = 9), met | 24.32 (24.48 before: the delta-sigma's part at two steps a period) | 59 | 1186, 651 | 1706 s, 11:11 (with the jitter estimate) |
| ff | 9.59 (N = 9), met | 0.528 (N = 10), met | (tt only) | 55 | 1542, 903 | 1377 s, 15:27 |

The same delta-sigma in the transistor loop at tt, N = 10 (`signoff sim signoff/mdll.toml loop --corner tt --at
nsel=10 --out build/signoff/lead2_loop_tt10`, 33.2 min, 1854 CPU s): not locked, the largest injected-cycle error
over the last 10 cycles before standby 26.89 ps (36.47 with the delta-sigma as it is), min_phase 39.13 %, refloss
3.681 cycles, holdover 0.824 %, standby 189.57 uW.

## Figures

### On the drawn ring

The bench reaches no inner net of the ring but through mdllbench.stopped_state (the stopped state's .ic, the mux's
nets named by mdllbench.mux_net after ring_flat: xmux_NAME in the extraction); the jitter estimate reads the flat
ring's loop from the schematic and groups its devices by their nets (docs/jitter.md, The drawn ring). Runs, each
`signoff sim signoff/mdll.toml model --corner tt --out build/signoff/RUN`, tt (1.8 V, 27 C), the model on block
simulations of the drawn ring's extraction and the other blocks' schematics, under `taskset -c 6,7` (two cores for
the bench's four ngspice: the block simulations two at a time and the jitter estimate's two beside them) on the
shared machine, CPU and wall from /usr/bin/time; the schematic's column is the clean-clone CI run of 3253da9 (its
spec/model/tt: 2469 CPU s, 3133 s wall under CI's load). Column C is commit c4155f1 with no model bench run of its
own: its block simulations are the model_params bench's (`signoff sim signoff/mdll.toml model_params --corner tt --out
build/signoff/h6_params2`, the same extract() as the model bench's), and the model's scenarios ran on that run's
params.json in Python (benches/modelbench.py scenarios() and figures(), in build/signoff/h6_scen_c4155f1): the
figures the model bench prints, the jitter estimate aside. By the time the estimate could run, the ring's schematic
had moved on (the mux being redrawn) and signoff refuses that extraction against it. Column B is a working tree with
the mux's select latch half redrawn, not committed: its figures are of that netlist only.

| | schematic (CI of 3253da9) | drawn ring A: h6_model_tt | drawn ring C: c4155f1 (h6_params2, its scenarios) | drawn ring B: h6_model_tt2 |
|---|---|---|---|---|
| tree | 3253da9 | d0bfccc with the band bank's bits 0 and 1 on larger units (committed as 0161d9b) and the jitter estimate's changes below | c4155f1 (the stage pfets at 0.15 um; the model's tune decks at 8 ps) | d0d6bd7 with the mux's select latch being redrawn (circuits/mdll_mux.sp and layout/ring.py uncommitted then) |
| extraction (build/extracted/mdll_ring.merged.spice) | none (schematic ring, estimated wire loads) | 20:57 UTC, 21 December (stage pfets 0.2 um) | 21:16 UTC | 21:32 UTC |
| cold_start_us (worst N) | 9.48 (N = 10; N = 8 9.21, N = 9 8.73): met | 8.73 (N = 10; N = 8 8.59, N = 9 6.85): met | 9.15 (N = 8; N = 9 8.53, N = 10 9.03): met | 9.14 (N = 10; N = 8 8.53, N = 9 8.98): met |
| wake_us (worst N) | 0.747 (N = 9; N = 8 0.538, N = 10 0.697): met | 0.707 (N = 9; N = 8 0.648, N = 10 0.628): met | 0.747 (N = 10; N = 8 0.638, N = 9 0.628): met | 0.717 (N = 9; N = 8 0.568, N = 10 0.687): met |
| jitter_ps (estimate) | 24.48: missed (at most 8) | 19.37: missed | not run (the jitter estimate is the model bench's; this extraction no longer matched the schematic when it could run) | 18.59: missed |
| lock bands and codes at the end (N = 8, 9, 10) | 24/4, 26/6, 29/3 | 24/6, 27/5, 29/5 | 20/8, 23/9, 26/4 | 21/6, 24/5, 26/7 |
| code 16: band 0, band 31 (MHz) | 466.3, 1252.9 (band 10 578.8) | 441.1, 1227.4 (band 10 548.6) | 499.7, 1431.5 | 491.1, 1397.6 (band 10 612.8) |
| ring start: first edge after the starting reference edge plus a period; drift, its decay | 283 ps; -2.19 %, 2.2 ns | 636 ps; -3.91 %, 1.5 ns | 659 ps; -3.34 %, 1.9 ns | 334 ps; -2.35 %, 2.9 ns |
| DAC pole, VCTRL back after EN, bias settle | 3.99 MHz, 374 ns, 124.8 ns | 3.94 MHz, 378 ns, 126.3 ns | 3.94 MHz, 378 ns, 126.3 ns | 3.94 MHz, 378 ns, 126.3 ns |
| steps_per_cycle_min; jitter_freq_, jitter_isf_steps_per_cycle_min | 74; 58, 99 | 76; 59, 99 | 81; - | 83; 61, 99 |
| block_sim_s, block_wall_s | 5983, 3076 (under CI's load) | 1737, 907 | 1389, 738 (two ngspice, not pinned) | 3201, 1631 |
| the bench's CPU, wall | 2469 s, 3133 s (CI) | 1758 s, 15:33 (exit 1: the jitter row missed) | model_params 1381 s, 12:24; its scenarios 33 s, 19 s | 2160 s, 27:39 (exit 1: the jitter row missed) |

On the drawn ring the rows stand as on the schematic at tt in every column: cold_start and wake met, jitter
missed. In A the ring is 2.0 to 5.4 % slower at code 16 than the schematic (bands 31 and 0: its wiring's
capacitance) with a first edge 350 ps later; c4155f1's shorter stage pfets (C) make it 13 to 17 % faster than A (bands 0 and 31). The
jitter estimate falls from 24.48 to 19.37 ps in A (18.59 in B): the current generator's part from 24.04 to 19.06 ps (the VCN line's sensitivity 2.178e13
against 2.565e13 rad/C, the operating point band 27 code 18 at 5.58 MHz a code against band 27 code 14 at 7.84),
docs/jitter.md, Results on the drawn ring. The first run, at d0bfccc with the extraction of 20:30 (the bank's equal
units; `--out build/signoff/h6_model_tt`, since emptied by A), stopped in the jitter estimate's band search (docs/failures/jitter-drawn-ring-slow-seek-band.md; its block simulations and scenarios ran,
1137 CPU s, 10:46 wall). Not run on the drawn ring: ss and ff, and the agreement bench's model side.

The parameter file of the logic bench (tests/cases/model_params_tt.json, `make model-params`) on the drawn ring:
`signoff sim signoff/mdll.toml model_params --corner tt --out build/signoff/h6_params2` at commit c4155f1 (the stage
pfets at 0.15 um; the extraction of 21:16 UTC; 1381 CPU s, 12:24 wall), then `python3 scripts/model_params.py
build/signoff/h6_params2 tests/cases/model_params_tt.json`: band 0 at code 16 499.7 MHz, band 31 1431.5 MHz, first
edge 659 ps, drift -3.34 % in 1.94 ns, DAC tau 40.4 ns, bias settle 126.3 ns. With it the logic bench (`signoff sim
signoff/mdll.toml logic --out build/signoff/h6_logic2`, 67.7 CPU s, 36 s wall) misses three cases at N = 10 in its
lock detector: logic_failures 3, logic_cases 22, reset_unknown 0 (docs/failures/model-params-drawn-ring-lockdet.md).
With the parameters of the drawn ring of d0bfccc (the extraction of 20:30, stage pfets 0.2 um; `--out
build/signoff/h6_params`, 1218 CPU s, 10:54 wall) it passed every case: logic_failures 0, logic_cases 22 (`--out
build/signoff/h6_logic`, 56.5 CPU s, 73 s wall), as with the schematic's (0 and 22 in the CI run of 3253da9).
The file committed now is that of commit a647119 (the select latch sized for its drawn wiring: `signoff sim
signoff/mdll.toml model_params --corner tt --out build/signoff/lead_params` on a worktree of a647119, 1823 s of
block simulations, 954 s wall beside three other runs, then scripts/model_params.py there): with it the logic bench
(`signoff sim signoff/mdll.toml logic --out build/signoff/lead_logic`, 39 s wall) passes every case:
logic_failures 0, logic_cases 22, reset_unknown 0.

### On the schematic

With the logic's register stages for the flow (commit 7037199: the DIV count registered, the band search's
decision and the lock detector's block decision one REF edge later; docs/flow.md), `signoff sim
signoff/mdll.toml model --corner C` gives (schematic blocks, model): at tt (commit 8c95c85's bench, not in the repository; the
logic of 7037199) cold_start_us 9.48 (N = 8 9.21, N = 9 8.73), wake_us 0.697 (0.538, 0.687), jitter_ps 24.48,
14.9 min wall with the jitter estimate beside the block simulations (27.2 min for the same figures at 7037199,
the estimate after them); at ff (commit 8c95c85, not in the repository) cold_start_us 9.39 (N = 9; N = 8 9.06, N = 10 6.67), wake_us
0.488 (N = 9; 0.377, 0.478), 12.3 min wall with four block simulations at a time. At ss, in the clean-clone
run of commit 2efc978 (`.ci/run`), cold_start_us 9.41 (N = 10; N = 8 7.07, N = 9 7.06) and wake_us 1.358
(N = 8; N = 9 0.957, N = 10 1.247): the wake is missed at ss as before (1.217 us at N = 10 with the logic
before the register stages). Every run was on the machine beside other simulations.

Runs: `signoff sim signoff/mdll.toml model --corner tt` (and `--corner ss`, `--corner ff`, each with its own
`--out`), on a copy of commit cbf18c8 with the integrator's step-back at a slew's end, the acquisition's 4 + 4
cycles and the final step 1/64 LSB (the logic of lock_typical attempt 6, docs/attempts/lock_typical-6.md);
schematic blocks, model; the three side by side with the transistor loop runs on one machine. Block
simulations 623 s (tt), 617 s (ss) and 863 s (ff) wall, two ngspice at a time; the model's own scenarios
16-20 s.

| figure | tt | ss | ff | the specification's limit |
|---|---|---|---|---|
| cold_start_us (worst N) | 9.28 (N = 10; N = 8 8.74, N = 9 8.13) | 8.62 (N = 10; 6.31, 7.07) | 10.02 (N = 8; N = 9 8.91, N = 10 9.54) | at most 20: met at every corner |
| wake_us (worst N) | 0.677 (N = 10; 0.588, 0.588) | 1.217 (N = 10; N = 8 0.837, N = 9 1.058) | 0.598 (N = 9; N = 8 0.377, N = 10 0.478) | at most 1: missed at ss |
| jitter_ps | 24.48 (estimate) | (row at tt only) | (row at tt only) | at most 8: missed |
| DAC filter pole (MHz), VCTRL back after EN (ns), bias settle (ns) | 3.99, 374, 125 | 3.42, 509, 155 | 7.20, 223, 99 | |

At ss the wake waits on the DAC: its isolation gate closes only when the RC-delayed enable passes the NAND
threshold (509 ns after EN at ss, the res_high_po high), and the held VCTRL then settles to the string's tap;
the N = 10 ring (band 31 at ss) is the last to lock. Before the step-back (commit 00a809f, the table below) the
cold start missed at tt (29.9 us) and the wake did not lock at N = 10 within 4 us.

Earlier figures:

Run: `signoff sim signoff/mdll.toml model --corner tt --out build/signoff/model_tt` at commit 00a809f (tt,
1.8 V, 27 C; parameters from block simulations of the schematic in that run; the model's controller the RTL
through cocotb). Wall time 783 s (13.1 min) on a machine shared with other runs: the block simulations
456 s wall (858 s of ngspice, two at a time: the four code-16 sweeps 126-174 s each, the six code-0/31
sweeps 18-23 s, the DAC 38 s, the quantizer 26 s, the start run 44 s), then the jitter estimate (about
320 s, two ngspice at a time) with the six RTL scenarios beside it (15 s).

| figure | tt | the specification's limit |
|---|---|---|
| cold_start_us (worst N) | 29.86 (N = 9; N = 8 8.86, N = 10 29.66): row cold_start missed | at most 20 |
| wake_us (worst N) | not printed: N = 10 did not lock within 4 us of the release (wake_bound_us = 4); N = 8 0.988, N = 9 1.478: row wake not measured | at most 1 |
| jitter_ps | 28.49 (estimate, model/jitter.py): row jitter missed | at most 8 |

Parameters of that run (the injection is the parameter set above): code 16 from 436.6 MHz (band 0) to
1197.9 MHz (band 31), band 25 nearest 900 MHz (891.4 MHz; 749.2 and 972.1 MHz at codes 0 and 31); band 0
400.3 / 463.4 MHz and band 31 1011.5 / 1301.4 MHz at codes 0 / 31; VCTRL at codes 0, 16, 31 with the ring
running 0.5523, 0.8000, 1.0238 V (LSB 15.21 mV); the DAC's levels with the ring stopped 0.5523 to 1.0238 V,
in order; the filter's time constant 39.9 ns (pole 3.99 MHz); the ring's first edge 283 ps after the
starting reference edge plus a period, its drift -3.21 % decaying in 2.1 ns; the bias settled 124.8 ns
after EN; VCTRL after a 1 us standby held within +0.23 mV, then dipping to 0.828 V on wake (from about
0.919 V) and back within 1 mV after 374 ns (docs/failures/dac-wake-ring-load.md); the quantizer's offset
+2.06 ps.

What the run shows:
- The cold starts at N = 9 and 10 meet the 15 ps criterion only in the last 14 and 34 cycles of the 30 us
  run, in bands 28 and 30 with the DAC toggling between codes 3 and 4 (3 to 5 at N = 10) and the lock flag
  high: from 20 us on every window is injected, but the injected cycle's error spans -16.7 to +12.2 ps at
  N = 9 (2.3 % of the windows past 15 ps) and -20.1 to +24.2 ps at N = 10 (5.7 %), so the criterion is met
  for good only by the record's end. N = 8 locks at 8.86 us in band 25.
- The wake at N = 10 does not meet the criterion within 4 us; N = 9's 1.48 us is past the 1 us limit.
- The code-16 sweep reads the bands some 0.3 to 0.45 % faster than settled single-band runs of the same
  band and code (band 25: 1121.9 ps against the start run's 1126.3 ps; the jitter estimate's open-loop runs
  read bands 10, 21, 25, 28 at 543.2, 752.2, 887.3, 1018.9 MHz against the sweep's 544.7, 754.6, 891.4,
  1023.1 MHz): 6 ns after a band change the generator has not quite settled.
- The earlier run at this commit's parent with the DAC deck fixed alone stopped in the start run's drift
  fit (docs/failures/model-tt-start-drift.md); the one after it in the jitter estimate
  (docs/failures/jitter-reference-held-low.md).

Earlier, with the RTL as the controller, the model bench had not been run whole. Its scenarios alone
(benches/modelbench.py `figures()`, called on the committed tt parameter file tests/cases/model_params_tt.json,
at commit 89cd67b; model, parameters from the schematic) gave no lock by the 15 ps criterion within 30 us at
N = 8, 9 or 10 (cold_start_bound_us = 30, wake_bound_us = 4; 18 s for the six scenarios): at N = 8 and 9 the
ring starts outside the injection's capture range and is never captured (docs/failures/logic-start-code-capture.md);
at N = 10 it is captured (every window after 10 us injected), but its limit cycle swings the injected cycle's
error between -21 and +18 ps
(docs/failures/logic-lockdet-limit-cycle.md). The tables below are from the earlier version (the Python copy
of the logic, the mux and counter before the restart through the reference).

Runs: `signoff sim signoff/mdll.toml model --corner tt` (with `--out build/signoff/model_tt`), the same at
ss and ff (`--out build/signoff/model_ff`), commit 5511758, schematic, model. The block simulations took
675 s (tt) and 637 s (ss); at ff the bench failed after 492 s of block simulations (below) on a machine shared with other runs (one ngspice at a time;
about 500 s at tt on a quieter machine); the model's own scenarios take about 1 s.

Parameters measured in those runs (the injection is the parameter set above at every corner):

| parameter | tt | ss | ff |
|---|---|---|---|
| band 0, code 0 / 16 / 31 (MHz) | 399.6 / 517.0 / 631.2 | 337.6 / 436.7 / 517.3 | not read (failed) |
| band 15, code 0 / 16 / 31 (MHz) | 1173.7 / 1367.8 / 1460.0 | 1096.9 / 1184.2 / 1232.1 | not read (failed) |
| gain band (nearest 900 MHz), code 0 / 16 / 31 (MHz) | band 8: 778.6 / 892.3 / 991.8 | band 11: 831.1 / 897.8 / 950.2 | not read (failed) |
| VCTRL at codes 0 / 16 / 31, ring running (V) | 0.5560 / 0.7965 / 1.0078 | 0.6460 / 0.9209 / 1.1869 | not read (failed) |
| DAC LSB (mV) | 14.58 | 17.45 | not read (failed) |
| filter tau, unloaded / loaded (ns); pole (MHz) | 43.1 / 39.0; 4.08 | 47.5 / 43.7; 3.64 | not read (failed) |
| ring start: first edge after RUN, beyond one period (ps) | 730 | 946 | not read (failed) |
| ring start drift, amplitude at RUN / decay (%, ns) | 37.7 / 3.1 | 24.6 / 4.0 | not read (failed) |
| bias start-up, EN to VBN and VBP within 2 mV (ns) | 104.8 | 127.7 | not read (failed) |
| VCTRL after a 1 us standby: back within 1 mV of its retained level (ns) | 177 | 0 | not read (failed) |
| quantizer offset, D minus CLK where Q flips (ps) | +2.06 | -1.72 | not read (failed) |

Figures (model; "lower bound" where a run did not lock, which prints the run's length):

| figure | tt | ss | ff | the specification's limit |
|---|---|---|---|---|
| cold_start_us (worst N) | 30 (lower bound: N = 9 not locked in 30 us; N = 8 6.94, N = 10 6.74) | 7.68 (N = 10; N = 8 7.59, N = 9 6.36) | none: the bench failed | at most 20 |
| wake_us (worst N) | 4 (lower bound: N = 9 has no lock to wake from; N = 8 2.01, N = 10 1.75) | 2.38 (N = 9; N = 8 2.10, N = 10 2.24) | not read (failed)F | at most 1 |
| jitter_ps | not printed: model/jitter.py is not in the project | | | at most 8 |

What the runs show:
- At ff the bench failed (exit 1, no figure): the ring's start-up drift did not decay over the first two
  reference periods after RUN (their mean periods 2.8 % and then 4.6 % over the sweep's steady period), so
  the two-window fit of `fit.start_drift` has no decaying exponential to give
  (docs/failures/model-ff-start-drift.md).
- At tt, N = 9 (band 9, code near 10.9) the loop holds phase but the delta-sigma's toggling between two
  codes moves the ring by about 9 ps a period per LSB (band 8 spans 778.6 to 991.8 MHz over 31 codes) and
  the injected cycle by up to 19 ps through the filter, past the 15 ps tolerance, so the lock criterion is
  never met to the end of the run. The ring's gain per DAC LSB is too high for the dither that the
  specification's technique uses (Ferriss, "Fractional-N Synthesizer Architectures with Digital Phase
  Detection", sections 3.2-3.3: the dither sets the quantizer's gain and adds its own phase error).
- Wake takes 1.7 to 2.4 us at every N that locks, against the specification's 1 us. After RUN the select
  counter's first window brackets the ring's second rising edge, some 2.7 to 3 ring periods after the REF
  edge that raised RUN, and every window after it lies N periods on, so no reference edge falls inside a
  window until the phase slips in; on retained codes the ring is within about 1 ps a period of its target,
  so the slip takes some 2 us, and its first injection is a large correction that the loop then settles.
  The cold start meets the same wait when the code search leaves the ring close to its target. A select counter (or a RUN release) that puts
  the first window on the reference edge would remove this wait.
- The bias settles 105 to 128 ns after EN: the logic's settle count must cover that (15 cycles here).

## What the model does not carry

- In the model bench's rows (cold_start, wake) and the logic bench, the injection's transfer is a parameter
  set (full reset, no offset, a fixed window), not measured; the transistors' late-reference delay and
  early-reference stall (docs/failures/loop-period-two.md, loop-early-reference-stall.md) are not in it. The
  model bench measures its own plant at its corner (benches/modelplant.py: the injection's e(x) at N = 10, the
  DAC pole with the ring running, the top-bit kick and the generator's lag) and prints the scenarios on it
  apart (cold_start_measured_us, wake_measured_us) with the design study, which no row reads; its quantizer flip
  is the injection sweep's, not the closed loop's (The model bench's measured plant).
- The reference's pull on the ring within a reference period (docs/failures/ring-reference-pull.md): the
  model's ring has one period a slot, the mean over a whole reference period.
- Noise of any kind (the model is noiseless; jitter_ps comes from the estimate of model/jitter.py, docs/jitter.md).
- The ring's duty cycle (RING is taken high for half a period), the counter's and quantizer's delays, the
  band switch's transient, the bias start-up's shape (the ring waits for t_bias), the DAC's droop in
  standby (measured about 0 mV at tt over 1 us, not carried), the DAC's wake after a standby shorter than
  1 us (docs/failures/dac-wake-hold-lost.md).
- The tuning curves between the three measured codes and between the three gain bands are interpolated.
- The logic's pins reach the plant at once (no cell or wire delay); the quantizer's clock-to-output is taken
  as 100 ps.

## The measured plant, and the replay of the transistor loop

The model bench's plant (above) predicts a loop that the transistors are not: on its parameter-set injection
(full reset, no offset), one DAC pole and no generator lag it locks, while no closed-loop transistor run on the
drawn ring locks. The measured plant (model/plant.py `Plant(measured=True)`) takes instead:

| figure | value (tt) | where it comes from |
|---|---|---|
| injection e(x) | 14 points, x = -94.6 .. +509.3 ps, interpolated; x below the table: not injected (the ring runs free); past its end, on its last slope, up to the window's time-out | the injection bench's table (The injection's transfer, "The drawn ring with its select latch sized for the wiring": `signoff sim signoff/mdll.toml injection --corner tt --at nsel=10`, extracted ring, T = 999.0 ps free), as committed in tests/cases/injection_table_tt_n10.json; e is taken against that run's free period (e - (T_free - T_nominal)) and added to the model's own period |
| the quantizer's flip in the loop | x = -14.3 ps at N = 8, -28.0 ps at N = 10 (interpolated over N: -21.2 ps at N = 9): EARLY = 1 for x above it at an injected window's reference edge | model/fit.py `loop_flip` on the loop runs below (N = 8) and its N = 10 twin (`--at nsel=10 --out build/signoff/loop2_tt_n10`, commit 8d47505, 720 s wall): each injected cycle placed on the table by its error less its free cycles' error, the threshold that the fewest cycles' recorded EARLY (v(early)) contradicts (3 and 4 of 73); the injection bench's own flip is -9.73 ps (x_flip_ps, kept as measured.injection.x_flip), with which the replay's overshoots read -71.0 and -93.7 ps (the records 'The replay's alternation at N = 10', attempts 1 and 2) |
| DAC filter pole, ring running | 29.0 ns | model/fit.py `dac_pole_fit` on the loop run below (N = 8): VCTRL averaged over 1.2 ns against the first-order filter of the model bench's levels at the run's own codes, 80 ns to 5 ns before the standby request, rms 1.1 mV (30.0 ns on de206cc's N = 10 run). The model bench's own DAC deck (ring stopped) reads 40.4 ns |
| top-bit kick | 18.1 mV the wrong way, its largest 14 ns after each change of bit 4 (the 15/16 carry), shape (u/14 ns) exp(1 - u/14 ns) | the same fit (18.3 mV, 14 ns on de206cc's N = 10 run; the failure note 'dac: VCTRL dips at the code 15 to 16 step in the closed loop') |
| generator lag | a 17 ns pole after a 5.5 ns delay, from VCTRL to the ring's frequency | model/fit.py `generator_lag_fit` on the same run: every free ring period (the injected cycles and their neighbours left out) against VCTRL through the lag, least squares over a grid of poles and delays (16 ns and 6.0 ns on de206cc's N = 10 run) |
| the start | the logic's manual mode on the run's preset band and code, VCTRL, the generator and the bias settled at the preset code's level, the bias-settle strap 2, the first injected reference edge a quarter nominal period after the ring's own edge | the loop bench's start (benches/loop.py): model/replay.py finds, in a probe run, the ring's first window after INJ rises and starts the ring that much earlier or later (Plant `start_shift`), as the bench's phase probe moves its reference |

These figures are the "measured" section of tests/cases/model_params_tt.json (`make plant-measured`:
scripts/plant_measured.py writes tests/cases/plant_measured_tt.json from the injection table and the N = 8 loop
run, scripts/model_params.py --measured puts it into the parameter file; a new model_params run keeps it). The
fit's run: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out build/signoff/loop2_tt_n8` at commit
8d47505 (de206cc's loop bench with v(early) probed: its injected-cycle errors are those of de206cc's run in every
cycle; tt, 1.8 V, 27 C, drawn ring extracted; 502 s wall). `make plant-measured PLANT_RUN=... PLANT_NAME=...`
remakes the file from another run that records v(early). The committed case (one injection run at tt, N = 10, and
the loop runs' fits) is what the replay, model/study.py and the logic bench read; the model bench measures its own
plant at its corner (next section). **The model bench's rows (cold_start, wake) and the logic bench run on the
parameter-set injection** (`measured` is an option of the plant; the model bench prints its scenarios on its
measured plant apart). The ring law is the model bench's, unscaled.

### The model bench's measured plant (benches/modelplant.py)

The model bench measures a plant of its own at its corner, in its own run folder, after its block simulations
(benches/modelplant.py measure_plant, two ngspice at a time; nothing read from another bench or a committed file),
and writes it with the run's parameters as params_measured.json:

- **presets**: the band and lock code at which the model's own ring law (this run's tune sweeps) and DAC levels
  reach N x 100 MHz at N = 10, by the loop bench's rule (model/study.py presets);
- **the injection's e(x)**: the injection bench's decks (benches/injection.py deck, free_running_window,
  free_cycles, classify) at that band and the lock code rounded: one run with injection off (t0, the free period,
  the reference inverter's lag), then one short transient a point, the reference's rising edge at -0.18, -0.12,
  -0.06, -0.02, +0.03, +0.15 and +0.45 of the free period from t0 (the points land some 0.03 T later: the
  reference's phase moves the ring's own edge), INJ high for that one window; then two more points inside the bracket of the
  quantizer's flip (aimed by the first round's landing offset). The table is the longest run of cleanly injected
  points about x = 0; the quantizer's flip is the injection bench's rule (injection.flip_point) on them;
- **the code deck**: the code-step bench's deck (benches/codestep.py deck: the core open loop, injection off, the
  reference stopped after the step's edge) in the same band with two steps, 14 to 15 at a REF edge, then the 15/16
  carry 100 ns later: model/fit.py dac_pole_fit gives the DAC filter's pole with the ring running and the top-bit
  kick, generator_lag_fit the generator's pole and delay from VCTRL to the ring's period.

The bench prints the sweep's table and the fits (plant_* figures) and then runs its six scenarios again on this
plant (cold_start_measured_us, wake_measured_us, or *_bound_us when not locked) and the design study (below); no
row reads them: the rows stay on the parameter-set plant. **The plant's quantizer flip is the injection sweep's**
(one injection from a free-running ring), taken at every N: the loop's flip needs a closed-loop transistor run, and
in the transistor loop runs of this tree it lies 5-18 ps lower (scripts/plant_measured.py's loop_flip on them:
-11.3 ps at N = 8, -26.5 ps at N = 10, against the sweep's -6.6 ps), where the sweep's e(x) reads some -8 and -39 ps
rather than about 0 (the transistor loops' injected cycles average -17 and -38 ps over their last 20 cycles).

Run: `MDLL_MODEL_JITTER_BESIDE=0 signoff sim signoff/mdll.toml model --corner tt --out build/signoff/model3_tt`
(this tree, commit 1944884; tt, 1.8 V, 27 C, drawn ring extracted, the other blocks schematics; the jitter estimate
after the scenarios so that at most two ngspice ran at once; 13:41 wall, 1405 CPU s from /usr/bin/time; exit 1 for
the jitter row, 21.62 ps, missed as before). The block simulations 516 CPU s (273 s wall); the measured plant's decks
284 CPU s, 167 s wall (the free run 20 s, the two first-round decks of four and three points 71 and 56 s, the two
fine points 20 and 19 s, the code deck 99 s, two at a time). Every figure below is also that of the two runs before
it, without the sweep's -0.18 T point (commit b1d2988, `--out build/signoff/model2_tt`, 13:31 wall, 1398 CPU s;
commit 13f6330, `--out build/signoff/model_tt`, 17:22 wall, 1532 CPU s on a busier machine, its design study
without the second round):

| figure (tt) | the bench's measured plant | the committed case (tests/cases/model_params_tt.json, measured) |
|---|---|---|
| presets (model law, N = 10) | band 26, lock code 14.82, the sweep at code 15 | (the injection bench's presets: band 26, code 16) |
| the sweep's free period | 999.0 ps | 999.0 ps |
| e(x) (ps at x ps) | -148.0 at -89.2, -39.7 at -26.9, -11.6 at -13.3, +14.5 at +0.2, +38.1 at +13.6, +110.1 at +63.0, +250.6 at +182.9, +527.8 at +460.1 (8 points, every one cleanly injected) | 14 points, -94.6 .. +509.3 ps |
| the slope near the flip | de/dx 1.93 between -13.3 and +0.2 ps (the map's slope -0.93) | de/dx 1.85-2.13 between -50.8 and +1.0 ps |
| the quantizer's flip, e there | x = -6.6 ps, e = +1.5 ps (plant_x_flip_ps, plant_e_flip_ps) | the sweep's -9.73 ps; the loop's -14.3 / -28.0 ps at N = 8 / 10 |
| the capture's early edge | between -15.4 % of T (not injected cleanly) and -8.9 % (the table's first point) | -9.5 % of T cleanly injected |
| DAC pole, ring running | 23 ns (the ring-stopped DAC deck: 40.4 ns) | 29.0 ns (the N = 8 loop run's fit) |
| top-bit kick | 21.5 mV at 15 ns (rms 0.81 mV) | 18.1 mV at 14 ns |
| generator lag | an 18 ns pole after 4.5 ns (rms 0.11 ps) | 17 ns after 5.5 ns |

On it, the scenarios (the same run): cold start locked at 9.48, 9.07 and 8.36 us at N = 8, 9, 10
(cold_start_measured_us 9.48, worst N 8; the parameter-set plant's cold_start_us 9.41) and wake 0.647, 0.528 and
0.668 us (wake_measured_us 0.668; wake_us 0.558): with the sweep's flip, where e is about 0, the cold start locks
as the design study's targets say it should (What lock needs on the plant). With the loop's flips of this tree's
transistor runs put into the same parameter file (-11.3 / -26.5 ps; a model run, `model/study.py cold_start` on
it, 8 s) it locks at N = 8 only, at 29.57 us, and not within 30 us at N = 9 and 10: the measured plant's cold
start as the transistors' loop runs it does not lock.

### The design study on the measured plant (the model bench)

The bench then runs, on the same params_measured.json, eight fixed-seed starts at N = 8, 9, 10 for each candidate
(benches/modelbench.py design_study, model/study.py starts: the loop bench's start, the logic's manual mode on the
model's presets plus -1, 0 or +1 LSB, the first injected reference edge at -0.05 .. +0.45 of the nominal period
after the ring's own edge, 60 cycles; locked: within 15 ps from at most 50 cycles after the first injection, and
the last 10 cycles' worst error at most 10 ps). The candidates: the logic's gear (GAIN.gain_final, a register
write before the loop closes; reset value 2), its acquisition offset (ACODE.boost; reset value 2), the DAC filter's
pole at 0.6 and 1.5 of the measured one, then the best change of the logic with each filter. The integrator's
step-back at a slew's end (rtl/mdll_integrator.sv JUMP_SHIFT) is a localparam that no register or parameter
reaches, so the model can't choose it; a parameter of mdll_ctrl passed down to it would let the study set it
(the cocotb runner's build parameters). The same run:

| candidate | locked starts, N = 8, 9, 10 (of 8 each) | worst last-10-cycle error, N = 8, 9, 10 (ps) |
|---|---|---|
| the logic's reset values (gain_final 2, boost 2), the measured DAC pole 23 ns | 3, 0, 0 | 13.2, 18.5, 64.0 |
| gain_final 1 | 3, 0, 0 | 13.2, 18.5, 64.0 |
| gain_final 3 | 3, 0, 0 | 14.2, 18.9, 64.0 |
| **boost 0** (the choice printed: plant_design_locked 15) | 3, 5, 7 | 12.4, 514.4, 79.2 |
| boost 1 | 3, 2, 0 | 15.1, 17.1, 87.5 |
| DAC pole 13.8 ns | 0, 4, 0 | 16.7, 19.4, 14.0 |
| DAC pole 34.5 ns | 5, 1, 0 | 11.4, 19.7, 89.2 |
| boost 0, DAC pole 13.8 ns | 5, 5, 1 | 10.5, 17.6, 16.1 |
| boost 0, DAC pole 34.5 ns | 4, 5, 3 | 13.8, 514.1, 103.3 |

(model, the bench's measured plant with the sweep's flip at every N; 164 s for the nine candidates.)
The logic's reset values lock 3 of 24 (plant_locked_n8/n9/n10 3, 0, 0; plant_worst_n8/n9/n10_ps 13.2, 18.5,
64.0). The gear does not matter within 60 cycles (gain_final 1 and 3 as 2: the step has not come down to its
final value by then). Dropping the acquisition offset (boost 0) locks the most starts (15 of 24), but one start at N = 9 loses the capture (514 ps over its last 10 cycles) and no candidate locks all eight at any N: the choice the bench prints is the best of these candidates, not a loop that locks. A faster filter (13.8 ns) takes the worst error at N = 10 from 64 to 14-16 ps, a slower one (34.5 ns) helps N = 8 only. On the same parameter file with this tree's loop flips put in (-11.3 / -26.5 ps: the transistors' operating point; the same design_study on it, build/design_loopflip, a model run of 255 s): the reset values lock 3 of 24 (worst 11.2, 41.0, 54.6 ps), the best candidate, boost 1, 5 of 24 (4, 1, 0), gain_final 1 4 of 24, boost 0 3, either filter none, and boost 1 with either filter 1: on the loop's own flip no choice of the gear, the offset or the filter locks; the plant itself has to change (the flip where e is near zero and a finer LSB: What lock needs on the plant).

### The loop bench's presets against the loop's settled code

The loop bench's presets (benches/loop.py find_presets) read the ring open loop, and the closed loop settles
1.3-1.45 LSB below the lock code they gave (tt, this tree's runs above: preset_minus_final_code 2.25 and 1.85 at
N = 8 and 10, lock code 14.18 and 15.44 against the last 20 cycles' mean code 12.75 and 14.15). Traced on the runs'
per-cycle traces and on open-loop decks of the presets' form (mdllbench.open_loop_deck, band 26 and 21 at tt,
this tree's extraction; not in the project: build/exp_presets):

| part | N = 8 (band 21) | N = 10 (band 26) |
|---|---|---|
| the loop's free ring over the 20 cycles before standby (trace: the free cycles' mean error) | 798.4 MHz (+2.45 ps) at code 12.75 | 995.8 MHz (+4.23 ps) at code 14.15 |
| the end points' line at that code (codes 0 and 16, 22-30 ns) | 791.3 MHz: 0.90 % below | 988.5 MHz: 0.74 % below |
| the curve's bend: the whole codes about it, 20-40 ns | 796.1 MHz (codes 12-13 from 13, 14, 15): 0.29 % below | 992.6 MHz (codes 15, 16): 0.32 % below |
| the 22-30 ns window against whole reference periods | 5 ns of REF high (the ring 0.7 % slower: 996.5 against 989.5 ps at band 26, code 16) and 3 ns of REF low: 1005.18 against 1006.18 MHz over 22-32 ns (-0.1 %) | |
| the step (18 ps, 55 points a cycle, against 10 ps and 8 ps) | | +0.06 % at 99 points, +0.1 % at 123; trtol 1 at 18 ps: no change |
| the slow creep after the start (band 26, code 16, whole periods) | | 1006.2 MHz at 22-32 ns, 1006.6 at 42-52, 1007.5 at 192-202 ns (+0.13 %) |
| the loop deck itself, held at code 15 (its DAC pins from static sources, INJ held low as in the phase probe; RUN at 60.0 ns) | | 1006.8 MHz 5-15 ns after the start (the start-up transient: the probe's free ring before the first injection is read there), 998.8-999.2 at 25-45 ns, 999.4 at 45-55 ns, 1000.0 at 145-155 ns, 1000.2 at 285-295 ns: the open-loop deck's 998.9 (19-39 ns) and 999.5 (41-61 ns) at the same times after the start |
| the loop's own bias: the injected cycle's mean error over those 20 cycles | -16.9 ps: the free cycles +2.45 ps slow (0.20 %, 0.29 LSB) | -37.5 ps: +4.23 ps (0.42 %, 0.56 LSB) |

So the loop deck runs the ring as the open-loop deck does: its free ring reads 0.8 % fast before the first
injection only because it is read in the start-up transient, 5-15 ns after the start. Of the 0.74-0.90 % gap
between the loop's settled free ring and the presets' line, the tuning curve's bend between codes 0 and 16 is
0.45-0.6 % (0.5-0.7 LSB) and the 22-30 ns window 0.1 %; some 0.3 % stays: the slow creep after the start (0.13 %
from 20-40 ns to some 290 ns after it, still rising there; the loop's last 20 cycles lie 530-730 ns after the
start) and what the injection itself does to the free cycles (not separated here; the step is not part of it). The presets now read the lock code again between the two whole codes about it, over
two whole reference periods (benches/loop.py refine_lock_code, REFINE_FROM..REFINE_STOP = 20-40 ns; 2-4 more points,
23-31 CPU s): lock code 13.46 at N = 8 (band 21, codes 13-15 read; preset code 14, one lower) and 15.15 at N = 10
(band 26, codes 15-16; preset code 16), against the settled 12.75 and 14.15: 0.71 and 1.00 LSB above, from 1.43 and
1.29 (`find_presets` alone on this tree's netlist, tt: 95 and 98 s wall, 94 and 96 CPU s, the two side by side).
Not within 0.5 LSB: what is left is the loop's own bias (0.29 and 0.56 LSB: the loop settles where the quantizer
flips, where the injected cycle's error is -17 and -38 ps on average, so its free cycles run that much slow) and
the remaining 0.3 % of the ring (0.43 LSB at both N): the creep, which a read 20-40 ns after the start does not
see (a read at 300 ns would cost each point some ten times its CPU), and the injection's own effect. Both belong to the
closed loop: a preset that lands within 0.5 LSB of the settled code needs the injected cycle's error at the loop's
flip, which only an injected run gives (the injection sweep above measures it at one injection, the loop flips lower).
With the refined presets the loop bench at N = 8 starts one code lower (`signoff sim signoff/mdll.toml loop --corner
tt --at nsel=8 --out build/signoff/loop3_tt_n8`, this tree at commit 13f6330, 12:51 wall beside the model runs,
695 CPU s, the presets 131.5 of them with the refinement's three points 40.3): it settles at 12.85 (12.75 from
code 15: the settled code hardly depends on the start), 0.61 LSB below the lock code 13.46 (preset_minus_final_code
1.15 against 2.25), lock_final_error_ps 23.68 (26.01), min_phase_pct 40.57 (39.77), refloss_cycles 3.730 (3.731),
holdover_pct 1.385 (1.385); not locked, as before. N = 10 keeps its preset code (16) and was not run again.

### The replay (make model-replay)

    make model-replay      # scripts/loop_trace.py on both run folders, then python3 -m model.replay

The transistor side is each run's per-cycle trace (The loop bench's run time, The per-cycle trace); the model side the RTL
on Icarus through cocotb closed around the measured plant, started as the loop bench starts (model/replay.py).
Times from the first injected reference edge.

**On this tree's runs** (the record 'The replay of the tt loop runs', attempt 3: docs/attempts/model-replay-3.md):
the transistor runs made again on this tree, whose logic forms the DAC code from the integrator's next value
(`signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out build/signoff/loop_tt_n8` and nsel=10, commit
d363d12, tt, drawn ring extracted, side by side: 9:31 and 10:34 wall, 533 and 598 CPU s; every printed figure the
clean-clone CI run of 2016c78's), replayed on the committed measured plant (`make model-replay`, 3 s):

| figure | N = 8 model | N = 8 transistors | share | N = 10 model | N = 10 transistors | share |
|---|---|---|---|---|---|---|
| first zero crossing | 232.30 ns | 239.42 ns | 3.0 % | 221.32 ns | 220.20 ns | 0.5 % |
| first overshoot | -48.63 ps | -45.18 ps | 7.6 % | -88.67 ps | -87.08 ps | 1.8 % |
| alternation | 1.97 ps | 1.16 ps | **70 %** | 6.47 ps | 6.35 ps | 1.9 % |
| mean DAC code, the 20 cycles before standby | 13.20 | 12.75 | | 14.35 | 14.15 | |
| largest error, last 10 cycles before standby | 18.9 ps | 26.0 ps | | 50.7 ps | 72.5 ps | |

Five of the six judged figures are met; the N = 8 alternation is not, where neither side alternates (a half-step
of 1-2 ps). On the plant refitted to these runs (loop flips -11.3 / -26.5 ps) the N = 10 alternation falls to
0.94 ps, and on the model bench's own measured plant with those loop flips it reads 2.17 ps (N = 8: 1.48 ps, 28 %);
with the bench's plant as it is (the sweep's flip, -6.6 ps, at every N) the N = 10 overshoot misses (-56.5
against -87.1 ps, 35 %). Across these plants the N = 10 alternation takes 0.94 to 22.6 ps for loop flips 3-4 ps
apart: the figure is not stable in the model at the 25 % level (the attempt's record). The table below is the
earlier runs' (commit de206cc).

Transistor runs of commit de206cc: `signoff sim signoff/mdll.toml loop --corner tt
--at nsel=8 --out build/signoff/loop_tt_n8` and the same with nsel=10 (`--out build/signoff/loop_tt_n10`), both
at commit de206cc, tt, drawn ring extracted, started together, one thread each: 513 s and 557 s wall (505 and
550 CPU s: presets 66 and 74 s, probe 15 and 20 s, main run 424 and 456 s). The model: 2 s for both N (a probe
and a main run each).

| figure | N = 8 model | N = 8 transistors | share | N = 10 model | N = 10 transistors | share |
|---|---|---|---|---|---|---|
| first zero crossing of the injected cycle's error | 245.3 ns | 254.4 ns (329.7 ns in the run) | 3.6 % | 232.6 ns | 229.9 ns (305.1 ns in the run) | 1.2 % |
| first overshoot (largest error before the next crossing) | -83.1 ps | -83.0 ps | 0.1 % | -129.0 ps | -123.0 ps | 4.9 % |
| alternation (half the median step over the 20 cycles before standby) | 2.1 ps | 2.5 ps | 16 % | 8.5 ps | 16.4 ps | **48 %** |
| mean DAC code, those 20 cycles | 12.95 | 12.80 | | 14.25 | 14.45 | |
| largest error, last 10 cycles before standby | 38.3 ps | 32.8 ps (lock_final_error_ps) | | 68.2 ps | 54.6 ps | |
| locked (15 ps, 10 cycles) | no | no | | no | no | |

Cycle by cycle (the replay prints both sides): the DAC code is the transistors' in every cycle from the first
injection to cycle 27 at N = 8 (the run's 345 ns) and to cycle 47 at N = 10 (545 ns), 54 and 61 of the 72 cycles
before standby in all; the injected cycle's error is 12 ps (N = 8) and 9 ps (N = 10) above the transistors' on
average over the first 10 cycles, 3 and 7 ps over cycles 10 to 26. Both sides jump from the preset code to
preset + 2 at the first injection and hold it five cycles (k = 0-4), then step back to the preset. Met: the first
zero crossing and the first overshoot within 25 % at both N, and at N = 8 the alternation (neither side
alternates: 2.1 and 2.5 ps). Not met: the alternation at N = 10, where the transistors' error alternates by
+-15-20 ps from cycle 44 on, about a mean of -15 to -30 ps; the model's alternates too,
about the same mean, but only from cycle 58 on (+-15-20 ps over cycles 64-71), so over the 20 cycles before
standby its half-step reads 8.5 ps. The transistors' alternation there is not the quantizer's (their recorded EARLY
stays 1 over cycles 47-63) but the delta-sigma's period-2 dither (the code toggles 14/15) through the injection
map's period-2 gain 1 / (1 + S), some 10 at the table's slope S = -0.9: its size follows the slope to a few per
cent, finer than the table's 14 points resolve (the record 'The replay's alternation at N = 10', attempt 2). What was tried for the N = 10 alternation, with the figures it gave:
the records 'The replay's alternation at N = 10', attempts 1 and 2.

The EARLY of the two runs above is derived (the records hold no v(early)): the ring's level 281.5 and 282.7 ps
after the REF edge (the REF-to-refi delay in each run's phase probe). The bench now records v(early): its rerun at
N = 8 at commit 8d47505 (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=8 --out build/signoff/loop2_tt_n8`,
502 s wall) gave the same injected-cycle errors in every cycle, lock_final_error_ps 32.8018 and final_code_mean
12.7993 again, and its EARLY differs from the derived one in 5 of 139 cycles, each within 7 ps of the flip.

### What lock needs on the plant (python3 -m model.study)

The same measured plant, with one or more figures changed, from 8 fixed-seed starts at each N = 8, 9, 10 (seed s
at N: random.Random(100 s + N): the first injected reference edge uniform over -0.05 .. +0.45 of the nominal
period after the ring's own edge, the start code the loop bench's preset rule on the model's own ring law and
levels plus -1, 0 or +1 LSB). A start counts when the injected error stays within 15 ps from at most 50 cycles
after the first injection (10 cycles at least) and its worst |error| over the last 10 of 60 cycles is at most
10 ps. The variants (model/study.py): the quantizer's flip in the loop moved to x (flip; the injected cycle's error
there is the table's e(x): e(-8 ps) = -0.9 ps, e(-4) = +6.8, e(-12) = -8.9, e(-14.3) = -13.9, e(-28) = -43.0 ps), the
injection map's slope at the flip (slope: e(x) the line of de/dx = 1 - S through the table at the N = 9 flip), the
LSB at the quantizer (lsb: the DAC levels scaled about code 16; 74.6 ps today at N = 8), the DAC filter's pole
(filter, 29 ns today), the generator's pole and delay (gen, delay, nogen; 17 ns and 5.5 ns today). Made by
`python3 -m model.study VARIANT ...` (some 25 s a variant) on tests/cases/model_params_tt.json of commit ee62ca8
(tt): model runs, not transistor runs.

| plant (variant) | LSB at the quantizer, N = 8 | locked starts, N = 8, 9, 10 (of 8 each) | worst last-10-cycle error, N = 8, 9, 10 |
|---|---|---|---|
| the measured plant (today: flip -14.3 / -28.0 ps at N = 8 / 10) | 74.6 ps | 0, 0, 0 | 30.9, 95.6, 90.4 ps |
| slope 0 | 74.6 ps | 0, 6, 4 | 37.6, 44.1, 11.7 ps |
| slope -0.3 | 74.6 ps | 0, 0, 2 | 38.7, 48.6, 56.1 ps |
| LSB 29 ps | 29.2 ps | 0, 0, 0 | 39.0, 91.6, 94.9 ps |
| generator pole 4 ns | 74.6 ps | 0, 0, 0 | 61.2, 94.0, 98.6 ps |
| no generator lag | 74.6 ps | 0, 0, 0 | 84.6, 92.1, 100.1 ps |
| flip -8 ps | 74.6 ps | 0, 0, 0 | 19.4, 28.0, 57.1 ps |
| flip -8 ps, LSB 29 ps | 29.2 ps | 8, 6, 7 | 7.2, 10.2, 10.1 ps |
| flip -8 ps, LSB 29 ps, generator pole 4 ns | 29.2 ps | 8, 8, 1 | 8.1, 8.1, 20.8 ps |
| **flip -8 ps, LSB 29 ps, no generator lag** | 29.2 ps | **8, 8, 8** | 5.7, 5.7, 7.7 ps |
| flip -8 ps, slope -0.3, LSB 29 ps | 29.2 ps | 1, 8, 8 | 11.3, 9.7, 8.6 ps |
| flip -8 ps, slope -0.3, LSB 29 ps, generator pole 4 ns | 29.2 ps | 8, 8, 7 | 8.0, 6.6, 10.1 ps |
| **flip -8 ps, slope -0.3, LSB 29 ps, no generator lag** | 29.2 ps | **8, 8, 8** | 4.7, 4.2, 8.9 ps |
| **flip -8 ps, slope -0.3, LSB 27 ps, no generator lag** | 27.3 ps | **8, 8, 8** | 3.7, 8.2, 3.7 ps |
| **flip -8 ps, slope -0.3, LSB 31 ps, no generator lag** | 31.3 ps | **8, 8, 8** | 4.3, 5.1, 5.8 ps |
| **flip -8 ps, slope 0, LSB 29 ps, no generator lag** | 29.2 ps | **8, 8, 8** | 5.0, 3.8, 6.3 ps |
| **flip -8 ps, slope -0.5, LSB 29 ps, no generator lag** | 29.2 ps | **8, 8, 8** | 4.8, 4.2, 8.7 ps |
| **flip -8 ps, slope -0.3, LSB 29 ps, generator pole 4 ns, DAC filter 35 ns** | 29.2 ps | **8, 8, 8** | 8.6, 5.8, 9.1 ps |
| **flip -8 ps, LSB 27 ps, no generator lag** | 27.3 ps | **8, 8, 8** | 4.8, 7.8, 5.5 ps |
| **flip -8 ps, LSB 31 ps, no generator lag** | 31.3 ps | **8, 8, 8** | 7.0, 9.2, 6.2 ps |
| flip -8 ps, slope -0.9, LSB 29 ps, no generator lag | 29.2 ps | 8, 8, 7 | 5.3, 6.6, 11.9 ps |
| flip -8 ps, LSB 29 ps, generator pole 4 ns, generator delay 0 ns | 29.2 ps | 8, 5, 8 | 8.4, 16.9, 9.9 ps |
| flip -8 ps, LSB 29 ps, generator pole 0 ns | 29.2 ps | 0, 1, 1 | 16.0, 23.1, 45.8 ps |
| flip -8 ps, LSB 29 ps, generator delay 0 ns | 29.2 ps | 8, 4, 4 | 7.1, 10.1, 12.1 ps |
| **flip -8 ps, LSB 29 ps, no generator lag, DAC filter 35 ns** | 29.2 ps | **8, 8, 8** | 5.1, 5.7, 6.9 ps |
| flip -4 ps, LSB 29 ps, no generator lag | 29.2 ps | 7, 7, 0 | 15.3, 13.8, 11.2 ps |
| flip -12 ps, LSB 29 ps, no generator lag | 29.2 ps | 0, 3, 0 | 17.8, 37.7, 19.0 ps |
| flip -14.3 ps, LSB 29 ps, no generator lag | 29.2 ps | 0, 0, 0 | 37.0, 58.6, 54.2 ps |
| flip -8 ps, no generator lag | 74.6 ps | 0, 4, 0 | 14.2, 24.1, 15.7 ps |
| flip -8 ps, slope 0 | 74.6 ps | 0, 0, 4 | 25.3, 24.9, 66.8 ps |

The design's targets, from these model runs (tt): **every start locks only with (1) the quantizer's flip in the
loop where the injected cycle's error is near zero (x = -8 ps, e = -0.9 ps; at -4 and -12 ps, e = +6.8 and -8.9 ps,
14 and 3 of 24 lock; today the loop's flip lies at -14.3 and -28.0 ps, e = -14 and -43 ps), (2) an LSB worth 27-31
ps at the quantizer (today 74.6 ps) and (3) the generator's lag out of the loop (today a 17 ns pole after 5.5 ns),
or cut to a 4 ns pole with the injection map's slope near -0.3 at the flip (23 of 24, and 24 with a 35 ns filter;
17 with today's slope).** With the lag out, the slope does not matter (0, -0.3 and -0.5: 24 of 24; today's -0.9 as
a line: 23), nor does a 35 ns filter (24). Of the generator's lag, the pole alone at 0 (the delay kept) locks 2 of
24, the delay alone at 0 16, a 4 ns pole with no delay 21. With (1) or (2) missing at most 4 starts lock. The
delta-sigma's register out of the path is a change of the RTL (rtl/mdll_dsm.sv), not made here: not run. With eight
starts a case, neighbouring cases differ by a start or two without a trend, so a target is read from the cases
that lock all 24.

The model bench's cold start (model/loop.py cold_start_case: automatic mode, the band search, 30 us) on the same
parameters (`python3 -m model.study --cold [VARIANT ...]`): on the parameter-set injection it locks at 9.34, 9.51
and 9.05 us at N = 8, 9, 10 (the model bench's cold_start, 9.16-9.51 us at tt); on the measured plant it does not
lock within 30 us at any N; on the target plants (flip -8 ps, LSB 29 ps, no generator lag; the same with slope
-0.3) it locks only at 29.1-29.9 us, or not at N = 9: the band search on a DAC span 0.39 of today's is not studied
here. The cold_start row stays on the parameter-set plant with the model bench's other rows; the model bench now
measures a plant of its own and prints the cold start on it apart (The model bench's measured plant: it locks there
with the sweep's flip, and at N = 8 only, at 29.57 us, with the loop's flips).

## Agreement with the transistors (bench `agree`, row model_agreement)

    signoff sim signoff/mdll.toml agree --corner tt      # benches/agree.py, N = 10

The specification compares the model with the transistors on the loop's response to a phase step, the
model taking its parameters from block simulations made in the same run at the same corner. The bench:

1. starts with the transistors: the loop bench's presets (benches/loop.py `find_presets`: its open-loop runs
   at this corner and its rule, the band whose lock code lies nearest mid-scale, the code PRESET_OFFSET LSB
   above it rounded down), its phase probe and its closed-loop deck (every analog block in transistors, the
   logic co-simulated through d_cosim), the same start as the loop bench's at N = 10; the logic's
   bias-settle strap is 2 (the deck starts from a settled operating point, and has no standby); the kick
   input (din[23]) rises, a tanh step, 55 reference cycles after the first injection, a quarter period after
   a REF edge; the run pauses after each of the 10 cycles up to the kick and stops at the first of them
   outside 15 ps, else pauses a quarter period after the kicked cycle opens (The checkpoints, below) and goes
   on 30 cycles after the kick only if the loop locked before it; the probe and the closed loop are paced as
   the loop bench's (Time steps, below);
2. then, beside the rest of that run, the model bench's block simulations (benches/modelbench.py `extract`)
   in its own run folder;
3. and the model on the same preset band and code in the logic's manual mode: the plant closed by the
   logic's RTL itself (model/loop.py `kick_case`, through model/rtl_loop.py, which drives the RTL's `kick`
   input and its manual straps), on this run's params.json, its kick input raised a quarter period after
   the REF edge of slot 599, so the kicked cycle is slot 601 (6.01 us), long after its lock; model/loop.py
   `kick_response` reads the kicked cycle and its code step from the record.

When the transistor loop does not lock before the kick, 2 and 3 are not run: there is nothing to compare
with, and the model's own figures at the corner are the model bench's. (Until commit ca878ad, not in the repository, the block
simulations came first and the transistor run took its presets from their tune sweeps; on CI's loaded
machine those sweeps alone took 18-27 minutes, so the transistor run started late and set the end of the
specification's part.)

**The kick** (rtl/mdll_ctrl.sv, which the transistor run co-simulates and the model runs on Icarus): for the one REF cycle that starts at
the second REF rising edge at which the kick input is high (its two-flop synchroniser), and only while
the loop is closed, the DAC code at the pins is the delta-sigma's code plus KICK.amount = 4 LSB
(register 0x6, reset value the parameter KICK), saturating at 31; the integrator does not see it. The
filter's extra charge speeds the ring for a few of its time constants: a step in the phase the ring gathers
over its N-1 free-running cycles, which the quantizer sees and the injected cycle carries. The bench
checks that the code at the core's pins steps up at that cycle (`kick_code_step`).

**Settling time** (scripts/measure.py `step_settle`, tests in tests/test_agree.py): each injected cycle's
period error e_k (measure.injected_errors, the loop bench's own) is numbered by its nearest REF edge from
the kicked cycle's opening edge; the baseline is the mean of the 10 cycles up to the kick, d_k = e_k minus
it, p its peak. The settling time is the time from the kick until |d| first falls to |p| / e after the
peak, interpolated linearly between reference cycles, in reference periods; the response counts as
settled when 10 cycles follow and |d| stays below |p| / 2 over the record's last 10. step_err_pct =
100 |settle_model_cycles - settle_tran_cycles| / settle_tran_cycles. The locked rows' 15 ps criterion
(printed beside it as settle15_*_cycles when met) is too coarse here: the kick's peak is some 80 ps, and
the delta-sigma's toggling and the integrator's answer move the injected cycle by 15 to 25 ps for tens of
cycles after it, so the 15 ps band counts the dither, not the loop's dynamics. If the transistor loop is
not locked before the kick (15 ps, 10 cycles) or its response shows no step or does not settle, the bench
prints no settle_tran_cycles and no step_err_pct and says why: the row then fails as unmeasured.

**The checkpoints.** The loop can count as locked before the kick only if the injected cycle's error stays
within 15 ps over the 10 cycles up to it (lock_before_kick: measure.lock_time's last run of cycles inside 15 ps
must hold 10). Those are the cycles on REF edges 48 to 57 from the first injection (edge 0; the kicked cycle
opens on edge 57, and its own SEL window opens 0.3 to 0.7 ns before that edge, so it counts). The transistor
run (benches/mdllbench.py `run_ngspice_with_checkpoint`: ngspice runs interactively, its commands from a pipe,
`stop when time > ...`, the record so far written and read) pauses 3 ns after edge 48 and after each
following edge to 56 (benches/agree.py `kick_check_decision`, `early_miss`), and stops at the first of those
cycles outside 15 ps; the log gives the cycle and its error. While every one is inside it goes on to its pause a
quarter period after the kicked cycle's opening edge (57.25 reference cycles after the first injection), where
lock_before_kick decides on the record so far, as it did before. The decision is the same as lock_before_kick's
alone on any record that reaches that pause: an early stop names a cycle that lock_before_kick counts among its
last 10, outside 15 ps, provided the windows come one a reference edge; early_miss gives no verdict unless the
record shows that so far (a doubled window needs the ring's 10 cycles in under half a reference period), and an
injected cycle's error does not change as the record grows (the argument in `kick_check_decision`'s docstring;
tests/test_agree_checkpoints.py holds it to lock_before_kick on synthetic records: locked, a miss at cycle 48, at
56, at 57, at 47 only, none). If the loop did not lock before the kick, the run ends there, since there is no settling to
compare; if it did, it resumes to its 30 cycles after the kick, with the model's side beside it. Each pause is a breakpoint of the transient,
so its steps after the pause differ from a run without one: on the phase probe's deck (tt, N = 10) paused at
60 ns and resumed, the ring's rising edges moved by at most 4.9 ps against an uninterrupted run, the
reference's by 1.5 ps, the grid's own scatter. Before the checkpoint each of CI's three agreement runs went
its whole 30 minutes and was stopped by signoff with no figure; with it, `signoff sim signoff/mdll.toml
agree --corner tt` (the working tree that became commit ca878ad, not in the repository; only the plot's label and the log's
polling were changed after the run) took 15.0 min wall beside one loop run (27 CPU minutes: block
simulations 326 s wall, four at a time; the phase probe; the transistor run 537 s to its pause), and
printed settle_model_cycles 6.26 (model, peak +61.1 ps, back within 15 ps after 24 cycles; locked at
0.650 us, band 27) and, from the schematic, no settle_tran_cycles: not locked before the kick, the largest
injected-cycle error of the last 10 cycles before it 38.1 ps.

With the transistors first (commit 9b22ffd, in its clean-clone CI run, every bench of the configuration on the
machine at once): at tt, ss and ff the presets were the loop bench's at N = 10 (bands 27, 31 and 15, preset
codes 14, 23 and 19), the transistor run reached its pause in 943, 794 and 1284 s, the benches took 1646,
1431 and 2125 s wall (within their 45 minutes), and each printed no settle_tran_cycles: not locked before the
kick, the largest injected-cycle error of the last 10 cycles before it 38.1, 34.7 and 23.4 ps (schematic). The
row failed as measured-and-missing there, where the run of 5fd45e6 had ended in three time-outs.

**Time steps.** The phase probe is the loop bench's paced probe (benches/loop.py `phase_probe(..., paced=True)`:
the largest step PACED_TMAX, 0.25 ns, pacer A from 1.5 reference cycles before RUN rises, a pause 2.5 cycles
after RUN's rise where it ends once it holds what it reads). The closed-loop deck has the largest step
PACED_TMAX and pacer A (loop.pacer: a bench-side numerical device, not part of the IP) from 1.5 reference cycles
before RUN rises (benches/loop.py `ring_start` with the bias-settle strap 2) to its end, since the ring runs
throughout (no standby); the reset's preamble, with the ring stopped, takes the largest step, and the run's own
RUN edges are checked against the window (loop.cover). The bench prints, from the runs' own time points
(measure.steps_per_cycle), `probe_steps_per_cycle_min` (from RUN's rise in the probe) and `steps_per_cycle_min`
(from the first injection to where the closed loop ends, at a stop or at its end), and fails below 50. Each deck's
CPU seconds are printed: `cpu probe` (loop.cpu_account) and `cpu agree`, the closed loop's ngspice read from
/proc (at every pause, where it is idle, and each half second), since the model's block simulations run in the
same process beside it once the loop has locked.

### The transistor run paced, and its early stop

Run: `signoff sim signoff/mdll.toml agree --corner tt --out build/signoff/agreework_tt` (tt, 1.8 V, 27 C,
schematic, N = 10), the bench of commit ce929f4, in its own worktree; beside it, started three
minutes earlier on the same shared machine (load average 22-24 on 8 cores), the unchanged bench of commit 8aefdff
(`--out build/signoff/agreebase_tt`, its own worktree), for a fair CPU comparison. CPU is ngspice's user and system
time; the whole bench's is /usr/bin/time's user + system. The unchanged bench prints no cpu line for its closed
loop: its figure is by difference (the whole bench less its other decks' cpu lines; it holds the bench's own
Python, some 8 s in the new run, where the same difference gives 636 s against the 628 s read from /proc). Only
tt was run; ss and ff were not then (their decisions below are replayed on CI's records). The clean-clone CI of
4a6f983 ran the bench at all three corners afterwards: not locked before the kick at each, stopped at cycle 53
(tt), 48 (ss) and 54 (ff; the replay on the old records gave 52: the paced probe moves ff's first injected edge),
steps_per_cycle_min 54, 51 and 60, probe_steps_per_cycle_min 54, 52 and 60 (docs/ci.md, The runs).

| | before (8aefdff, unchanged bench) | after (ce929f4) |
|---|---|---|
| presets (unchanged decks) | 107.8 + 35.1 + 162.6 CPU s | 115.2 + 44.9 + 178.0 CPU s |
| phase probe | 105.9 CPU s, 5,775 time points (step T/50) | 55.5 CPU s, 2,550 time points (paced) |
| closed loop | 719 CPU s (by difference), 798 s wall, 34,534 time points to its pause at 57.25 cycles | 628.0 CPU s (636 by difference), 707 s wall, 32,150 time points to its stop 3 ns after edge 53 |
| closed loop: points before RUN's rise | 3,043 | 1,160 |
| whole bench | 1,130.3 CPU s, 20:46 wall (1,243 s in its log) | 1,029.8 CPU s, 19:03 wall (1,140 s in its log) |

| figure or log line | before | after |
|---|---|---|
| presets (band, lock code, preset code) | 27, 13.76, 14 | 27, 13.76, 14 |
| probe: INJ's rise, first counter window, t0 | 70.0720 ns, 74.4675-75.4579 ns, 75.2014 ns | 70.0698 ns, 74.4692-75.4506 ns, 75.1917 ns |
| probe: the reference edge moved, the shift, the first injected edge | 75.1976 ns, 253.8 ps, 75.4514 ns | 75.1981 ns (the same edge), 243.6 ps, 75.4417 ns |
| start_phase_ps | 250 | 250 |
| the loop bench's paced probe at tt, N = 10 (CI's run of 05d82a5) | | the same: 2,550 points, t0 75.1917 ns, shift 243.6 ps, probe_steps_per_cycle_min 54 |
| decision | not locked before the kick (at 57.25 cycles: the largest error of the last 10 cycles before it 38.1 ps) | not locked before the kick (stopped at cycle 53: -20.5 ps, outside 15 ps) |
| injected-cycle errors, cycles 48 to 53 | -1.70, -6.43, -4.17, -13.89, -12.83, -21.27 ps | -1.29, -6.77, -3.78, -12.26, -12.88, -20.47 ps |
| injected-cycle errors, cycles 0 to 53 | | within 3.5 ps of before's (0.9 ps on average) |
| settle_tran_cycles, step_err_pct, model figures | not printed (not locked; the model's side not run) | the same |
| probe_steps_per_cycle_min | not printed (51 counted afterwards from probe.txt, from RUN's rise) | 54 |
| steps_per_cycle_min (closed loop, first injection to the end) | not printed (51 counted afterwards; median 52) | 54 (median 55) |

The unchanged bench's record is CI's (commit 05d82a5) to the last digit (every injected-cycle error the same),
so the table's "before" is also CI's run at tt. The closed loop's cut is 13 % of its CPU (719 to 628 s; 12 % by
the same difference for both, 719 to 636 s): the early stop ends it 3.95 reference cycles sooner (at 608.4 ns
against 647.9 ns, 6 % of its span), pacer A's steps cost less than T/50's, and its preamble takes some 1,900
fewer points. The probe's cut is 48 %. The whole bench's CPU fell by 9 %, its wall time by 8 %: the presets'
338 CPU s, unchanged, are now a third of it. The pacer puts more points in a running ring cycle (median 55 against 52), so
the step rule has more margin.

The decision replayed on CI's records of 05d82a5 (`agree_before_kick.txt` of each corner, cut at each pause,
read by `early_miss`; not a run of the new bench): tt stops at cycle 53 (-21.3 ps), ss at cycle 48 (-34.7 ps),
ff at cycle 52 (-17.7 ps), each not locked, as lock_before_kick found on the whole record (38.1, 34.7 and
23.4 ps, CI's log lines). Counted afterwards from the same records, the unpaced closed loops had 51, 49 and 57
points in their fewest ring cycle, the probes 51, 48 and 57: at ss under the rule of 50, unprinted
(docs/failures/agree-unpaced-steps-ss.md).
The loop bench's paced decks at ss, N = 10 had 51 (steps_per_cycle_min) and 52 (probe) in CI's run; the paced
agreement bench at ss has not been run.

### Results

Run: `signoff sim signoff/mdll.toml agree --corner tt --out build/signoff/agree_tt` (tt, 1.8 V, 27 C,
schematic), at commit 25f5372 (the bench as committed there; the model bench's DAC level parse fixed
after it). Wall time 1173 s (19.6 min) on a machine shared with other runs, 1646 s of CPU: tune sweeps
245 + 64 + 60 s, then the phase probe and the closed loop (734 s) beside the start (36 s) and DAC (444 s)
decks. The bench then stopped, exit 1, in the model bench's DAC deck (ngspice ran a note onto an echoed
level, "0.004579Note:", which the parse did not take; fixed since). The transistor run's waveforms were
read afterwards by the bench's own functions (benches/agree.py `read_transistors`, `transistor_settling`)
in that run folder. (At that commit the model side ran a Python copy of the logic, model/controller.py, since
removed: the model now runs the RTL itself, and this part has not been rerun since.)

| figure | model | schematic |
|---|---|---|
| presets (tune sweeps, loop bench's rule) | band 15, lock code 14.25, preset 16 | the same |
| kick_code_step (code at the core's pins, kicked cycle minus the one before) | | +4 (15 to 19) |
| lock before the kick (15 ps, 10 cycles) | | not locked: from the first injection the error falls from 493 ps to within about 25 ps in 15 cycles, then sits at -9 to -21 ps with +18 to +27 ps cycles every 5 to 7 cycles (largest of the last 10 before the kick 21.4 ps) |
| settle_model_cycles | not printed: the DAC deck's parameters are not readable | |
| settle_tran_cycles, step_err_pct | | not printed (not locked before the kick) |

What the run shows:
- The mechanics work: the kick reaches the DAC's pins exactly in the cycle after the synchroniser (+4 LSB
  for one cycle), the closed loop runs to its end with the kick, the settling measure and its refusals run.
- The model gets no parameter set at this commit: the model bench's DAC deck reads VCTRL at about 5 mV at
  every code (its operating point finds the filter isolated) and took VCTRL's start-up rise for the code
  step (docs/failures/model-dac-deck-levels.md); the model bench now stops there instead of writing a
  1.15 ms filter time constant. The start-up drift no longer fits a decay at tt
  (docs/failures/model-tt-start-drift.md; the agreement bench leaves it out).
- In the transistors the kicked cycle's VCTRL first dips (783 mV against 788), then rises to 793 mV and
  decays over some 10 cycles; the ring runs some 5 ps a period faster for 4 cycles, but no step stands out
  of the injected cycle's -9 to -21 ps and +20 ps pattern. The code 15 to 16 toggle dips VCTRL by some
  14 mV (the failure note 'dac: VCTRL dips at the code 15 to 16 step in the closed loop'). The transistors' injected-cycle error sits near the ring's
  own period error (about 985 ps against 1000 ps), which suggests that measure.injected_errors reads the
  cycle after the injected edge rather than the one the reference ends; that is to be checked before the
  transistors' response can be compared with the model's.
- A mechanics check of the model part alone on this run's ring law, with the filter's time constant set by
  hand to the 39 ns of the model bench's earlier run (not a figure: the parameter is not this run's): locked
  at 5.90 us, kick code step +3, peak +82.9 ps two cycles after the kick, 1/e settling 4.74 cycles, the
  15 ps criterion never met again for good (the integrator's answer swings the error to -26 ps 15 cycles on).

### The clean-clone CI run of 3cb9dea: the first agreement figure

`signoff run signoff/mdll.toml` in the clean-clone CI run of 3cb9dea (the merged plant of 8455de0, drawn ring
extracted): at ff, N = 10 the transistor loop locked before the kick (41 cycles), so the bench compared both sides
for the first time. The kick moved the code at the pins by +4 on both sides; the transistors' error peaked at 49.50
ps and settled (1/e) in 2.97 cycles, the model's peaked at 30.48 ps and settled in 4.04 cycles: step_err_pct 35.82 %
(at most 20: missed). Its 15 ps settling took 20 cycles in the transistors and 3 in the model. At tt and ss the run
stopped before the kick, at cycle 48 (-25.4 ps) and cycle 52 (-16.4 ps): the loop not locked there. The bench's CPU:
2895 s at ff, 1047 and 1033 s at tt and ss (docs/ci.md, The runs). Not traced yet: why the model's peak is 38 % low
and its settling a cycle slower at ff (the model bench's measured plant at ff was not compared with it).

### The clean-clone CI run of bdc31df: ff and ss

The same bench in the clean-clone CI run of bdc31df (the DAC's serpentine two-level matrix; drawn ring extracted):

| corner | transistors locked before the kick | kick (code at the pins, transistors / model) | peak, transistors / model (ps) | settling to 1/e, transistors / model (cycles) | step_err_pct | CPU s |
|---|---|---|---|---|---|---|
| ff, N = 10 | 41 cycles | +4 / +5 | 48.41 / 36.33 | 2.94 / 3.27 | **11.04** (met; 35.82 in the run of 3cb9dea) | 2080 |
| ss, N = 10 | 40 cycles | +4 / +4 | 34.95 / 46.33 | 7.21 / 5.39 | 25.25 (at most 20) | 1672 |
| tt, N = 10 | not locked: cycle 48 at -32.0 ps, outside 15 ps; the run stops | | | | not measured | 636 |

The first run in which the ss transistor loop was locked before its kick and the step read. At ff the model's kick
moved the code by 5 where the transistors' moved it by 4 (the model's integrator sat at 16.30 before the kick); its peak is 25 % low and its settling 11 % slow. At ss the model's peak is 33 %
high and it settles 25 % sooner than the transistors, whose loop there takes 7.2 cycles to 1/e. Not traced yet.

## The model bench on the merged plant (commits 3c819f1 and 3ed8e71)

`signoff sim signoff/mdll.toml model --corner C` on the plant's generator and bias and the two-pole DAC (drawn ring
extracted, the other blocks their schematics), one run a corner beside other simulations:
- ss (commit 3c819f1): cold_start 10.3 us, wake 0.508 us (at most 1: met; 1.468 us in the clean-clone CI run of
  2016c78); the measured plant: the sweep's flip -3.30 ps with e +5.53 ps, the capture's early edge at -3.9 % of T,
  the DAC pole 27 ns, the generator 6 ns after 6.5 ns, the carry's kick 0.70 mV; cold_start_measured_us 11.06,
  wake_measured_us 0.688; the design study: the logic's reset values lock 8, 8 and 0 of 8 fixed-seed starts at
  N = 8, 9, 10 (worst last-10 errors 9.7, 8.5, 13.4 ps), the chosen candidate 24 of 24.
- tt (commit 3ed8e71): cold_start 10.92 us, wake 0.457 us, jitter 12.90 ps (at most 8; 21.62 ps before); the
  measured plant's figures are not printed: the sweep's point at x = -115.6 ps, outside the capture, gave e = +27.8 ps
  and the table's e does not increase with x there (the bench refuses such a table).
- ff (commit 3ed8e71): the DAC deck's operating points fell back to the pseudo-transient at 16 of 32 codes and the
  bench stopped; the deck now starts from the stopped state (.nodeset) with a 1 GOhm node shunt (benches/modelbench.py,
  dac_deck).
  With it (commit 6272d9f, the same circuits): every code converged by gmin stepping, cold_start 10.01 us,
  wake 0.437 us (both met); the design study's choice locks 0 of 24 starts on the ff measured plant (worst last-10
  error 38.2 ps).
