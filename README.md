# agilerelockmdll

A transistor-level multiplying delay-locked loop (MDLL) on SKY130 that makes the 0.8, 0.9 and 1.0 GHz
half-rate transmit clock of a 2 Gb/s burst-mode serial link from a 100 MHz reference (N = 8, 9, 10), and is
meant to sleep between bursts and wake in under a microsecond. Its technique is bang-bang injection locking
with a dithered DAC: a three-stage current-starved ring whose first stage is an injection mux passes the
reference's edge once every N cycles; a TSPC flip-flop samples the ring's edge against the reference as a
one-bit phase quantizer; a digital integrator at the reference rate feeds a first-order delta-sigma modulator
and a 5-bit res_high_po string DAC with an RC filter on the ring's control voltage, and the DAC's LSB toggling
is the quantizer's dither. Circuits are hand-written SPICE on the kit's devices, the logic is synthesisable
SystemVerilog (co-simulated in ngspice through d_cosim and Verilator), the benches and measurements Python.

```
 REF 100 MHz ─► clkbuf ─┬────────────────────────────► mdll_tspc CLK ── EARLY ─────────┐
                        │                                                              ▼
                        │   ┌──────────── mdll_ring ─────────────┐              mdll_ctrl (SystemVerilog)
                        └──►│ mux ─► stage ─► stage ──┬──────────┼─ RING ─┬─►   integrator ─► 1st-order ΔΣ ─ D[4:0]
                      SEL ─►│  ▲ select latch, run    │          │        │     band and code search ─ BAND[4:0]
                  RUN, EN ─►│  └── latch ─ feedback ──┘          │        │     sequencer ─ RUN INJ EN, lock,
                 BAND[4:0]►│  band bank on n1, n2               │        │     watchdog, registers
                    VCTRL ─►│  VCTRL trims the stages' starving  │        │       clocks: REF and DIV only
                            └────────────────────────────────────┘        │
   mdll_bias ─ VBN VBP ─► ring, DAC        mdll_count ◄─ RING, INJ ───────┤
   mdll_dac  ◄─ D[4:0] EN ; ─► VCTRL       ─► SEL (its window, to the mux's latch), DIV ──► logic
                                           mdll_buf ◄─ RING ─► CKOUT (to the serializer's load)
```

## Status

