# The logic (rtl/): states, band search, lock detector, watchdog, standby and wake, registers

Synthesisable SystemVerilog, one module a file; the top is `mdll_ctrl` (its header gives every port and
the reasoning behind each timing). Clocks: REF (`ref_clk`, 100 MHz) and DIV (`div_clk` = RING/N from
mdll_count), never the ring. Every flop resets asynchronously; each domain leaves reset on its own
clock (mdll_rst_sync): REF on the second REF rising edge after `rst_n` rises, DIV on the second DIV
edge after RUN rises (the DIV domain is held in reset while RUN = 0). No latches. Every timing below is
in REF cycles unless it says DIV.

| file | module | what |
|---|---|---|
| rtl/mdll_ctrl.sv | mdll_ctrl | top: sequencer, code multiplexers, crossings, pins |
| rtl/mdll_integrator.sv | mdll_integrator | gear-shifted bang-bang integrator (5 integer, 8 fractional bits); regear input |
| rtl/mdll_dsm.sv | mdll_dsm | first-order delta-sigma to the 5-bit DAC code |
| rtl/mdll_bandsearch.sv | mdll_bandsearch | band search (REF domain) |
| rtl/mdll_lockdet.sv | mdll_lockdet | lock detector |
| rtl/mdll_watchdog.sv | mdll_watchdog | loss-of-reference watchdog (DIV domain) |
| rtl/mdll_regs.sv | mdll_regs | register block with reset-value straps |
| rtl/mdll_graycnt.sv | mdll_graycnt | gray-coded edge counter (DIV's edges; REF's rising and falling edges) |
| rtl/mdll_sync.sv | mdll_sync | two-flop synchroniser |
| rtl/mdll_rst_sync.sv | mdll_rst_sync | reset synchroniser |
| rtl/mdll_wrap.v | mdll_wrap | d_cosim wrapper: one 24-bit input vector, one 24-bit output vector |

## Ports of mdll_ctrl

