# The logic (rtl/): states, band search, lock detector, watchdog, standby and wake, registers

*Commits named here that main's history does not hold (7037199, c7a0bb7) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

Synthesisable SystemVerilog, one module a file; the top is `mdll_ctrl` (its header gives every port and
the reasoning behind each timing). Clocks: REF (`ref_clk`, 100 MHz) and DIV (`div_clk` = RING/N from
mdll_count), never the ring. Every flop resets asynchronously; each domain leaves reset on its own
clock (mdll_rst_sync): REF on the second REF rising edge after `rst_n` rises, DIV on the second DIV
edge after RUN rises (the DIV domain is held in reset while RUN = 0). No latches. Every timing below is
in REF cycles unless it says DIV.

| file | module | what |
|---|---|---|
| rtl/mdll_ctrl.sv | mdll_ctrl | top: sequencer, the DAC's output register, crossings, pins |
| rtl/mdll_integrator.sv | mdll_integrator | gear-shifted bang-bang integrator (5 integer, 8 fractional bits); regear input |
| rtl/mdll_dsm.sv | mdll_dsm | first-order delta-sigma on the integrator's next value, to the 5-bit DAC code |
| rtl/mdll_bandsearch.sv | mdll_bandsearch | band search, then the DAC code search (REF domain) |
| rtl/mdll_lockdet.sv | mdll_lockdet | lock detector (decisions, code range, DIV count) |
| rtl/mdll_watchdog.sv | mdll_watchdog | loss-of-reference watchdog (DIV domain) |
| rtl/mdll_regs.sv | mdll_regs | register block with reset-value straps |
| rtl/mdll_winwatch.sv | mdll_winwatch | the window watch: misses of the window-hit sample in a row, the restarts since the loop closed |
| rtl/mdll_graycnt.sv | mdll_graycnt | gray-coded edge counter (DIV's edges; REF's rising and falling edges) |
| rtl/mdll_sync.sv | mdll_sync | two-flop synchroniser |
| rtl/mdll_rst_sync.sv | mdll_rst_sync | reset synchroniser |
| rtl/mdll_wrap.v | mdll_wrap | d_cosim wrapper: one 25-bit input vector, one 24-bit output vector |

## Ports of mdll_ctrl