First cut. Every analog block is transistors, the loop's logic is co-simulated, and every locked row is run and
printed (the results table below is the CI run's). The ring (mdll_ring: mux with its select and run latches,
stages, band bank and its current generator) is drawn by layout/ring.py (klayout.db; two facing rows, 420 x 52 um)
and signed off in signoff/ring.toml: DRC clean in the kit's KLayout deck and in Magic's rules, LVS matched,
capacitance extracted, ring_high met on the extracted netlist (docs/layout.md). Since commit 036cd14 every run of
the IP (signoff/mdll.toml: bands, loop, model, agreement, duty and the block checks) simulates that extraction
(`make extracted`: Magic's netlist with its parallel fingers merged), beside the schematics of the other blocks,
which keep their estimated wire loads (the Netlist column of Results). On the drawn ring: the band bank is binary
within the bank bench's 10 % (bits 0 and 1 on larger MIM units for their fixed bottom-plate load: docs/bands.md);
the stages' pfets at the minimum length and the mux's select latch sized for its drawn wiring, so that the
reference at the window's centre is injected cleanly again (-0.095 T to +0.51 T at tt, 4.4 ps short at the
quantizer's flip: docs/injection.md).
In the clean-clone CI run of bdc31df (`CI=true bash .ci/run`, 8 cores, 24 GB, docs/ci.md, The runs: green in
3573 s, SIGNOFF OPEN and SIGNOFF PASS, faults 3 of 3 and 1 of 1; the table below is from the run of 76fca91, the
same circuits, every figure the same), 14 of 22 rows met: the band rows
(range_low, range_high, band_overlap: overlap at least 5.577 %) at all six band runs; the reference-loss flag (3.74
cycles at most) and the holdover (1.03 %) in the loop bench; the model's cold start (10.86 us) and wake (0.518 us);
the logic bench's cases, its case count and its reset test (docs/logic.md); the flow's rows. The plant is the
merged one: the current generator's V-to-I nfets at l = 0.5 (na pole 1.7-6.5 ns) and a bias that make the DAC's span
a fixed share of the band, the DAC's string through two switch levels in serpentine order (259 transistors; every
code step switches one level: docs/attempts/ci_time-5.md) with a two-pole filter, and the logic's window watch
(rtl/mdll_winwatch.sv, the core's HIT sample), which restarts a ring whose window has lost the reference
(docs/logic.md). Its loop runs: locked at tt, N = 8 in 49 cycles and N = 9 in 55, not at N = 10 (25.6 ps); at ss,
N = 10 in 40, at ff, N = 8 in 60 and N = 10 in 41, not at ss, N = 8 (docs/loop.md); min_phase 33.6 % at ff, N = 8
(40.8-41.5 % at tt and ss). The loop's delay from a sample to the ring's 63 %: 3.94-4.01 reference cycles at tt
(target 5: met), 4.88-5.52 at ss and 3.13-3.24 at ff on the DAC before (docs/codestep.md). The model's agreement with
the transistors after a kick: 11.0 % at ff, 25.2 % at ss, not measured at tt (the loop not locked before the kick).
Not met yet, with the reasons in signoff/pending: the loop within 50 cycles at every run and the rows read after
lock; the injection as a phase reset (injection_phase_reset: four recorded attempts; the buffered-mux variant that
meets it at tt and ss costs the band rows); one LSB at 30 ps (lsb_q_n10: 29.9-48.6 ps); the model's jitter estimate
(12.86 ps); the model's agreement at every corner; CI's time under 2700 s (ci_time).
The logic goes through the stock OpenROAD flow (flow/run.sh, sky130hd, slow and fast corners on the platform's one
nominal RC corner, 5% derate; docs/flow.md). The stretch rows duty (39.2 % on three sigma of 20 mismatch samples,
at least 48) and standby_power (84.7 uW, at most 50) are missed (docs/duty.md).

## Results

<!-- RESULTS BEGIN (written by scripts/readme_results.py) -->
Made by `CI=true bash .ci/run on a clean clone (make test)` at commit 76fca91 (the whole `signoff run signoff/mdll.toml`); every status is
signoff's own. 'Netlist': 'extracted ring' is the drawn ring's extraction (mdll_ring: mux, stages, band
bank and generator, layout/ring.py) with the schematics of the other blocks (circuits/, with their
estimated wire loads); the model rows come from the Python time-step model on this corner's block
simulations (jitter: an estimate from device noise); 'RTL' the logic's simulation; 'routed logic' the flow.

| row | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| range_low | lowest frequency: slowest band at the lowest DAC code | at most 800 | 718.24 | MHz | ff temp=-40 | 295.4 | 718.24 | met on the schematic | extracted ring |
| range_high | highest frequency: fastest band at the highest DAC code | at least 1000 | 1042.3 | MHz | ss temp=125 | 1042.3 | 1927.3 | met on the schematic | extracted ring |
| band_overlap | least overlap of any two adjacent bands, (f_max of band k - f_min of band k+1) / f_min of band k+1 | at least 5 | 5.5772 | % | ff temp=-40 | 5.5772 | 6.3422 | met on the schematic | extracted ring |
| lock_typical | reference cycles from the start (preset codes, ring a quarter period off) until the injected cycle's period error stays within 15 ps | at most 50 |  | cycles |  |  |  | not measured | extracted ring |
| lock_corners | the same lock at every corner, at both ends of the multiplication | at most 50 |  | cycles |  |  |  | not measured | extracted ring |
| relock | reference cycles from injection re-enable after wake until the injected cycle's period error stays within 15 ps | at most 12 |  | cycles |  |  |  | not measured | extracted ring |
| det_jitter | reference-rate deterministic jitter after lock, before trim: peak-to-peak spread of the output periods over 20 reference cycles | at most 30 |  | ps |  |  |  | not measured | extracted ring |
| min_phase | shortest high or low phase at the output, as a share of the nominal period, through standby entry, wake and reference loss | at least 40 | 33.638 | % | ff nsel=8 | 33.638 | 41.465 | missed on the schematic | extracted ring |
| refloss_flag | nominal reference periods from the last reference edge until reference loss is flagged | at most 4 | 3.744 | cycles | ss nsel=8 | 3.6867 | 3.744 | met on the schematic | extracted ring |
| holdover | largest output frequency error on frozen codes once reference loss is flagged, as a share of N times the reference | at most 3 | 1.0326 | % | ss nsel=8 | 0.32442 | 1.0326 | met on the schematic | extracted ring |
| power | supply power while locked at 1.0 GHz, output buffer and logic's analog interface included | at most 12 |  | mW |  |  |  | not measured | extracted ring |
| standby_power | supply power in standby | at most 50 | 84.812 | uW | tt nsel=10 | 84.812 | 84.812 | missed on the schematic (stretch) | extracted ring |
| cold_start | power-up to lock (the injected cycle's period error within 15 ps), band search included, worst of N = 8, 9 and 10 | at most 20 | 10.86 | us | tt | 10.27 | 10.86 | met on the schematic | model (block simulations with the extracted ring) |
| wake | standby release to lock on retained codes (the injected cycle's period error within 15 ps), worst of N = 8, 9 and 10 | at most 1 | 0.51751 | us | tt | 0.43749 | 0.51751 | met on the schematic | model (block simulations with the extracted ring) |
| jitter | integrated rms jitter, 100 kHz to 50 MHz, at 1.0 GHz: an estimate from device noise (.noise and impulse-sensitivity runs), not a noise simulation | at most 8 | 12.856 | ps | tt | 12.856 | 12.856 | missed on the schematic | model (block simulations with the extracted ring) |
| model_agreement | the model's settling time after a phase step against the transistors', as a share of the transistors'; the step is in the quantizer's phase error (the phase the ring gathers over its N-1 free-running cycles), made by a DAC code kick | at most 20 |  | % |  |  |  | not measured | extracted ring, and the model |
| duty | output duty cycle under mismatch, ring and buffer bench | at least 48, at most 52 | 39.516 | % | tt, 3sigma of 20 samples | 39.516 | 47.558 | missed on the schematic (stretch) | extracted ring |
| logic_failures | failed cases of the self-checking bench that closes the logic's loops around the model, a calibration that can't succeed among them | at most 0 | 0 | cases | tt | 0 | 0 | met | RTL |
| logic_cases | self-checking cases run: cold start with band search, wake, standby, reference loss, lock detection, a failed calibration | at least 6 | 25 | cases | tt | 25 | 25 | met | RTL |
| reset_unknown | output bits unknown after reset, Icarus reset test | at most 0 | 0 | bits | tt | 0 | 0 | met | RTL |
| flow_setup | worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.2166 | ns | tt | 0.2166 | 0.2166 | met | routed logic |
| flow_hold | worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.1202 | ns | tt | 0.1202 | 0.1202 | met | routed logic |
| flow_violations | detailed-route DRC and antenna violations of the routed logic | at most 0 | 0 | markers | tt | 0 | 0 | met | routed logic |
| flow_derate | on-chip derate that the flow's timing applied, early and late, on cells and nets | at least 5 | 5 | % | tt | 5 | 5 | met | routed logic |

Notes on rows:

- holdover: its figure is measured with the reference stopped high (the loop bench stops it a quarter period after a rising edge), from the flag on (ref_lost high: injection off, the DAC on the held code). Until the flag (at most 4 reference periods: refloss_flag), a reference that stops low holds each select window open until the time-out of the mux's select latch, so one output cycle in each of those reference periods is longer by up to that time-out (the header of mdll_mux, the ring's first stage, gives that cost for one window); no row bounds the output frequency before the flag.
- wake: its figure is the model's time to the 15 ps lock (the loop bench's criterion). The lock pin (mdll_ctrl's lock, the lock detector's flag) rises after it: 93 REF cycles after a wake's release on the logic's RTL bench (tests/rtl/tb_ctrl.sv), at most 131 (1.31 us) by the logic's bound (The logic, sections Standby and wake, and The logic bench, Bounds).
<!-- RESULTS END -->

Every figure above is printed by `signoff run signoff/mdll.toml` (the CI run named under the table). signoff's
status says "on the schematic" for every transistor row, as a bench's cells are not all drawn: the ring in them is
its drawn layout's extraction, the other blocks are schematics (the Netlist column). The loop's figures
are from noiseless transient runs: dj_pp_ps is deterministic jitter, not random jitter. Rows still unmet or not
built stand in [signoff/pending](signoff/pending), which every CI run prints.

## Set-up

What it needs, which it does not build: ngspice 45 (with XSPICE d_cosim and vlnggen), Verilator, Icarus Verilog,
Yosys, KLayout's Python module (in `PYTHON_EXE`), the sky130A kit under `PDK_ROOT`, the stock OpenROAD flow under
`FLOW_HOME` (the flow bench of `make test`), Python 3 with the packages of requirements.txt, the locked limits in
../shared/lock beside the clone, and **signoff**, the project's sign-off command (`signoff help`). signoff's last
line is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
signoff/pending.

    make lock     # the main job: one closed-loop transistor run at typical, N = 10: signoff's table of its rows,
                  # the lock transient (docs/plots/lock_tt_n10.png) and the rows not met; it fails only when
                  # the run could not run, not when a row misses
    make test     # the whole CI (`.ci/run` calls it): builds everything from source, runs the project's own
                  # tests, then `signoff run` on signoff/mdll.toml and signoff/ring.toml, whole, prints
                  # signoff/pending, and fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN

How long they take here (8 cores):
- `make lock`: some 12.5 minutes on one core: 749 s wall and 745 CPU s for `signoff sim signoff/mdll.toml loop
  --corner tt --at nsel=10` on the circuits of commit bdc31df (drawn ring extracted), beside a code-step run and two
  injection runs for its first 7 minutes (docs/loop.md); 2767 s wall (1288 CPU s) as one of CI's runs, 13 at a time.
- `make test`: 3573 s (60 minutes, green) in the clean-clone run of bdc31df on the idle machine (`CI=true bash
  .ci/run` in a fresh clone, empty HOME; 24,323 CPU s in its 21 command runs), 3392 s in that of 8350c1e and 3759 s in
  that of fd87000 (the same work: over the 3600 s bound in that run), 2784 s in that of 76fca91 (the same circuits;
  19,071 CPU s) and 2600 s in that of e20e604 (17,446 CPU s). The project holds it to 3600 s, then
  2700 (aim 1800: signoff/pending, ci_time); the earlier runs and where the time goes: docs/ci.md, The runs.

The other targets (`CORNER=ss` or `ff` for another corner where a bench takes one; typical by default):
- `make signoff`: both configurations whole, the drawn ring's beside the IP's, both verdicts and signoff/pending (make test's last step; docs/ci.md, How the work is scheduled)
- `make unit`: the Python unit tests (pytest on tests/)
- `make cosim`: the logic's Verilator library for d_cosim (build/cosim/mdll_wrap.so)
- `make rtl-test`, `make reset-test`, `make lint`, `make synth`: the logic's Icarus tests, its reset test, Verilator lint, Yosys synthesis
- `make bands`: the transistor band bench and its tuning curves (docs/bands.md)
- `make bench-ring` (and `bench-tspc`, `bench-count`, `bench-dac`, `bench-bias`, `bench-buf`): one block's own bench
- `make bench-bank`, `make bench-dacfilter`: the block checks that catch the circuit faults (the drawn band bank's bit weights on the extraction; the DAC filter's time constant)
- `make bench-bank-drawn`: the band-bank bench in signoff/ring.toml
- `make injection`: the injection transfer bench at N = 10 (docs/plots/injection_tt.png; docs/injection.md)
- `make codestep`: the code-step bench, DAC code steps open loop and the ring's period cycle by cycle from the step (docs/codestep.md)
- `make behavioural`: the loop on behavioural stand-ins (`REAL="count tspc"` takes those blocks as transistors; its deck in build/behavioural/)
- `make model`: the model bench (block simulations, then the time-step model; docs/model.md)
- `make model-replay`, `make model-study`, `make plant-measured`: the model on the measured plant: its replay of the tt loop runs, what lock needs, and the measured section of its parameter file (docs/model.md)
- `make model-params`: the logic bench's plant parameters from the model bench's block simulations at tt (tests/cases/model_params_tt.json)
- `make logic`: the logic bench, the RTL through cocotb on Icarus closed around the model's plant, then the reset test (docs/logic.md)
- `make agree`: the agreement bench, the model against the transistors on a DAC code kick at N = 10 (docs/model.md)
- `make duty`: the duty bench, the free ring through the output buffer, 20 mismatch samples (docs/duty.md)
- `make flow`: the stock OpenROAD flow on the logic, through its bench (docs/flow.md)
- `make layout`: the ring's layout, build/gds/mdll_ring.gds and docs/plots/ring_layout.png
- `make extracted`: the drawn ring's extraction, parallel fingers merged, which every bench simulates
- `make layout-check`: the drawn ring's sign-off alone (signoff/ring.toml; `ONLY=drc,lvs` for some checks)
- `make datasheet`: docs/datasheet.md from the last whole run of both configurations
- `make pending`: prints signoff/pending; `make clean` removes build/

## Blocks

| subckt | file | ports | what it is |
|---|---|---|---|
| mdll_ring | circuits/mdll_ring.sp (+ mdll_mux.sp, mdll_stage.sp, mdll_band.sp) | VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING | three-stage lightly starved ring, stage 1 the injection mux (low-threshold NMOS there only) with its own select latch (opens on RING's fall while REF is low, holds until the reference has taken the mux's output, or a time-out) and run latch (RUN stops it after a whole phase; RUN rising with REF low makes the first edge on REF's rise), five-bit binary switched-MIM band bank (B4 added: 32 bands of 2-7% instead of 16 of 6-10%, so that the DAC's span in a band exceeds the band step by 5%); its starve current comes from its own generator: a drive replica (follows the stages' drive over the corners) plus 0.42 I_u from VBN, plus a VCTRL part against a replica of the DAC's mid-code level (V-to-I nfets at l = 0.5, fed from VBP, a share of the drive replica), whose gain grows with the band; EN (added) gates that generator, so it stays settled while RUN stops the ring |
| mdll_tspc | circuits/mdll_tspc.sp | VDD VSS CLK D Q | TSPC flip-flop, the one-bit phase quantizer (Q = 1: ring early) |
| mdll_count | circuits/mdll_count.sp | VDD VSS CLK RSTB N0 N1 INJ SEL DIV | TSPC select counter, divide by 8, 9, 10; SEL = its state window gated by INJ (added: the gate outside it delayed the window by 180 ps), DIV; reset to state 11000, so the first window after a restart ends on the N-th edge |
| mdll_dac | circuits/mdll_dac.sp | VDD VSS EN D0 D1 D2 D3 D4 VBP VCTRL | 5-bit res_high_po string DAC, one transmission gate a tap behind a deglitched predecoder (no intermediate code reaches a tap at the 15/16 carry), two-pole RC filter, EN gating; generated by scripts/gen_dac.py |
| mdll_bias | circuits/mdll_bias.sp | VDD VSS EN VBN VBP | beta-multiplier bias with start-up, EN gating; VBP is a seventh of a drive replica's current, not I_u |
| mdll_buf | circuits/mdll_buf.sp | VDD VSS IN OUT | inverter-chain output buffer |
| mdll_core | circuits/mdll_core.sp | VDD VSS REF CKOUT EN RUN INJ RSTB N0 N1 D0..D4 B0..B4 EARLY DIV HIT | the analog top (no leaf); a kit clkbuf_4 drives REF into the mux and the quantizer; B4 (after B3) is the band bank's fifth bit; HIT (added after DIV) is the window-hit sample, a second mdll_tspc clocked by the buffered reference that samples SEL, so that the logic (rtl/mdll_winwatch.sv) sees a window that has lost the reference and restarts the ring through it (docs/logic.md, The window watch) |

Port changes from the block interface, with their reasons: mdll_ring and mdll_core gained B4, the band bank's fifth
bit (after B3; the logic drives five band bits); mdll_ring gained EN (after RUN: the generator is gated by the bias's
enable, not by RUN); mdll_count gained INJ (after N1: injection enable inside the counter, no gate after it). mdll_core gained HIT (after DIV: the window-hit sample for the logic's window watch, which no port of the
block interface shows: the logic sees REF and DIV only, and neither says whether a reference edge fell in SEL). The levels and timing each block holds to its
neighbours are in [docs/interfaces.md](docs/interfaces.md). Benches probe xcore.ring, xcore.vctrl and xcore.sel
inside the core; ngspice names a port by the net outside it, so CKOUT, DIV and EARLY are probed as the
bench's nets ckout, div and early.

Logic (rtl/, one module a file; [docs/logic.md](docs/logic.md) gives the states, the band search, the
lock detector, the watchdog, standby and wake, the registers and the wrapper's bit map): mdll_ctrl.sv
(the top: start-up sequencer, code multiplexers, crossings), mdll_integrator.sv (gear-shifted bang-bang
integrator, 5 integer and 8 fractional bits, final step 1/64 LSB, a step-back at the end of a slew), mdll_dsm.sv (first-order delta-sigma
to the 5-bit code), mdll_bandsearch.sv (DIV cycles counted against REF, upward from band 0 at code 0;
cal_fail when no band holds the target), mdll_lockdet.sv, mdll_watchdog.sv (loss of reference, DIV
domain), mdll_regs.sv (register block with reset-value straps), mdll_graycnt.sv, mdll_sync.sv,
mdll_rst_sync.sv, mdll_winwatch.sv (the window watch: two misses in a row of the core's window-hit sample restart the ring through the reference), and mdll_wrap.v (one 25-bit input and one 24-bit output vector for d_cosim; EN leaves
it as its complement, through an inverting kit cell). The logic's outputs reach the core through kit
standard cells (sky130_fd_sc_hd__buf_2, inv_2 for EN); EARLY, DIV and HIT reach it through buf_2. The logic
drives five band bits (B4..B0), which the core takes. `make rtl-test` (Icarus self-checking
benches), `make reset-test` (prints `reset_x = N`), `make lint` (Verilator -Wall), `make synth` (Yosys).

## Layout of the repository

| path | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, header comments giving topology, ports and sizes |
| rtl/ | the logic, one module a file |
| benches/ | block benches (`*.sp`), the command benches (`bands.py`, `loop.py`, `modelbench.py`, `agree.py`, `logicbench.py`, `flowbench.py`, `injection.py`), the block checks `bank.py` (the band bank's binary weights, through the extracted ring's nodes, or the schematic's bank alone under `--schematic`) and `dacfilter.py` (the DAC filter's time constant), the behavioural stand-ins |
| scripts/measure.py | the measurements every bench figure comes from (tested in tests/test_measure.py) |
| layout/ring.py | the ring's layout (klayout.db; `make layout` writes build/gds/mdll_ring.gds and docs/plots/ring_layout.png); `make extracted` its extraction with the parallel fingers merged, the ring's netlist in every bench; `make layout-check` signoff/ring.toml alone; layout/ring_test.toml: one stage and one MIM unit |
| scripts/net_caps.py | a net's capacitance in an extracted netlist (tested in tests/test_net_caps.py) |
| scripts/merge_parallel.py | an extracted netlist's parallel fingers merged into one device with m, for the simulations (tested in tests/test_merge_parallel.py) |
| scripts/lock_report.py | make lock's report: signoff's table of the loop run's rows, its plot copied, the rows not met, and a failure only when the run could not run (tested in tests/test_lock_report.py) |
| scripts/datasheet.py | the datasheet's generator (`make datasheet`): docs/datasheet.md from a whole signoff run's reports of both configurations, every status signoff's (tested in tests/test_datasheet.py) |
| signoff/ | mdll.toml and ring.toml (the configurations), mdll.limits.toml and ring.limits.toml (the specification's limits, locked), pending |
| tests/ | unit tests of the measurements and the logic's Icarus test; tests/cases holds the project's own inputs |
| tests/faults/ | the deliberate test bugs of the [[fault]] entries of signoff/mdll.toml and signoff/ring.toml, patches that signoff applies to a copy |
| docs/ | interfaces.md, failures/ (each design failure met, its cause and fix), attempts/ (each recorded attempt at a row), plots/ |

Faults (signoff/mdll.toml and signoff/ring.toml, each a slip a designer could make, with the part it tests):

| fault | the slip | the check that must catch it |
|---|---|---|
| watchdog_tight_ignored | the watchdog waits for four empty DIV periods in the loop's states too, as in the band search (logic) | logic_failures (the logic bench: reference_loss_high_n10 and _low_n10 fail with it, none on the clean logic) |
| band_bit4_weight | the band bank's bit 4 drawn with bit 3's number of units, in the schematic and the layout alike (circuit; LVS still matches) | the band-bank bench (benches/bank.py, seconds) on the drawn ring's extraction: bit 4's switched capacitance 7.85 units against 16 at tt |
| dac_filter_cap_small | the DAC's filter capacitor a hundredth of its area, a misplaced decimal point (circuit) | the DAC-filter bench (benches/dacfilter.py, seconds): the filter's time constant 7.97 ns against its 20 ns bound; cold_start misses with it too (the model, on the DAC's measured filter) |
| ring_layout_tap_missing (signoff/ring.toml) | the n-tap strip under the ring's PMOS sections not drawn (layout) | drc (Magic's n-well tap and latch-up rules) |

The references are cited by title and section: Ferriss, "Fractional-N Synthesizer Architectures with Digital
Phase Detection" (doctoral dissertation, University of Michigan), sections 2.3-2.4 (single-bit phase
quantizer), 3.2-3.3 (quantizer gain with dither) and 5.2 (first-order delta-sigma and 5-bit string DAC with RC
filter).