Inputs: `ref_clk`, `div_clk`, `rst_n` (active low, asynchronous), `early` (mdll_tspc's Q: 1 = ring
early), `standby_req` (asynchronous, synchronised inside, ORed with CTRL.standby), `kick` (a test
input, below), straps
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
| 1 | SEARCH | run 1, dac 0 (31 in band 31's top check), band under test | the search is done (run = 0, DACSET) or fails (FAIL) |
| 2 | DACSET | run 0, band chosen, dac = ACODE | 32 cycles (the DAC's RC filter): run = 1, START |
| 3 | START | run 1, open loop | next edge: injection request, CLOSE |
| 4 | CLOSE | INJ 1 from the next REF falling edge | integrator on (LOOP_DELAY = 3 edges after the request): TRACK; ref loss: HOLD |
| 5 | TRACK | closed loop, lock detector | ref loss: HOLD; standby request: SB_INJOFF |
| 6 | HOLD | INJ 0, integrator, band and DAC code frozen | ref_lost clears: CLOSE |
| 7 | SB_INJOFF | INJ request 0 (pin falls at the next falling edge), DAC on the rounded integrator | next edge: SB_STOP |
| 8 | SB_STOP | run 0 (ring stops at a fixed phase, counter reset) | next edge: STANDBY |
| 9 | STANDBY | en 0 (bias and DAC gated, VCTRL held on the filter cap) | release: WAKE |
| 10 | WAKE | en 1, codes retained | SETTLE cycles: run = 1, START; a new request: STANDBY |
| 11 | FAIL | cal_fail 1, run 0, inj 0 | CTRL.recal or reset |

Cold start in automatic mode: BIAS, SEARCH, DACSET, START, CLOSE, TRACK. The ring is stopped after the
search and restarted at a REF edge, so the first injection meets it at the same phase as after a
preset start or a wake. Manual mode (CTRL.manual, strap_manual): BIAS, START, CLOSE, TRACK on MBAND and
MCODE. A standby request is acted on in TRACK. CTRL.recal restarts from BIAS in any state.
Loop closing (LOOP_DELAY = 3, the reasoning in mdll_ctrl's header): the request rises at edge k, INJ at
the pin half a cycle later, the integrator's first update at k + 3.
Codes: until the loop first closes, the integrator is preset to {start code, 1/2 LSB} and the DAC shows
the start code; once closed the DAC shows the delta-sigma output while the loop is closed and the held
code (the integrator rounded, saturating at 31) while it is open. While open after a first close the
integrator holds and its gear is set to GAIN.wake_shift (step 2^5/256 = 1/8 LSB by default), so a
re-close corrects a drift of the held VCTRL before the step halves down to the final one.

## The kick (test input)

`kick` is asynchronous and passes a two-flop synchroniser into the REF domain. On its rising edge, for
exactly one REF cycle, the one that starts at the second REF rising edge at which `kick` is high, and
only while the loop is closed (the integrator enabled), the DAC code at the pins is the delta-sigma's
code plus KICK.amount LSB (register 0x6, reset value the parameter `KICK`, 4), saturating at 31. The
integrator and the modulator do not see it; holding `kick` high gives one kicked cycle, and a rise while
the loop is open (search, standby, hold) gives none. The extra charge on the DAC's RC filter speeds the
ring for a few filter time constants: a step in the phase the ring gathers over its N-1 free-running
cycles, which the loop then removes. The agreement bench (benches/agree.py) kicks the transistor loop
through the wrapper's din[23] and the model's controller (model/controller.py, input `kick`) the same way.
tests/rtl/tb_ctrl.sv checks one kicked cycle at the second edge with KICK = 4 and 31 (saturating), the
register's reset value and write, and no kick in standby.

## Band search (mdll_bandsearch)

DIV's edges are counted in a free-running 10-bit gray counter (DIV domain), read in the REF domain
through a two-flop synchroniser at every REF edge; a read is the count just before or just after the
DIV edge nearest the REF edge, so the count c over j REF periods obeys |c - j rho| < 1, rho =
f_ring / (N f_REF). Per band (from band 0, DAC code 0): wait 4 cycles (and until the count is nonzero
after a ring start), then at each edge decide, sequentially:
below if 128 (c + 1) <= 125 j, above if 128 (c - 1) >= 125 j, else go on; at j = 128 the side of
c / 128. "Below" steps to the next band; the first "above" band k chooses band k - 1. So the chosen
band's code-0 frequency lies at least 2.34% under the target, and with adjacent bands overlapping by at
least 5% its code-31 frequency lies at least 2.5% over it (both less the 0.8% count error of a full
window). Band 0 "above": cal_fail (the reference is under every band). Band 31 "below": DAC to 31, wait
32 cycles, measure again against 131/128: above chooses band 31, below is cal_fail (the reference is over
every band). A reference loss during the search voids the window (the band is measured again). DAC start
code after the search: ACODE, 16 (mid-scale) by default: with the margins above the target sits inside
the band's DAC range, and the integrator's first step (1/4 LSB a cycle) reaches any code of the band
within about 60 cycles.

Measured on made-up ring tables (tests/rtl/tb_units.sv, Icarus, `make rtl-test`; band 0 at code 0 f0,
3% band steps, 8.5% DAC span unless stated), REF cycles of the search alone:

| case | band | cycles | margins bottom / top |
|---|---|---|---|
| N = 8, f0 600 MHz | 8 | 306 | 5.25% / 3.08% |
| N = 9, f0 600 MHz | 12 | 335 | 5.21% / 3.13% |
| N = 10, f0 600 MHz | 16 | 346 | 3.86% / 4.47% |
| N = 10, f0 450 MHz (slow ring) | 26 | 493 | 3.04% / 5.30% |
| N = 8, f0 760 MHz (fast ring) | 0 | 165 | 5.26% / 3.08% |
| N = 10, 2% steps, 7% span | 24 | 472 | 3.62% / 3.26% |
| N = 10, f0 380 MHz (band 31, top check) | 31 | 445 | 5.26% / 3.08% |
| reference under band 0 (f0 850 MHz, N = 8) | fail | 21 | |
| reference over band 31 (f0 200 MHz, N = 10) | fail | 287 | |

Whole cold start on the behavioural ring of tests/rtl/tb_ctrl.sv (f0 600 MHz; SETTLE 24; release of
reset to the lock flag): N = 8: 405 cycles (4.05 us), N = 9: 445 (4.45 us), N = 10: 461 (4.61 us). These
come from an RTL bench with a crude ring (the lock there is the code's bang-bang alone), not from the
model or the transistors.

## Lock detector (mdll_lockdet)

Over blocks of 16 REF cycles while the loop is closed it counts the early decisions: imbalance
|early - late| <= 4 in two blocks in a row, with the integrator's step final, declares lock; one block
with imbalance >= 12 (or the loop opening) drops it. lock is gated by ref_lost at the pin.

## Loss-of-reference watchdog (mdll_watchdog, DIV domain)

REF's rising and falling edges are counted in two 4-bit gray counters (REF domain); the DIV domain
synchronises both (two flops a bit) and calls a DIV period empty when neither count changed. It arms
after 4 periods in a row with REF seen; it flags ref_lost at the first empty period in the loop's states
(START, CLOSE, TRACK, HOLD, SB_INJOFF: DIV within a few percent of REF), at the fourth in a row in the
others (the band search, where DIV may be far faster). Flag time: d + 3 T_div after the last REF edge, d
the time to the next DIV rising edge; in lock DIV rises 0.56 to 0.67 of a period after REF's rising
edge, so 3.6 to 3.7 periods after a last rising edge and 3.1 to 3.2 after a last falling edge
(tests/rtl/tb_units.sv prints 3.56 to 3.67 and 3.06 to 3.17; 3.73 with DIV 3% slow; 4.00 at most at any
phase); the specification's limit is 4.
While REF is gone the REF domain does not clock: lost itself drives `inj = inj_q & ~lost`,
`dac = lost ? held code : ...` and `lock = lock_q & ~lost` (glitch-free: every other input of these
gates is a REF-domain flop that no longer clocks); the integrator, delta-sigma and band register are
frozen by the absence of their clock. On REF's return the REF domain sees lost through a two-flop
synchroniser (up to two integrator updates in between), enters HOLD and acknowledges; lost clears only
after that acknowledgement and two DIV periods with REF, so INJ never pulses; the loop then re-closes
through CLOSE. In tests/rtl/tb_ctrl.sv, counting from REF's first returning edge: ref_lost clears
after 7 cycles, INJ returns after 9, the integrator runs again after 12, the lock flag after 43.

## Standby and wake

Entry (from TRACK): SB_INJOFF (integrator frozen, DAC on the rounded code, INJ falls at the next falling
edge), then one cycle later RUN = 0, one cycle later EN = 0. Release: EN = 1 two to three cycles after
the pin falls (its synchroniser), RUN = 1 SETTLE + 1 cycles later on the retained codes, INJ at the
falling edge after the next rising edge, the integrator's first update LOOP_DELAY edges after the
request. tests/rtl/tb_ctrl.sv (SETTLE 24): EN 3, RUN 28, INJ 29 cycles after the release, lock flag 63
(0.63 us on that crude ring).

## Registers (mdll_regs; REF domain; write on the REF edge with we = 1; rdata registered)

| addr | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | [1:0] nsel, [2] manual, [3] standby, [4] recal (write 1, reads 0) | nsel, manual from the straps; 0 |
| 0x1 | GAIN | [2:0] gain_final (final step 2^g/256 LSB), [6:4] wake_shift | 3, 5 |
| 0x2 | SETTLE | [7:0] bias-settle count (REF cycles, EN to RUN) | strap_settle |
| 0x3 | MBAND | [4:0] manual band | strap_band |
| 0x4 | MCODE | [4:0] manual DAC start code | strap_code |
| 0x5 | ACODE | [4:0] DAC start code after a search | 16 |
| 0x6 | KICK | [4:0] amount: LSB a kick adds to the DAC code for one REF cycle | parameter KICK (4) |
| 0x8 | STATUS (ro) | [0] lock, [1] ref_lost (synchronised), [2] cal_fail, [3] standby, [4] loop closed, [5] step final | |
| 0x9 | BAND (ro) | [4:0] band at the pins | |
| 0xA | STATE (ro) | [3:0] state | |
| 0xB | DAC (ro) | [4:0] DAC code (REF-domain view) | |

A strap acts (also during reset) until its register is first written.

## The co-simulation wrapper (rtl/mdll_wrap.v)

A deck lists both vectors MSB first (`[din23 ... din0] [dout23 ... dout0]`); `make cosim` builds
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
| | | 22:19 | state |
| | | 23 | 0 |

A transistor bench drives the straps as DC levels (manual mode with its preset band and code; settle 0
keeps RUN on the third REF edge after the reset's release, as the loop bench has it), `standby_req` as a
smooth step for standby and wake (give SETTLE enough cycles for the bias to restart after standby,
about 20 at 200 ns), and forces a reference loss by holding its REF source at a rail (the watchdog
counts from the last edge, rising or falling); DIV keeps clocking the watchdog from the free-running
ring. Keep rst_n low over at least one REF rising edge and give d_cosim delay=10p
(docs/failures/rtl-cosim-*.md).

## How it was checked

`make rtl-test` (Icarus 13: tests/rtl/tb_integ_dsm.sv 29 checks, tb_units.sv 90, tb_ctrl.sv 99, all
passing), `make reset-test` (prints `reset_x = 0`), `make lint` (Verilator 5.046 -Wall, no warning),
`make synth` (Yosys 0.69 generic synth of mdll_ctrl: no latch, `check -assert` clean, 1548 cells of
which 283 flops, the kick's synchroniser, edge flop and KICK register among them), `make cosim` and
benches/cosim_smoke.sp (ngspice 45, the wrapper between kit cells).