Inputs: `ref_clk`, `div_clk`, `rst_n` (active low, asynchronous), `early` (mdll_tspc's Q: 1 = ring
early), `hit` (the core's window-hit sample, a second mdll_tspc: 1 = REF's rising edge fell inside the
counter's SEL window; read at the REF edge after the one that took it, as `early`), `standby_req`
(asynchronous, synchronised inside, ORed with CTRL.standby), `kick` (a test input, below), straps
`strap_nsel[1:0]`, `strap_manual`, `strap_band[4:0]`, `strap_code[4:0]`, `strap_settle[7:0]`, register
port `we`, `addr[3:0]`, `wdata[7:0]`.
Outputs: `rdata[7:0]`, to the core `dac[4:0]` (D4..D0), `band[4:0]` (B4..B0, band 0 the slowest), `en`,
`run`, `inj`, `cnt_rstb` (= run), `n0`, `n1` (N1 N0 = 00, 01, 10 for N = 8, 9, 10); status `lock`,
`ref_lost`, `cal_fail`, `state[3:0]`.
In reset (and in a simulator that starts flops at 0, before any edge): en = 1, run = inj = cnt_rstb = 0,
dac and band = strap_code and strap_band in manual mode, else 0 and 0; n1 n0 from strap_nsel; lock,
ref_lost, cal_fail 0; state 0; rdata 0.

## States (`state[3:0]`)

| code | state | pins | leaves when |
|---|---|---|---|
| 0 | BIAS | en 1, run 0 | SETTLE cycles passed: run = 1, to SEARCH (auto) or START (manual) |
| 1 | SEARCH | run 1, dac 0 (31 in band 31's top check), band under test; then, in the chosen band, the code search's trial codes | the search is done (run = 0, DACSET) or fails (FAIL) |
| 2 | DACSET | run 0, band chosen, dac = the start code (the code search's, or ACODE with ACODE.fixed) | 32 cycles (the DAC's RC filter): run = 1, START |
| 3 | START | run 1, open loop | next edge: injection request, CLOSE |
| 4 | CLOSE | INJ 1 from the next REF falling edge; acquisition: dac = base code + BOOST from the edge after the request, then the base code | integrator on (after the acquisition, at least LOOP_DELAY + 8 edges after the request, LOOP_DELAY + 13 on a warm close): TRACK; ref loss: HOLD; the window lost (below): RE_INJOFF, or BIAS at the third loss with no close |
| 5 | TRACK | closed loop, lock detector | ref loss: HOLD; standby request: SB_INJOFF; the window lost: RE_INJOFF |
| 6 | HOLD | INJ 0, integrator, band and DAC code frozen | ref_lost clears: CLOSE |
| 7 | SB_INJOFF | INJ request 0 (pin falls at the next falling edge), DAC on the rounded integrator | next edge: SB_STOP |
| 8 | SB_STOP | run 0 (ring stops at a fixed phase, counter reset) | next edge: STANDBY |
| 9 | STANDBY | en 0 (bias and DAC gated, VCTRL held on the filter cap) | release: WAKE |
| 10 | WAKE | en 1, codes retained | SETTLE cycles: run = 1, START; a new request: STANDBY |
| 11 | FAIL | cal_fail 1, run 0, inj 0 | CTRL.recal or reset |
| 12 | RE_INJOFF | the window watch's restart: INJ request 0 (pin falls at the next falling edge), DAC on the held code | next edge: RE_STOP |
| 13 | RE_STOP | run 0 (ring stops at a fixed phase, counter reset) | 2 edges (RESTOP_CYCLES): run = 1 (on REF's falling edge), START |

Cold start in automatic mode: BIAS, SEARCH (band search, then code search), DACSET, START, CLOSE, TRACK.
The ring is stopped after the search and restarted at a REF edge, so the first injection meets it at the
same phase as after a preset start or a wake. Manual mode (CTRL.manual, strap_manual): BIAS, START, CLOSE, TRACK on MBAND and
MCODE. A standby request is acted on in TRACK. CTRL.recal restarts from BIAS in any state. The window watch
(below) restarts the ring through the reference when the window has lost it: RE_INJOFF, RE_STOP, START, CLOSE on
the retained codes, the path of a wake without the bias's gating.
Loop closing (LOOP_DELAY = 3, the reasoning in mdll_ctrl's header): the request rises at edge k, INJ at
the pin half a cycle later; the acquisition (below) takes the samples from k + 3 on and the integrator's
first update comes when it ends.

**Acquisition** (every close: cold start, wake, the reference's return; mdll_ctrl). After a restart through
the reference the ring's first window lies late of its reference edge: 0.24 ns (N = 10) to 0.26 ns (N = 8) on
the logic bench's plant (tests/cases/model_params_tt.json at commit 106261b: first edge 0.28 ns after REF's
edge plus a period, the periods 2.2% short at the start, decaying in 2.2 ns), the reference edge before the
window opens (0.17 T before the window's edge; the window closes 0.5 ns after it): no window captures at once.
With the earlier start parameters (first edge 0.52 ns, the periods 15% long decaying in 7.1 ns) the window lay
1.3 to 1.5 ns late, and a loop closed at once held the quantizer on the ring edge one period before the
window's edge, a balanced state with no injection (docs/failures/logic-wrong-edge.md). After a reference loss
the window's phase is arbitrary. So the loop waits: INJ on, the integrator not enabled, the DAC on the base code (the start code
cold, the held code warm) plus BOOST (ACODE[7:6], 2 LSB by default: the ring 1.7 to 3% fast), so the window
walks 0.17 to 0.3 ns a cycle earlier (less than the window's width) until a reference edge falls in it;
captured and fast, the quantizer then reads early at every sample, while walking uncaptured it reads RING's
level, high for about half a ring period: a run of 4 early samples ends the boost (or 96 samples, whatever
they are), then 4 cycles on the base code (about one time constant of the DAC's filter) before the integrator
is enabled; the integrator's step-back at the end of its first slew takes up the rest of the boost's decay.
On a warm close (a wake, the reference's return) the run counts only from the sample taken ACQ_LAG = 6 cycles
after the boost reached the DAC pins: the boost reaches the ring through the DAC's filter, whose measured time
constant (benches/dacfilter.py, 10-90% fit of VCTRL's step, docs/ci.md) is 51.2 ns at tt, 47.2 at ss and 25.6 at
ff, so ACQ_LAG = ceil(51.2 ns / T_REF) and the ring has 69% (tt) to 90% (ff) of its boost by then; the 5 samples
before it (ACQ_HOLD, LOOP_DELAY - 2 of the 6 cycles being loop_ready's own wait) are not counted. Without it a
ring still on the held code's frequency, its window inside REF's high phase, read early four times in a row after
a reference loss and the loop closed on the wrong edge (docs/failures/logic-warm-capture-lag.md). A cold close
has no hold: after the restart the samples read late until the boosted ring has walked the window onto the
reference (three windows on the bench's plant), so no early run precedes a capture.
BOOST = 0 closes at once (the earlier behaviour). With 8 and 8 cycles, as first built, the acquisition took
24 to 37 cycles from the request to the close at a cold start on the logic bench's plant, a third of the
lock row's 50 cycles. It cannot give the specification's relock
(12 cycles from INJ's re-enable): that needs the first window after a restart on its reference edge, which
is the counter's or the mux's start, not the logic.
Gear: the integrator's step starts at 1/4 LSB and halves at each sign change of the quantizer (at most every
third sample) down to GAIN.gain_final (1/64 LSB by default; 1/32 LSB until the step-back came). A sign change
that ends a run of at least 4 samples of one sign (a slew) also steps the code back by 4 of the old steps at
once: the loop's delay (one REF cycle from the sample to the DAC code, then the DAC's filter and the ring's
current generator, about five cycles more at tt to the ring's 63 %: docs/codestep.md) is some six samples, so
at the end of a slew the code is that many steps past the right one (mdll_integrator's header).
Codes: until the loop first closes, the integrator is preset to {start code, 1/2 LSB} and the DAC shows
the start code; once closed the DAC shows the delta-sigma output while the loop is closed and the held
code (the integrator rounded, saturating at 31) while it is open. While open after a first close the
integrator holds and its gear is set to GAIN.wake_shift (step 2^5/256 = 1/8 LSB by default), so a
re-close corrects a drift of the held VCTRL before the step halves down to the final one.

## The window watch (mdll_winwatch; mdll_core's HIT)

The injection only acts while REF's rising edge falls inside the counter's SEL window. Nothing else in the logic
says whether it does: the quantizer compares REF with whichever ring edge is nearest, and a loop whose window has
lost the reference can balance on a free ring edge, its DIV count exact (a window a few ring cycles off moves DIV by
a few ring periods and never drops a DIV edge from a reference period). A transistor loop run at ss, N = 10 showed
it: from 435 ns every window opened after REF's edge, the ring ran 1.1 to 1.9 % slow to the end, TRACK throughout
(docs/failures/logic-window-lost.md).

- **The sample.** mdll_core's xhit, a second mdll_tspc clocked by the buffered reference refi (the edge the mux and
  the quantizer see) with SEL on D; its Q leaves the core as HIT and reaches the logic through a kit buf_2, like
  EARLY (docs/interfaces.md, Window-hit sample). The logic reads the sample of edge k at edge k + 1. A sampler in
  the logic would need SEL, a one-ring-cycle pulse inside the core, routed out to a flop timed against the
  reference edge; beside the quantizer it sees the same refi edge, and its D adds about 2 fF to SEL.
- **The watch** (rtl/mdll_winwatch.sv), enabled in CLOSE and TRACK from loop_ready (the samples the integrator would
  take: their windows lay wholly after INJ reached the pin) while the reference is present (not lost_s): MISS_RUN =
  2 samples in a row that miss make `lost`. One miss is left alone (a single reference edge at a window's edge); with
  the window on the reference, refi's edge sits 0.25 to 0.59 ns before SEL's close and 0.42 to 0.73 ns after its
  opening (benches/realign.py at tt and ss, below), so no sample misses.
- **The restart.** At `lost` mdll_ctrl goes to RE_INJOFF (INJ request off; the pin falls at the next falling edge),
  then RE_STOP (RUN off at the falling edge after, for RESTOP_CYCLES = 2 edges: the ring stops at its fixed phase, the
  counter is held in its reset state by cnt_rstb = RUN), then START with RUN rising on REF's falling edge (the ring's
  first edge on REF's next rise, mdll_mux starting through the reference; the counter's first window ends on its N-th
  edge, next to the reference edge after that), and CLOSE with the warm close's acquisition, on the held code and
  band. That is a wake's restart without the bias's gating; mdll_count needs no reset path of its own.
- **The give-up.** A restart brings the window onto the reference; it cannot hold a ring whose frequency lies outside
  what the boost and the capture hold (some per cent). The watch counts its restarts since the loop was last closed
  (loop_on): at the third loss in a row with no close between (RESTART_MAX = 2), mdll_ctrl starts again from BIAS, as
  CTRL.recal does (band search, code search, a cold close). Without it a ring stepped to 0.96 of its frequency was
  restarted every 8 cycles for as long as the logic bench ran, the integrator never enabled (the failure note).
- **What it costs.** 4 flops (two 2-bit counts) and their gates: `make synth` 2625 cells, 415 flops, against 2576 and
  411 without it (main at 15291e2). The watch never fires in the logic bench's cold starts, wakes, standby, 1 % step
  or drift (check_pins fails any case that restarts the ring before a phase that can lose the window); the cold starts'
  lock flags are those of main, cycle for cycle.

Figures (the logic bench, this tree; the model's plant with tests/cases/model_params_tt.json, RTL through cocotb on
Icarus; cycles are reference cycles; "the first hit read" is the first sample after INJ's return that the logic reads
as a hit):

| case | start | watch fires (RE_INJOFF) | RUN low | window on the reference again | injection again | lock again |
|---|---|---|---|---|---|---|
| window_lost_n10: locked, the counter upset by one state (window one ring cycle early) | first miss at the upset's cycle 968 | 970.0 (2 after the first miss) | 2.00 cycles | first hit read at 975 (7 after the first miss) | 978.0 (10 after; bound 23) | 1038.0 (70 after the upset) |
| window_lost_start_n10: the cold start's request, the counter upset by three states at once (the first windows 3 ring cycles early) | first watched miss at 807 (1 after the upset) | 809.0 (2 after) | 2.00 cycles | 814 (7 after) | 815.0 (8 after; bound 23) | 873.0 (67 after the upset) |
| window_refind_n10: locked, the ring's frequency stepped to 0.96 | lost 4 cycles after the step | 972.0 and 980.0 (two restarts, each lost again in its acquisition) | 2.00 cycles each | band search again at 988.0 (20 after the step) | | 1972.0 (984 after the band search's restart; cold bound 1411) |
| lock_detect_n10's slipping step (0.96) | | 4 cycles after the step, before any DIV slip | | (restarts, then the band search, for the case's last 200 cycles) | | lock low 5 cycles after the step |

So a lost window is back on the reference 7 reference cycles after the first sample that misses (the second miss
read 2 edges after the first was taken, at RE_INJOFF's edge; 1 edge in RE_INJOFF, 2 in RE_STOP, 1 in START; the first
window at the edge after CLOSE's), and injected again 8 to 10 cycles after it; the lock flag follows in 67 to 70
cycles (the warm close's acquisition, the re-close's halvings and the lock detector, as after a wake). On reference_return_low_n10 the
window's phase after the reference's return missed twice; the watch restarted the ring 13 cycles after REF's
return and the lock flag came 80.0 cycles after it, as without the watch (the acquisition's walk took as long).

**On the model bench's plant** (cold_start and wake, the model's rows): the model bench's block simulations at tt, ss
and ff on this tree's circuits (mdll_core with xhit), run one ngspice at a time (benches/modelbench.py's
extract(corner, jobs=1), then its scenarios() and figures(); the jitter estimate left out) by a scratch driver under
signoff's corner headers and the cells' netlists of a signoff model run, drawn ring extracted, the logic of commit
79e463f; 10 min 36 s, 9 min 47 s and 10 min 41 s wall. Then the same scenarios with main's RTL (15291e2) on each
run's params.json (model/loop.py cold_start_case and wake_case):

| corner | cold_start_us, N = 8, 9, 10 (with the watch = main's) | wake_us with the watch, N = 8, 9, 10 | main's RTL | watch restarts |
|---|---|---|---|---|
| tt | 9.39, 9.20, 8.78: worst 9.39 (met, at most 20) | 0.528, 0.558, 0.528: 0.558 | the same | none |
| ss | 8.31, 8.43, 7.50: 8.43 | 0.747, 0.687, 0.908: **0.908** (met, at most 1) | 1.638, 1.347, 0.947: 1.638 | one in each wake, 30 cycles after WAKE |
| ff | 8.52, 7.87, 9.45: 9.45 | 0.428, 0.528, 0.468: 0.528 | the same | none |

At ss the wake's restart lands the window off the reference on this plant: with main's RTL the loop then closes with
no window injected (wake_n8: none of the 40 windows from 25 cycles after WAKE) and injection comes only after the
integrator has walked; with the watch the samples of the first two windows miss, the ring is restarted (RE_INJOFF 30
cycles after WAKE), every window from 5 cycles later holds the reference (its samples hit), every one from 12 cycles
after the restart is injected (the boosted ring's walk into the capture range) and the lock flag comes 100 cycles
after WAKE (189 with main's RTL). So the watch also brings the model's wake at ss under its 1 us (a run of this scratch driver, not of
signoff; the wake row's pending figure, 1.468 us, is the CI run's). The cold starts and the tt and ff wakes are main's
to the cycle.

**In transistors** (benches/realign.py, now its own bench, `signoff sim signoff/mdll.toml realign --corner tt --at nsel=10`; the runs below were made when the loop bench handed the case to it: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --at lost=1`,
the loop bench's deck, every block in transistors, the drawn ring's extraction, the logic co-simulated through
d_cosim; the loop bench's own presets and phase probe, then the reference moved LOST_RING_CYCLES = 3 ring periods
further than the loop bench's, so that the first injected reference edge comes 3.25 ring periods after the free
ring's edge and no window holds it; 36 reference cycles from INJ's rise). Cycles are counted on refi's rising edges,
k = 0 the first after INJ's rise. At tt, N = 10 (commit 546c226, `--out build/runs/realign_tt`, 4 min 57 s wall,
171 CPU s for the case's deck, presets band 26, code 16): the first windows end 2.87, 2.01, 1.16 and 0.37 ns before
REF's edge (each missed window stretches the ring's next cycle, so the next window comes some 0.85 ns later); the
watch reads the samples of edges 1 and 2 (the first two it reads, from loop_ready) and fires (RE_INJOFF at edge 3, RUN
falling after edge 4, low 20.02 ns), and from k = 8 every window holds the reference edge, 28 in a row to the run's
end (realign_resume_after = 8 cycles from the first miss), SEL opening 0.56 to 0.73 ns before refi's edge and closing
0.25 to 0.44 ns after it; the HIT pin agreed with SEL at all 36 edges (hit_pin_mismatches = 0); realign_restarts = 1.
The injected-cycle errors over the ten windows from k = 8 are +84.7 to +183.7 ps: the loop's own start at tt (the loop
bench's runs at tt, N = 10 do not lock, lock_typical), not a lock. realign_trace.txt has the cycle-by-cycle levels.

At ss, N = 10 (presets band 31, code 17; commit 7be7652's benches/realign.py, the logic as at 546c226):
- the reference edge before the window opens, as in the run that lost it (`signoff sim signoff/mdll.toml loop --corner
  ss --at nsel=10 --at lost=1 --at lost_ring=-3 --out build/runs/realign_ss_early`, 4 min 7 s wall, 143 CPU s for the
  case's deck): SEL opens 2.24, 2.18, 2.12 and 2.04 ns after REF's edge in the first four windows (the boosted ring
  walks it back by only some 65 ps a cycle: some 30 cycles to the reference); the watch reads the misses of edges 1
  and 2, RE_INJOFF at edge 3, RUN low 20.02 ns, and from k = 8 every window holds the reference, 28 in a row to the
  run's end (realign_resume_after = 8), SEL opening 0.42 to 0.58 ns before refi's edge and closing 0.40 to 0.59 ns
  after it; hit_pin_mismatches = 0, one restart; injected-cycle errors +91.6 to +153.6 ps over the ten windows from
  k = 8.
- the reference edge after the window (lost_ring = 3, the default; `... --corner ss --at nsel=10 --at lost=1 --out
  build/runs/realign_ss`, 4 min 14 s wall, 166 CPU s, the logic and the deck of 546c226; its figures read again from
  its record by this tree's benches/realign.py figures()): the first two windows miss and the third holds the
  reference (a missed window stretches the ring's next cycle, here to 3.44 and 1.96 ns against 0.99 ns: the mux waits
  for a reference edge that does not come, which moves the next window later), so the watch, reading
  from edge 1, sees one miss and does not fire: no restart, 34 windows in a row from k = 2 (realign_resume_after = 2),
  injected-cycle errors +30.3 to +132.8 ps. (That run's own benches/realign.py, 546c226's, called a window that comes
  back without a restart a failure; the bench now prints it.)

## The kick (test input)

`kick` is asynchronous and passes a two-flop synchroniser into the REF domain. On its rising edge, for
exactly one REF cycle, the one that starts at the second REF rising edge at which `kick` is high, and
only while the loop is closed (the integrator enabled), the DAC code at the pins is the delta-sigma's
code (the DAC's output register's) plus KICK.amount LSB (register 0x6, reset value the parameter `KICK`, 4),
saturating at 31: a sum after the output register, with the whole period, selected only in the kicked cycle
(ahead of the register it would have to be known an edge earlier, from the synchroniser's first flop). The
integrator and the modulator do not see it; holding `kick` high gives one kicked cycle, and a rise while
the loop is open (search, standby, hold) gives none. The extra charge on the DAC's RC filter speeds the
ring for a few filter time constants: a step in the phase the ring gathers over its N-1 free-running
cycles, which the loop then removes. The agreement bench (benches/agree.py) kicks the transistor loop
through the wrapper's din[23], and the model's run of the same RTL (model/rtl_loop.py drives `kick`;
model/loop.py kick_case) the same way; the logic bench and the model's other scenarios hold `kick` at 0.
The kick adds to the delta-sigma's code only while the loop is closed: the acquisition's boosted code
(before the close) is not kicked. tests/rtl/tb_ctrl.sv checks one kicked cycle at the second edge with
KICK = 4 and 31 (saturating), the register's reset value and write, and no kick in standby. The kicked cycle's
two edges are the only times the DAC pins pass through a sum's settling; the model (model/loop.py) and the
agreement bench read the kick at that same second edge.

## The delta-sigma on the integrator's next value; the DAC's output register

The loop's delay was one REF cycle longer than it had to be: the modulator's code was a register after the
integrator's register, so the sample taken at edge k moved the integrator at k + 1 and the DAC code at k + 2.
And the DAC pins were a multiplexer of several registers (the modulator's code, the held code, the start and
acquisition codes, the kick's sum): the transistor loop saw D[4:0] pass through 31 for 15-16 ps at the 15/16
carry. Now:

- mdll_dsm acts on the integrator's next value. The integrator gives its accumulator, its step and the form
  of its next value (nx: held, loaded, acc + step, acc - step, all-ones, zero); the modulator sums every
  moving form with its residue in parallel, saturates each form's code on its own, and
  nx (the late input, through the quantizer's sample) only selects. While the integrator holds or loads (the
  loop is open) the code is mdll_ctrl's open-loop code (start, held or acquisition code), passed through.
  The residue runs on the held or loaded value as before.
- mdll_ctrl's output register dac_q takes that code at the edge of the integrator's update: the sample taken
  at edge k moves the integrator and the DAC code together at k + 1. All five bits come from this one
  register; after it only gates whose other inputs are static in operation: dac_on (the register's first
  edge after the REF domain's reset: until then the pins show the cold code, the strap code in manual mode,
  as before), the kick's select (0 but in a kicked cycle) and lost_div (the reference loss's held code).
- Every other code reaches the pins one edge after it is chosen, as a register's output must: the
  acquisition's boosted code from the edge after the request (as before: acq_on_d is acq_on one edge ahead,
  ending at the edge that sets the capture, acq_cap_now), the base code after the capture, the held code
  after the loop opens (one edge later than before), a close's first loop code (the first update's code, at
  the edge of that update: the preset's dither is no longer shown for a cycle). The kick stays a sum after
  the register, at the second edge as before (above).
  LOOP_DELAY (3), the acquisition's counts and ACQ_HOLD are unchanged: the boost reaches the pins at the
  same edge as before.
- The path: ORFS synthesis alone with OpenSTA at ss 100 C 1.60 V on the unplaced netlist (ideal clocks,
  build-time check, not the flow's figure): the DAC register's D has 2.33 ns of slack, the integrator's own
  2.49 (2.37 before the change), the pins 1.62 (1.47, the REF domain's worst before); with the multiplexers
  after the late select (first written) the register's D had -0.23.
  The flow's figures are in docs/flow.md.

Checked: `make lint` (Verilator 5.046 -Wall, no warning), `make rtl-test` (tb_integ_dsm.sv 36 checks: new, the
code against the first-written modulator evaluated on the integrator's value after each edge, at every
accumulating edge, and the open loop's code passed through while it holds or loads; tb_units.sv 137;
tb_ctrl.sv 103, the kick at the second edge read against the output register; all passing), `make
reset-test` (`reset_x = 0`), `make cosim` (rebuilt), `make unit` (359 passed), the logic bench (below), the
fault (tests/faults/watchdog_tight_ignored.patch applies and is caught: failures = 2 of 22) and the flow
(docs/flow.md: setup +0.3116 ns, hold +0.0889 ns, 0 violations, 5 % derate; the output register's D inputs 0.65 ns
and more on the routed design). The loop's delay this leaves, measured on the transistors: docs/codestep.md.

## Band search (mdll_bandsearch)

DIV's edges are counted in a free-running 10-bit gray counter (DIV domain), read in the REF domain
through a two-flop synchroniser and turned to binary in a REF register of its own (mdll_ctrl's div_cnt,
one edge more: see "Register stages for the flow" below) at every REF edge; a read is the count just
before or just after the DIV edge nearest the REF edge, so the count c over j REF periods obeys
|c - j rho| < 1, rho = f_ring / (N f_REF). Per band (from band 0, DAC code 0): wait 4 + 1 cycles (the 1
for the binary register, so the window starts as long after the band change as before it; and until the
count is nonzero after a ring start), then at each edge decide, sequentially:
below if 128 (c + 1) <= 125 j, above if 128 (c - 1) >= 125 j, else go on; at j = 128 the side of
c / 128. The decision is registered and acted on at the next edge. "Below" steps to the next band; the first "above" band k chooses band k - 1. So the chosen
band's code-0 frequency lies at least 2.34% under the target, and with adjacent bands overlapping by at
least 5% its code-31 frequency lies at least 2.5% over it (both less the 0.8% count error of a full
window). Band 0 "above": cal_fail (the reference is under every band). Band 31 "below": DAC to 31, wait
32 + 1 cycles, measure again against 131/128: above chooses band 31, below is cal_fail (the reference is over
every band). A reference loss during the search voids the window (the band is measured again).

**The code search** (in the chosen band, after the band search; mdll_bandsearch's header has the
arithmetic). Mid-scale (code 16, the earlier start) left the ring 4 to 13% off its target, outside the
injection's capture range: with the phase reset by each injection the next window's edge lands
T_REF (1/rho - 1) from its reference edge, so the ring is captured from 0.5 ns / T_REF = 5% fast to
0.17 T / T_REF = 0.17 / N (2.1% at N = 8, 1.7% at N = 10) slow (docs/failures/logic-start-code-capture.md).
Successive approximation of the largest code that reads "below" (rho < 1, the count's threshold
K = 128/128): trials 16, then r | 8, r | 4, r | 2, r | 1; each waits 16 + 1 cycles for the DAC's filter and
decides sequentially (at j = 128 on the side of c/128: a code is misread only within eps = 1/128 = 0.8% of the
target). The start code is r + 1 (at most 31), the first code that reads at or over the target: the ring
starts between rho(r + 1) > 1 - eps and, once the delta-sigma dithers r + 1 and r + 2, (1 + eps)(1 + 1.5 LSB):
-0.8% to +3.1% with a 1.5% LSB, inside the capture range with about 0.9% to spare on the slow side. Per trial
16 + 1 + j + 2 + 1 cycles, j about 2 / |rho - 1| (far trials some 22 cycles, the nearest up to 148). ACODE.fixed = 1
skips it and starts at ACODE (16 by default).

Measured on made-up ring tables (tests/rtl/tb_units.sv, Icarus, `make rtl-test`; band 0 at code 0 f0,
3% band steps, 8.5% DAC span unless stated), REF cycles of the search alone, with the register stages
(commit 7037199) and, for comparison, without them (commit c7a0bb7):

| case | band | cycles | cycles at c7a0bb7 | margins bottom / top |
|---|---|---|---|---|
| N = 8, f0 600 MHz | 8 | 312 | 299 | 5.25% / 3.08% |
| N = 9, f0 600 MHz | 12 | 368 | 298 | 5.21% / 3.13% |
| N = 10, f0 600 MHz | 16 | 370 | 343 | 3.86% / 4.47% |
| N = 10, f0 450 MHz (slow ring) | 26 | 533 | 493 | 3.04% / 5.30% |
| N = 8, f0 760 MHz (fast ring) | 0 | 168 | 165 | 5.26% / 3.08% |
| N = 10, 2% steps, 7% span | 24 | 511 | 472 | 3.62% / 3.26% |
| N = 10, f0 380 MHz (band 31, top check) | 31 | 543 | 445 | 5.26% / 3.08% |
| reference under band 0 (f0 850 MHz, N = 8) | fail | 17 | 21 | |
| reference over band 31 (f0 200 MHz, N = 10) | fail | 352 | 287 | |

Each band costs two cycles more (the wait's one and the registered decision's one); the rest of the
differences is the count's phase: a window near a threshold decides when the floor or ceiling of j rho
first makes it sure, which depends on where the DIV edges fall against REF's, and that moved with the
search's timing (hence also the 4 cycles fewer of the band-0 fail).

The code search on the same tables (its cycles after the band search; the LSB of these tables, 0.27%, is
far finer than the core's, so most trials are near the target and take whole windows): N = 8: code 19
(rho 0.9996), 623 cycles; N = 9: code 17 (0.9948), 651; N = 10: code 12 (0.9945), 569; slow ring: code 10
(0.9971; code 11, chosen at c7a0bb7, reads 0.9997, within the count's 1/128 of the target, a side that
the count's phase decides), 510; fast ring: code 19, 602; 2% steps: code 14, 520; band 31: code 19, 536.
Every start code reads at or over the target within 1/128 and the code under it under the target within
1/128. On the logic bench's plant (the schematic's bands, LSB about 1%) the code search took 221 to 383
cycles (before the register stages).

Whole cold start on the behavioural ring of tests/rtl/tb_ctrl.sv (f0 600 MHz; SETTLE 24; release of
reset to the lock flag), code search and acquisition included: N = 8: 1060 cycles (10.60 us), N = 9: 1136
(11.36 us), N = 10: 1190 (11.90 us); at c7a0bb7 1040, 1111 and 1041. These come from an RTL bench with a crude ring (the lock there is the
code's bang-bang alone) and made-up bands with a 0.27% LSB, not from the model or the transistors.

## Lock detector (mdll_lockdet)

Blocks of 16 REF cycles while the loop is closed. Per block: the imbalance |early - late| of the
decisions the integrator takes; the walk (the running sum of the decisions, which is the integrator's code
in units of its final step) and its range over the last two blocks; and, from LOOP_DELAY edges after the
injection request on (the acquisition included), the DIV count against REF at every edge: the DIV edges
counted since the span began against the REF cycles of the span (mod 1024). Injected at every window
DIV's period is REF's and the two agree; a ring that slips (not injection-locked) gains or loses an edge
every 1/|rho - 1| cycles; an error restarts the span and marks the block.

- declare: two blocks in a row with imbalance <= 8 and the step final at their end, the walk's range over
  the two <= 16 steps (1/4 LSB at the final 1/64), and the count exact over at least 48 cycles;
- hold: any block with imbalance under 16 and no count error;
- drop: a block of one sign throughout (imbalance 16), a count error (a slip), or the loop opening.

Why (docs/failures/logic-lockdet-limit-cycle.md, logic-start-code-capture.md): the balance alone flagged
a slipping phase as lock; two 16-cycle blocks at 4 never declared a 48-cycle limit cycle that read 0, 6, 6
(its alignment to the blocks is fixed); a limit cycle with runs of R decisions of each sign gives blocks of
imbalance up to 2 R - 16 at the worst alignment and a range of R steps, so 8 and 16 accept runs up to 12 at
any alignment and a slew (imbalance 16, range 32) never; the N = 9 limit cycle on the logic bench has runs
of 14 (blocks up to 12), which dropped lock at the earlier threshold of 12 (docs/failures/logic-lockdet-drop-runs.md).
What the count does not catch (measured in tests/rtl/tb_units.sv: balanced decisions at the final step on a
DIV that slips, 1024 cycles a rate): a ring whose DIV slips once in 47.6 cycles or more often (2.1% to 10% off,
slow or fast) is never flagged; one that slips more rarely, within 2.0% of N f_REF, is flagged between its slips
(48 of 1024 cycles at 2.0% slow, 112 at 1.9%, 192 at 1.7%, 272 at 1.5%, 512 at 1.0%), each slip dropping the flag
(the longest flag 16 cycles at 1.7 to 2.0%, 64 at 1.0%). Outside the capture range (slow edge 2.1% at N = 8, 1.9%
at N = 9, 1.7% at N = 10) that is the ring 1.7 to 2.0% slow at N = 10 (1.9 to 2.0% at N = 9); inside it, a ring
whose windows take no reference edge (the wrong edge, docs/failures/logic-wrong-edge.md: 0.8% slow in the false
capture of docs/failures/logic-warm-capture-lag.md) is flagged likewise until it slips: the acquisition, not the
detector, keeps the loop off that state. A span of 64 (a ring 1.6% off slips within it) put the wake's flag at
108.8 cycles after the release, past 1 us (docs/failures/logic-lockdet-span-wake.md): the span stays 48. The block's decision is
taken one REF edge after its last sample, from registers (see "Register stages for the flow"): lock is
declared at the earliest 33 cycles after the step became final (49 with the blocks' alignment), and a
drop on a block of one sign or a count error comes one edge after that block's end. lock is gated by
ref_lost at the pin.

## Register stages for the flow (REF domain latencies)

The stock flow (docs/flow.md) missed setup in the REF domain at the slow corner by 1.62 ns: the band
search and the lock detector each ran the synchronised DIV count's arithmetic and the state's next values
in one REF cycle (docs/failures/flow-ref-setup.md). Three register stages split those paths; every one
adds a fixed latency, which changes no result of the arithmetic:

| stage | where | what is registered | latency | what moved |
|---|---|---|---|---|
| binary count | mdll_ctrl, div_cnt | the synchronised gray count in binary (the parity tree: bit 0 the parity of all ten bits) | 1 edge on every count sample: div_cnt holds the count the synchroniser's first flop took 3 edges before (2 for gray_s) | the band search's waits are 1 cycle longer (CNT_LAT = 1: SETTLE 4 + 1, CS_SETTLE 16 + 1, DAC_SETTLE 32 + 1), so a window's first count still comes 3 cycles after a band or code change; the lock detector's count check (count_chk) is loop_ready one edge late, so its span covers the same DIV edges; the first band's wait for a nonzero count is 1 cycle longer |
| band decision | mdll_bandsearch, below_q / above_q | the sequential decision on each edge's count (c = count - c0, e = 128 c - K (j + 1), the compares) | 1 edge (DEC_LAT = 1): the band or code changes one edge after the window's last count | each band and each code trial costs 2 cycles more (this and the wait's 1): the band search some 2 x (bands + 1) cycles, the code search 10 |
| block decision | mdll_lockdet, r_max / r_min, unbal_q, cnt_ok_q, cnt_decl_q, dec_q | at a block's end: the walk's extremes over two blocks (kept as running extremes u, u_max, u_min from the previous block's start, so no add lies between the walk and the range), the block's imbalance check and the count's state | 1 edge (DEC_LAT = 1): lock is declared or dropped one edge after the block's end; en = 0 still clears it at once | lock 1 cycle later in every scenario; a drop 1 cycle later |

K (j + 1) is a register (rhs: K at the window's start, +K an edge), so the decision's cycle holds only the
count's subtraction, the 18-bit difference and the compares. The lock detector's decision is the old one
delayed by one edge: the two versions run side by side on 400,000 edges of random decisions, DIV counts
with slips, count checks and enables gave the same lock flag one edge apart at every edge (1583 lock
declarations; an Icarus check of the version at commit c7a0bb7 against the one at commit 7037199, not
committed). benches/logicbench.py derives its bounds from these latencies (COUNT_LAT, DECIDE_LAT,
LOCKDET_LAT): the cold-start bound gains 2 cycles a band and a code trial, 1 for the first band's nonzero
count and 1 for the lock detector (993 to 1307 cycles before, now the figures below); the wake bound is
131 (130), the reference return's 111 (110), the lock-detect case's drop at most 2 x 16 + 2 + 1 cycles
after the step. tests/rtl/tb_units.sv's lock detector timings are 1 cycle wider (LD_DEC_LAT) and its code
search's cycle bound 5 x (16 + 1 + 128 + 2 + 1).

## Loss-of-reference watchdog (mdll_watchdog, DIV domain)

REF's rising and falling edges are counted in two 4-bit gray counters (REF domain); the DIV domain
synchronises both (two flops a bit) and calls a DIV period empty when neither count changed. It arms
after 4 periods in a row with REF seen; it flags ref_lost at the first empty period in the loop's states
(START, CLOSE, TRACK, HOLD, SB_INJOFF: DIV within a few percent of REF), at the fourth in a row in the
others (the band search, where DIV may be far faster). Flag time: d + 3 T_div after the last REF edge, d
the time to the next DIV rising edge; in lock DIV rises 0.56 to 0.67 of a period after REF's rising
edge, so 3.6 to 3.7 periods after a last rising edge and 3.1 to 3.2 after a last falling edge, for a DIV
at REF's rate (tests/rtl/tb_units.sv prints 3.56 to 3.67 and 3.06 to 3.17; 3.73 with DIV 3% slow; 4.00 at
most at any phase); the specification's limit is 4. With REF stopped low the flag comes later (mdll_watchdog's
header).
While REF is gone the REF domain does not clock: lost itself drives `inj = inj_q & ~lost`,
`dac = lost ? held code : ...` and `lock = lock_q & ~lost` (glitch-free: every other input of these
gates is a REF-domain flop that no longer clocks); the integrator, delta-sigma and band register are
frozen by the absence of their clock. On REF's return the REF domain sees lost through a two-flop
synchroniser (up to two integrator updates in between), enters HOLD and acknowledges; lost clears only
after that acknowledgement and two DIV periods with REF, so INJ never pulses; the loop then re-closes
through CLOSE. In tests/rtl/tb_ctrl.sv, counting from REF's first returning edge: ref_lost clears
after 7 cycles, INJ returns after 9, the loop closes after 25, the lock flag after 73 with the warm close's
capture hold (20 and 68 at commit 106261b, before it; 67 at c7a0bb7).

## Standby and wake

Entry (from TRACK): SB_INJOFF (integrator frozen, DAC on the rounded code, INJ falls at the next falling
edge), then one cycle later RUN = 0, one cycle later EN = 0. Release: EN = 1 two to three cycles after
the pin falls (its synchroniser), RUN = 1 SETTLE + 1 cycles later on the retained codes, INJ at the
falling edge after the next rising edge, the acquisition (the held code plus BOOST from the edge after
the request), the integrator's first update when it ends. tests/rtl/tb_ctrl.sv (SETTLE 24): EN 3, RUN 28,
INJ 29 cycles after the release, lock flag 93 (0.93 us on that crude ring) with the warm close's capture hold
(88 at commit 106261b, before it; 87 at c7a0bb7).

## Registers (mdll_regs; REF domain; write on the REF edge with we = 1; rdata registered)

| addr | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | [1:0] nsel, [2] manual, [3] standby, [4] recal (write 1, reads 0) | nsel, manual from the straps; 0 |
| 0x1 | GAIN | [2:0] gain_final (final step 2^g/256 LSB), [6:4] wake_shift | 2, 5 |
| 0x2 | SETTLE | [7:0] bias-settle count (REF cycles, EN to RUN) | strap_settle |
| 0x3 | MBAND | [4:0] manual band | strap_band |
| 0x4 | MCODE | [4:0] manual DAC start code | strap_code |
| 0x5 | ACODE | [4:0] DAC start code after a band search when [5] is set; [5] fixed (1: no code search); [7:6] BOOST, the acquisition's code offset (0: none) | 16, 0, 2 |
| 0x6 | KICK | [4:0] amount: LSB a kick adds to the DAC code for one REF cycle | parameter KICK (4) |
| 0x8 | STATUS (ro) | [0] lock, [1] ref_lost (synchronised), [2] cal_fail, [3] standby, [4] loop closed, [5] step final | |
| 0x9 | BAND (ro) | [4:0] band at the pins | |
| 0xA | STATE (ro) | [3:0] state | |
| 0xB | DAC (ro) | [4:0] DAC code (REF-domain view) | |

A strap acts (also during reset) until its register is first written.

## The co-simulation wrapper (rtl/mdll_wrap.v)

A deck lists both vectors MSB first (`[din24 ... din0] [dout23 ... dout0]`); `make cosim` builds
build/cosim/mdll_wrap.so. The write port is tied idle.

| din | signal | dout | signal |
|---|---|---|---|
| 0 | ref_clk | 4:0 | dac D4..D0 |
| 1 | div_clk | 9:5 | band B4..B0 |
| 2 | rst_n | 10 | en_n (EN through an inverting kit cell) |
| 3 | early | 11 | run |
| 4 | standby_req | 12 | inj |
| 6:5 | strap_nsel | 13 | cnt_rstb |
| 7 | strap_manual | 14 | n0 |
| 12:8 | strap_band | 15 | n1 |
| 17:13 | strap_code | 16 | lock |
| 22:18 | strap_settle (0..31) | 17 | ref_lost |
| 23 | kick (test input; 0 in normal use) | 18 | cal_fail |
| 24 | hit (mdll_core's HIT, through a kit buf_2) | 22:19 | state |
| | | 23 | 0 |

A transistor bench drives the straps as DC levels (manual mode with its preset band and code; settle 0
keeps RUN on the third REF edge after the reset's release, as the loop bench has it), `standby_req` as a
smooth step for standby and wake (give SETTLE enough cycles for the bias to restart after standby,
about 20 at 200 ns), and forces a reference loss by holding its REF source at a rail (the watchdog
counts from the last edge, rising or falling); DIV keeps clocking the watchdog from the free-running
ring. Keep rst_n low over at least one REF rising edge and give d_cosim delay=10p
(docs/failures/rtl-cosim-*.md).

## How it was checked

With the window watch (commit 546c226 and the tests after it): `make lint` (Verilator 5.046 -Wall, no warning), `make
synth` (Yosys generic synth: no latch, `check -assert` clean, 2625 cells of which 415 flops; 2576 and 411 at main,
15291e2), `make rtl-test` (Icarus 13: tb_integ_dsm.sv 36 checks, tb_units.sv 150 with mdll_winwatch's 13, tb_ctrl.sv
103, all passing; tb_ctrl.sv and tb_reset.sv tie hit to 1), `make reset-test` (`reset_x = 0`), `make cosim`
(rebuilt), `make unit` (all passing, with tests/test_logic_checks.py's records for the three window checks, the
quiet watch and lock_detect_n10's watch branch), the logic bench clean and with the watchdog fault (Results below),
the flow (docs/flow.md: `signoff sim signoff/mdll.toml flow --out build/runs/flow`, 5 min 11 s wall: setup +0.2166 ns,
hold +0.1202 ns, 0 violations, 5 % derate, all four rows met; +0.3116 and +0.0889 at bf9ee24, the worst setup path
the same one), the model bench's block simulations and scenarios at tt, ss and ff (The window watch, On the model
bench's plant: cold_start 9.39, 8.43, 9.45 us, met at every corner), and the model's cold start alone (model/study.py cold_start on tests/cases/model_params_tt.json,
parameter-set injection, 7 s): 9.41, 9.18 and 8.41 us at N = 8, 9, 10, the same as main's RTL on the same
parameters; on the measured plant neither locks, as before, and the watch never fires there.

With the warm close's capture hold (commit 106261b plus the working-tree changes of this section's runs: the hold
in rtl/mdll_ctrl.sv, comments of mdll_ctrl.sv and mdll_lockdet.sv, the tests), in this order: `make lint`
(Verilator 5.046 -Wall, no warning), `make synth` (Yosys generic synth: no latch, `check -assert` clean, 2374
cells of which 410 flops: the hold is a compare on the acquisition's sample count, no flop), `make rtl-test`
(Icarus 13: tb_integ_dsm.sv 35 checks, tb_units.sv 137, tb_ctrl.sv 103, all passing; new: the lock detector's
reach on 14 slip rates, and the wake's 5 held samples), `make reset-test` (`reset_x = 0`, now sampling after the
release too), `make cosim` (rebuilt, 14 s), the logic bench clean and on a copy with
tests/faults/watchdog_tight_ignored.patch (Results below), `python3 -m pytest -q tests` (292 passed), the flow
(docs/flow.md: `signoff sim signoff/mdll.toml flow --out build/signoff/h1_flow`, 555 s wall, 897 s CPU: setup
+0.1268 ns, hold +0.1089 ns, 0 violations, 5% derate, all four rows met; +0.2135 and +0.0867 at commit 7037199;
the worst setup path is the same one, inj_q on REF's falling edge to the pin inj, which the hold does not touch:
the difference is the placement's) and the model bench at tt (below).
tb_units.sv's lock-detector reach: balanced decisions at the final step on a DIV free-running at 1.01 to 1.05
and 0.90 to 0.99 of REF's period, 1024 cycles each; a slip every 47.6 cycles or more often is never flagged,
and no flag outlasts the cycles between two slips (the figures in "Lock detector" above).

With the register stages (commit 7037199 and its comment-only follow-up): `make lint` (Verilator 5.046 -Wall,
no warning), `make rtl-test` (Icarus 13: tb_integ_dsm.sv 35 checks, tb_units.sv 117, tb_ctrl.sv 102, all
passing), `make reset-test` (`reset_x = 0`), `make synth` (Yosys generic synth: no latch, `check -assert`
clean, 2346 cells of which 410 flops; 2274 and 378 at commit c7a0bb7: the binary count's 10 flops and
count_chk, the band search's 2 decision flops, the lock detector's two-block extremes (14) and 4 decision
flags), `make unit`
(163 passed), `make cosim` (rebuilt). Before them:
`make rtl-test` (Icarus 13: tests/rtl/tb_integ_dsm.sv 29 checks, tb_units.sv 117, tb_ctrl.sv 102, all
passing), `make reset-test` (prints `reset_x = 0`), `make lint` (Verilator 5.046 -Wall, no warning),
`make synth` (Yosys 0.69 generic synth of mdll_ctrl: no latch, `check -assert` clean, 2236 cells of
which 374 flops; without the kick 2186 and 366: the kick's synchroniser, edge flop and KICK register are
the 8 flops more), `make cosim` (rebuilt), at the merge of the kick into the logic with the code search,
the acquisition and the lock detector (commit 56527a5).
tb_units.sv's checks of the new parts: the code search on seven made-up tables (the start code at or
over the target within 1/128, the code under it under; its time), a failed calibration with it on; the
lock detector's thresholds 8 / 16, a block range of 20 steps not declared, the 0, 6, 6 limit cycle
declared, a slipping DIV (3% slow) with balanced decisions dropping lock and not declaring it, the count
span. tb_ctrl.sv: the search's code phase, the start code, the acquisition code (start code + 2), the
close after the acquisition, ACODE's reset value 0x90, the wake's codes (retained plus the boost).

## The logic bench (bench `logic`: rows logic_failures, logic_cases, reset_unknown)

    signoff sim signoff/mdll.toml logic            # or: make logic; python3 benches/logicbench.py [CASE ...]

benches/logicbench.py closes the RTL's loops around the time-step model's plant: rtl/mdll_ctrl.sv (the top,
no wrapper) on Icarus 13 through cocotb 2.1 (model/rtl_loop.py), one simulator process a case (two at a time),
the plant model/plant.py in the same Python process as cocotb. It is a command bench with no corner (the
configuration's `no_corners`): it simulates the RTL on one committed parameter set. It prints one line a case
(pass, or FAIL with every reason), then `failures = N` and `cases = M`, then runs `make reset-test`
(tests/rtl/tb_reset.sv: every output bit sampled in reset and after its release, 600 cycles in each mode with
DIV running, a pseudo-random `early`, the read address through all 16 and a standby request; a bit unknown at
any sample counts) and prints its `reset_x = N`. A simulation that cannot run (a compile error, a crash,
a cocotb test that raises, a missing record, a pin read as X or Z, the 900 s hang guard) fails every case it
serves and makes the bench exit 1; so does a reset test that does not run. Every limit is a count of
reference cycles; the simulations are deterministic (no noise; cocotb's seed is fixed at 1).

**Closing the loop.** REF rises at k x 10 ns and falls 5 ns later (a case may stop it high or low and bring
it back). The plant runs ring edge by ring edge and stops at each DIV edge, which the bench drives into
`div_clk`; every output of mdll_ctrl (dac, band, en, run, inj for the plant; lock, ref_lost, cal_fail, state,
rdata, n0, n1 and cnt_rstb for the checks) is read 1 ps after every clock edge, from 1 ps after time 0 (in reset)
on, a bit read as X or Z ending the case, and the plant's five are handed to it from then on, so RUN and INJ act from REF's falling edge and a
pin that changes at a DIV edge (INJ and the held code on a reference loss) acts on the ring's next edges. The
quantizer's decision at REF's rising edge k reaches `early` 100 ps later and is taken by the logic at edge
k + 1. rst_n is low from 0 to 13 ns (REF rising edges at 0 and 10 ns), the straps are automatic mode with
SETTLE = 24 (the bias settles in 104 ns at tt) and the case's N, standby_req changes a quarter period after a
REF rising edge, the register port is idle. Each cycle's pins, every pin change with its time (ps), the gated
windows (t0, injected-cycle error, injected, timed out), the DIV rising edges in each reference period
(`div_rises`: 1 while injection-locked, 0 or 2 at a slip) and a few internal nets (loop_on, at_final, the lock
detector's counters, the integrator) are recorded in the case's record.json.

**The plant** (docs/model.md) carries today's analog behaviour as named parameters: the ring restarted with
REF low starts on REF's next rising edge (`START_THROUGH_REFERENCE`; the logic raises RUN on REF's falling
edge); the select counter is held in its reset state 11000 while RUN = 0 (`COUNTER_RESET_STATE`), so the first
window after a restart ends on the ring's N-th rising edge; the mux's select latch takes a reference edge from
`injection.open_share` = 0.17 of a ring period before the ring's own edge t0 to the time-out
`injection.timeout` = 0.5 ns after it, a reference high when the window opens is not injected, and a window
with no reference edge by the time-out makes the ring's edge at the time-out. The logic drives five band bits;
the core's bank takes B3..B0, so bands 16 to 31 run as bands 0 to 15.

**The parameter file.** tests/cases/model_params_tt.json is generated, not written by hand: `make
model-params` runs bench `model_params` (`python3 benches/modelbench.py --params-only`: the model bench's own
block simulations, the same extract(), on the schematic at tt) and scripts/model_params.py writes its
params.json with a first key `generated` naming the command and the commit. The logic bench reads no other
bench's run. The cold starts also run on two made-up variants of it, every ring frequency x0.85 (slow) and
x1.15 (fast); the failed calibrations scale the ring so that band 0 at code 0 is 25% over the target, or the
fastest band at code 31 20% under it.

### Cases and their checks

| case | scenario | checks |
|---|---|---|
| cold_start_{typ,slow,fast}_n{8,9,10} | power-up, until the lock flag (at most 2000 cycles), 200 cycles more | the chosen band holds the target (f(band, code 0) < N f_REF < f(band, code 31) on the plant's static tuning curve); states BIAS SEARCH DACSET START CLOSE TRACK in that order; the lock flag within the bound below and within 2000 cycles (20 us), not falling again; no cal_fail, no ref_lost; at least 90% of the gated windows after the flag take a reference edge (the lock is an injection lock, not a flag on balanced decisions of a slipping phase). A target that lies outside every band (on the tuning curve, by more than 1% past the search's thresholds) must give cal_fail instead, with the failed-calibration checks |
| standby_n{8,9,10} | locked, 100 cycles, standby requested for 100 cycles | locked in TRACK at the request; INJ falls, then RUN, then EN (strictly in that order, EN within 6 cycles), STANDBY at EN's fall; the DAC code and band do not change from INJ's fall to the release; the ring stopped and INJ, RUN, EN low through standby; lock low from EN's fall to the release (until commit 106261b only a change of lock during standby was caught) |
| wake_n{8,9,10} | the release after that standby, until the lock flag (at most 400 cycles), 200 more | EN, then RUN, then INJ (EN within 3.5 cycles, RUN at least SETTLE cycles after EN); RUN rises on the retained DAC code and band; no band change after the wake, no DAC change before INJ; the lock flag within the wake bound below; 90% of the windows after it injected |
| reference_loss_{high,low}_n10 | locked, 100 cycles, REF stopped after a rising (high) or a falling (low) edge for 20 cycles | ref_lost within 4 reference periods of the last edge (the specification's limit); from the flag until REF returns INJ low, lock low, DAC code and band frozen; ref_lost not cleared before REF returns |
| reference_return_{high,low}_n10 | REF back, until the lock flag (at most 400 cycles), 200 more | ref_lost clears only after REF is back; INJ never rises while ref_lost; HOLD on the way back; INJ again; the lock flag within the reference return's bound below (111 cycles) of REF's first returning edge; 90% of the windows after it injected |
| lock_detect_n10 | locked, 100 cycles; the ring's frequency drifts at a tenth of the final step's correction rate for 200 cycles; then, once lock is high (a wait of at most 400 cycles), a 1% step for 300 cycles (captured); then, once lock is high again, a step by 0.96 for 200 cycles (outside the capture range: the ring slips) | the detector's rules at every block of the record, read from its own counters, the decisions it takes and the DIV edges of each reference period, whatever the loop's trajectory: lock rises only after two good blocks (imbalance <= 8 at the final step, the walk's range <= 16) with no slip in the 48 cycles before; once the loop has settled (two such blocks, no slip for 48 cycles) lock is flagged within 49 cycles of the first of them; it falls at the decision after a block of imbalance 16 and within 20 cycles of a slip (a reference period with no DIV rising edge, or two), and for no other reason while the loop stays closed (so a block between the thresholds keeps it: hysteresis). And the disturbances must exercise them, each from a flag that is up: the wait before each step must end on the flag (else the step is not exercised and the case fails); after the 1% step lock drops within 2 x 16 + 2 + 1 cycles and is flagged again once the loop has corrected it; after the slipping step a slip comes and lock is low within 20 cycles of the first, or (since the window watch) the watch restarts the ring before any slip and lock is low at the restart's next edge (the loop opens; the DIV count's rule at slips is tests/rtl/tb_units.sv's, on a DIV that slips at 14 rates, and the rules above judge any slip a record holds). Until the waits came the case required lock high at the cycle the 1% step came, which a drop at the drift's block of 16 (the detector's rule) or a flag a few cycles late fails with the detector doing what it must (docs/failures/logic-lockdet-check-trajectory.md). Until commit 106261b the case required a block between the thresholds during the drift, which a one-cycle shift of the cold capture removes (docs/failures/logic-lockdet-check-trajectory.md) |
| window_lost_n10 | locked, 100 cycles; the select counter upset by one state (plant.skip: its window one ring cycle early, the reference edge outside it); until the lock flag (at most 400 cycles), 200 more | the window-hit samples all hits for 20 cycles before the upset, then a miss; RE_INJOFF within MISS_RUN = 2 cycles of the first miss, after two misses in a row; INJ low, then RUN low, RUN high, INJ high, in that order; RUN low for exactly RESTOP_CYCLES = 2 cycles and rising on REF's falling edge; a window injected again within 2 + 1 + 2 + 1 + the acquisition's bound of the first miss; one restart only; the lock flag again; 90% of the windows after it injected |
| window_lost_start_n10 | the cold start until INJ rises, then the counter upset by three states at once (the acquisition's first windows three ring cycles early: the transistor case of benches/realign.py); until the lock flag, 200 more | as window_lost_n10, the first miss counted from the first sample the watch reads (LOOP_DELAY - 1 edges after the request) |
| window_refind_n10 | locked, 100 cycles; the ring's frequency stepped by 0.96 (out of what the boost and the capture hold), 40 cycles; until the lock flag (at most 2000 cycles), 200 more | RESTART_MAX = 2 restarts, then BIAS (the band search again) within one acquisition's watch of the last restart; lock low there; the lock flag again within the cold start's bound from BIAS; 90% of the windows after it injected |
| cal_fail_reference_{under,over}_every_band | the ring scaled so that the reference lies under band 0 or over every band; until cal_fail (at most 8000 cycles), 100 more | cal_fail, state FAIL, RUN low and the ring stopped after it, INJ and lock never high; under: only band 0 tried; over: the search reached band 31 and its check at code 31 |
| every case (check_pins) | | no output bit X or Z at any read, in reset and after it (the simulation ends on one); n1 n0 the case's N select at every read; cnt_rstb equal to RUN; the window watch quiet (no RE_INJOFF or RE_STOP) before a phase that can lose the window (a counter upset, the reference's stop, the slipping step, window_refind's step); rdata 0 in reset, then CTRL's value at address 0 (the register port idle; a case that writes a register fails here) |

tests/test_logic_checks.py gives each of the five scenario checks (check_standby, check_wake, check_cold,
check_lockdet, check_calfail) and check_pins a made-up record that passes and records that each must reject:
lock high through standby, a wrong entry order, a moved code, the ring running in standby; RUN before SETTLE, a
late lock flag, a DAC change before INJ, uninjected windows; a late cold lock, a band that misses the target, a
wrong state order, a lock that falls again; INJ or the ring on in a failed calibration, a band tried past band 0,
no check at code 31; a detector that keeps lock after a slip or after a block of 16, does not flag a settled loop,
or flags without two good blocks; a wrong N select, cnt_rstb off RUN, a wrong rdata, a pin read as X.

**Bounds** (REF cycles, derived from the logic's constants in benches/logicbench.py):
- Cold start, from power-up to the lock flag: 3 (reset release and its synchroniser) + SETTLE + 1 (BIAS) +
  the search + the code search + 1 + 32 (DACSET) + 1 (START) + the acquisition + the integrator's walk from
  the start code (half an LSB over it with the delta-sigma) to the code that holds the target at 1/4 LSB a
  cycle, plus 4 for the filter's lag + 4 x 14 (four halvings of the step, 1/4 to 1/64 LSB, each within one
  bang-bang limit cycle of 2 x (LOOP_DELAY + about 4)) + 48 + 1 (the lock detector: block alignment, two
  balanced blocks and the decision's edge). The search: for each band up to the first one that reads
  "above", 4 + 1 (its wait, with the binary count's edge) + j + 2 + 1 (the registered decision),
  where j = min(128, ceil(2 / |rho - 125/128|) + 1) is the window after which the sequential count is sure
  (|c - j rho| < 1), rho the band's code-0 frequency over N f_REF; the first band adds 3 / rho + 3 + 1 (the
  DIV domain's reset release, the synchroniser and the binary register). The code search: its five trials on
  the plant's static tuning curve, each 16 + 1 (its wait) + j + 2 + 1 with j = min(128, ceil(2 / |rho - 1|)
  + 1), a trial under the target
  keeping its bit; the start code is the result plus one. The acquisition: LOOP_DELAY + the window's walk
  from the start's lateness (the plant's first_edge + drift x drift_tau) at T_REF (rho(start + BOOST) - 1) a
  cycle + 4 (the filter) + 4 (the capture run) + 4 (the settling), at most 96 samples (8 and 8 until the
  acquisition was shortened: see mdll_ctrl's header). 1314 to 1442 cycles on the cases above (1236 to 1386
  at commit c7a0bb7, before the register stages; 993 to 1307 on the older plant parameters). (Until commit 9232b42 the bound had no code search or acquisition and walked from ACODE
  = 16: 501 to 855 cycles; the bound follows the logic's sequence, the 2000-cycle limit is the
  specification's.)
- Wake, from the release to the lock flag: 3 (synchroniser) + SETTLE + 1 + 1 (START) + 3 + 8 (one LSB of drift
  at 1/8 LSB a cycle) + 3 x 14 (three halvings, 1/8 to 1/64 LSB) + 48 + 1 = 131 (130 before the lock
  detector's decision was registered; 116 with the final step 1/32 LSB).
- Reference return, from REF's first returning edge to the lock flag: 12 (the watchdog's clearing, about 6,
  CLOSE and LOOP_DELAY) + 8 (one LSB of drift at 1/8 LSB a cycle) + 3 x 14 (three halvings, 1/8 to 1/64 LSB)
  + 48 + 1 = 111 (110 before the lock detector's decision was registered; 100, a rounded 96, with the final
  step 1/32 LSB).

### Results

Run: `signoff sim signoff/mdll.toml logic --out build/runs/logic3` on the tree of commit 79e463f (the window watch,
rtl/mdll_winwatch.sv, the input hit; the plant's window-hit sample and counter upset, model/plant.py and
model/rtl_loop.py; the three window cases and lock_detect_n10's watch branch), 23.4 s wall, 43.3 s CPU beside a
model bench's block simulations (18 s and 32.8 s at commit 546c226, the same lines): **failures = 0, cases = 25,
reset_x = 0**; logic_failures, logic_cases and reset_unknown met. Every case that was there gives the
line of the run below (the cold starts, standby, the wakes, the reference's loss and return, the failed calibrations,
lock_detect_n10 to its slipping step), but for lock_detect_n10's slipping step, where the watch restarts the ring 4
cycles after the step (before any DIV slip) and lock is low 5 cycles after it. The three new cases: The window watch
(above). With tests/faults/watchdog_tight_ignored.patch on an export of commit 79e463f (`git archive`, `patch -p1`,
`python3 benches/logicbench.py` there, 28.5 s wall):
failures = 2 of 25, reference_loss_high_n10 and _low_n10 (ref_lost 6.60 and 6.40 periods after the last edge, past
4): the fault is still caught.

The run before the window watch:

Run: `signoff sim signoff/mdll.toml logic --out build/signoff/logic4` on the tree of commit bf9ee24 (the
delta-sigma on the integrator's next value, the DAC's output register, the kick after it; the lock-detector case's
waits for the flag), the model's plant with tests/cases/model_params_tt.json, 17.2 s wall,
26.6 s CPU (every case's line the same as on the tree of commit 007b3bc, where the kick entered ahead of the
register): **failures = 0, cases = 22, reset_x =
0**; logic_failures, logic_cases and reset_unknown met. Against the same bench on the tree of commit de206cc
(`python3 benches/logicbench.py` in an export of that commit, 14.7 s wall; failures = 0 there too), in brackets: the cold
starts' lock flags at cycle 972, 950, 867 (988, 977, 940) for typ N = 8, 9, 10; slow 992, 763, 927 (1014, 886, 937);
fast 977, 871, 1012 (991, 905, 1031), the same bands; the wakes' flags 93.8, 92.8, 92.8 cycles after the release
(109.8, 92.8, 108.8; bound 131); the reference's return 72.5 (high) and 80.0 (low) cycles (88.5, 80.0); standby,
the reference loss, the failed calibrations unchanged; lock_detect_n10 flagged 1 cycle after the drift (the wait
ends at once), dropped 18 cycles after the 1% step at a block of 16, again 98 cycles after it, the first slip 10
cycles after the slipping step and lock low 11 cycles after it (drop 19, again 99 at de206cc, where the case had
no waits). Every window after each flag injected.

The earlier results, as history:

Run: `signoff sim signoff/mdll.toml logic --out build/signoff/h1_logic` at commit 106261b plus the working-tree
changes (the warm close's capture hold in rtl/mdll_ctrl.sv; the bench's new lock-detector rules and slipping
step, standby's lock check, the pin check of all 13 outputs; the reset test after the release), the model's
plant with tests/cases/model_params_tt.json, 39 s wall, 69 s CPU: **failures = 0, cases = 22, reset_x = 0**;
logic_failures, logic_cases and reset_unknown met. No bound, limit or case count changed.

| case | result | what the record shows (at commit 106261b, before the hold, in brackets) |
|---|---|---|
| cold_start_{typ,slow,fast}_n{8,9,10} | pass | the same bands and lock flags as before (963, 925, 976; 903, 998, 957; 934, 935, 967), every window after the flag injected |
| standby_n8, _n9, _n10 | pass | INJ 3.25, RUN 4.25, EN 4.75 cycles after the request; lock low from EN's fall to the release |
| wake_n8, _n9, _n10 | pass | lock flag 92.8, 92.8, 92.8 cycles after the release (92.8, 89.8, 92.8; bound 131); every window injected |
| reference_loss_high_n10, _low_n10 | pass | ref_lost 3.60 and 3.25 periods after the last edge |
| reference_return_high_n10 | pass | lock flag 72.5 cycles after REF's return (71.5); 201 of 201 windows injected |
| reference_return_low_n10 | pass | lock flag 81.0 cycles after REF's return (83.0, with only 176 of 200 windows injected: FAIL); 201 of 201 windows injected |
| lock_detect_n10 | pass | drift blocks 2, 4, 14, 10, 10, 2, 4, 2, 2, 6, 2, 6, lock held; 1% step: lock dropped 19 cycles after it (block of 16), again 99 cycles after it; slipping step: the first slip 11 cycles after it, lock low 12 cycles after the slip (10 slips); the rules held at every block: 2 declarations (one judged after a settled loop), 1 drop at a block of 16, 1 at a slip |
| cal_fail_reference_under_every_band, _over_ | pass | cal_fail at 41 and 397 |
| every case (check_pins) | pass | n1 n0, cnt_rstb and rdata (CTRL = nsel from cycle 4) as they must be; no X or Z read |

**The fault**, on this logic: the project copied to a scratch folder outside the tree (build/ left out), `patch -p1 <
tests/faults/watchdog_tight_ignored.patch`, `python3 benches/logicbench.py` there (37 s wall): failures = 2 of 22,
reference_loss_high_n10 and reference_loss_low_n10 (ref_lost 6.61 and 6.41 periods after the last edge, past 4),
while the clean logic fails none: the [[fault]] entry (fails = "spec:logic_failures") can now count as caught.

**The model bench with the hold**: `signoff sim signoff/mdll.toml model --corner tt --out build/signoff/h1_model_tt`
(commit 106261b plus the working tree of that time, which also held uncommitted changes to benches/modelbench.py,
model/loop.py, model/jitter.py and scripts/measure.py outside the logic; the model on block parameters from its
own simulations of the schematic at tt, the RTL through cocotb; 659 s wall, 1828 s CPU): cold_start_us = 9.35
(worst N = 10; N = 8 9.21, N = 9 8.67) and wake_us = 0.6075 (worst N = 9; N = 8 0.5875, N = 10 0.5775), both rows
met; jitter 24.48 ps (missed, as before; it does not depend on the logic). Against the README's 9.39-9.48 and
0.697 us (earlier runs, other block parameters). To separate the logic's part, the model's scenarios alone
(model/loop.py cold_start_case and wake_case, 3000 cycles and a 400-cycle wake, two at a time, 24 s) were run
again on that run's params.json with the RTL of commit 106261b: cold 9.210, 8.670, 9.350 us and wake 0.5875,
0.6675, 0.5775 us at N = 8, 9, 10. So the hold leaves every cold start and the wakes at N = 8 and 10 as they
were and brings the wake at N = 9 from 0.6675 to 0.6075 us; the rest of the difference is the parameters.

Before the hold: `signoff sim signoff/mdll.toml logic --out runs/flow2_logic` (runs/: a folder outside the tree) at commit 7037199 (the register
stages), the model's plant with the parameters measured on the schematic at tt
(tests/cases/model_params_tt.json), 46 s wall on 8 shared cores: **failures = 1, cases = 22, reset_x = 0**.
The row logic_failures is missed (one case); logic_cases and reset_unknown are met. The same bench at commit
c7a0bb7 (before the stages; `--out runs/flow2_logic_base`) also gave failures = 1 of 22, the same case,
for another reason (below).

| case | result | what the record shows (at c7a0bb7 in brackets) |
|---|---|---|
| cold_start_typ_n8, _n9, _n10 | pass | bands 24, 26, 29; lock flag at 963, 925, 976 (905, 839, 955); bounds 1416, 1424, 1428; every window after the flag injected |
| cold_start_slow_n8, _n9, _n10 | pass | bands 27, 30, 31; flags at 903, 998, 957 (791, 942, 821); bounds 1429, 1434, 1314; every window injected |
| cold_start_fast_n8, _n9, _n10 | pass | bands 20, 23, 26; flags at 934, 935, 967 (889, 817, 963); bounds 1442, 1436, 1422; every window injected |
| standby_n8, _n9, _n10 | pass | INJ 3.25, RUN 4.25, EN 4.75 cycles after the request; codes held (dac 3, 7, 3) |
| wake_n8, _n9, _n10 | pass | EN 2.75, RUN 28.25, INJ 29.25 cycles after the release; lock flag 92.8, 89.8, 92.8 cycles after it (107.8, 88.8, 91.8; bound 131, 130 before); every window injected |
| reference_loss_high_n10, _low_n10 | pass | ref_lost 3.60 and 3.25 periods after the last edge; INJ low, codes held (dac 3, band 29) |
| reference_return_high_n10 | pass | ref_lost clears 6.1, INJ 9.0, lock flag 71.5 cycles after REF's return (70.5); every window injected |
| reference_return_low_n10 | FAIL | ref_lost clears 5.8, INJ 8.5, lock flag 83.0 cycles after REF's return (bound 111), but only 176 of the 200 windows after it injected (8 timed out); at c7a0bb7 every window injected but the flag came at 130.0, past the bound 110 |
| lock_detect_n10 | pass | drift: blocks 2, 4, 14, 10, 10, 2, 4, 2, 2, 6, 2, 6 with lock held; step: lock dropped 19 cycles after it at a block of 16; lock again 99 cycles after the step |
| cal_fail_reference_under_every_band | pass | cal_fail at 41 (39), band 0 only |
| cal_fail_reference_over_every_band | pass | cal_fail at 397 (327) after bands 0-31 and band 31 at code 31 |

The cold starts lock 21 to 136 cycles later than at c7a0bb7: 2 cycles a band and a code trial and 1 for the
lock detector, the rest the count's phase in the windows near a threshold (a decision comes when the floor or
ceiling of j rho first makes it sure), which shifts the whole timing after the search, and with it the loop's
state 100 cycles after the flag, when the reference-loss cases stop REF.

**reference_return_low_n10** (the case that also fails at c7a0bb7, a listed miss): REF's first returning
edge comes at cycle 1098, INJ at 1106.5, and the acquisition's boost (code 3 + 2) is on from 1107. The window then lies inside REF's
high phase (REF already high when the select latch opens: not injected), and the ring, still on the held
code's frequency (the boost reaches it through the DAC's filter, some 4 cycles), keeps its phase against REF,
so the quantizer reads early four times in a row (1109 to 1112). The acquisition takes that run for a capture
(its premise, that an uncaptured window walks and reads early at most three times in a row, holds only once
the boost has moved the ring), drops the boost and closes at 1116; the loop then balances its decisions on the
ring edge one period before the window's edge, a slipping-free state with no injection
(docs/failures/logic-wrong-edge.md) 0.8% slow, and the lock detector, whose count does not slip within its
48-cycle span, flags lock at 1181. The first slip (windows timed out from 1197) drops the flag at 1197, the
window walks into the reference and captures at 1206, and lock returns; the flag of 1181 counts as the first
one, so 24 of the 200 windows after it are not injected. At c7a0bb7 the loop's state at the stop was another
one (the held code's fraction, the window's phase), the false capture did not happen, and the case failed on
the flag's time instead. The register stages leave the acquisition and the lock detector's criteria as they
were; the false capture is the acquisition's own weakness after a reference loss, met here at another phase.

**The model bench with the register stages**: `signoff sim signoff/mdll.toml model --corner tt --out
runs/flow2_model` at commit 7037199 (the model, on block parameters from its own simulations of the
schematic at tt; the RTL through cocotb; 27 min wall beside the loop bench): cold_start_us = 9.48 (worst
N = 10; N = 8 9.21, N = 9 8.73) and wake_us = 0.697 (worst N = 10; N = 8 0.538, N = 9 0.687), both rows met,
against 9.28 and 0.677 us before the stages: 20 and 2 reference cycles later, the search's two cycles a band
and a code trial, the lock detector's one, and the count's phase in the search's windows. Its jitter row
(24.48 ps) does not depend on the logic.

**The closed-loop transistor bench with the register stages**: `signoff sim signoff/mdll.toml loop --corner tt
--at nsel=10 --out runs/flow2_loop` at commit 7037199 (schematic, the RTL co-simulated through
build/cosim/mdll_wrap.so rebuilt from it; 42 min wall beside the model bench): start_phase_ps 250,
lock_final_error_ps 37.35, power_unlocked_mw 2.964, standby_uw 189.5, min_phase_pct 39.13, refloss_cycles
3.687, holdover_pct 0.858, final_code_mean 12.55, the same figures as before the stages to the digits
printed (refloss_flag and holdover met; min_phase and standby_power missed as before; the loop does not lock
within its window, so lock_cycles, relock_cycles, dj_pp_ps and power_mw are not printed, as before). The
bench runs in manual mode on a preset band and code (no band search), and no printed figure reads the lock
flag, which is all that the binary count and the lock detector's stage change there.

**The model's figures with this logic** (not the model bench: its scenarios alone, model/loop.py
cold_start_case and wake_case over 30 us and 4 us, on the committed tt parameter file, the RTL at commit
8ded77f through cocotb; model, parameters from the schematic): N = 8: cold start locked by the 15 ps
criterion at 7.61 us, wake 1.058 us after the release; N = 9 and 10: every window injected after 15 us
(cold) and after 1 us from the release (wake), but the loop's limit cycle swings the injected cycle's error
to 22.6 and 20.8 ps (cold) and 32.9 and 20.8 ps (wake), past the 15 ps tolerance, so no lock time (the
ring's gain per DAC LSB against the dither: docs/model.md). So cold_start (at most 20 us) would be met at N = 8
only and wake (at most 1 us) at none. The specification's relock (12 cycles from INJ's re-enable,
transistors) cannot come from the acquisition, which took at least 16 cycles after LOOP_DELAY then (8 since
lock_typical attempt 6); the loop bench was not run with this logic.

**The fault** (rerun with the logic of lock_typical attempt 6 on a copy of commit cbf18c8 with it: failures = 2 of 22,
reference_loss_high_n10 and reference_loss_low_n10 with ref_lost 6.61 and 6.41 periods after the last edge, while
the clean logic fails only reference_return_low_n10; the first run, below, was at commit 89cd67b) tests/faults/watchdog_tight_ignored.patch (the watchdog waits for four empty DIV periods in the
loop's states too, as in the band search): on a copy of commit 89cd67b with the patch applied,
`python3 benches/logicbench.py` printed failures = 14, cases = 22: reference_loss_high_n10 and
reference_loss_low_n10, which pass on the clean copy, fail with ref_lost 6.61 and 6.41 periods after the last
edge (past 4). Its [[fault]] entry (fails = "spec:logic_failures") can only show as caught by signoff once the
clean row passes.
