# The stock OpenROAD flow on the logic (bench `flow`)

*Commits named here that main's history does not hold (7037199, ff16eb0) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

The rows flow_setup, flow_hold, flow_violations and flow_derate judge the logic (rtl/, top mdll_ctrl) through
the kit's stock flow: OpenROAD-flow-scripts (ORFS, `$FLOW_HOME`), platform sky130hd, RTL to a routed GDS.
The figures are from the flow's own reports on its routed and extracted layout (OpenRCX), not from a
simulation.

**One RC corner at both Liberty corners.** The final extraction (OpenRCX) uses the platform's one rules file,
$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules (the platform's config.mk, RCX_RULES), and the earlier stages the
one set of layer resistances and capacitances of its setRC.tcl: nominal wiring. The same parasitics are applied at
the slow Liberty corner (ss_100C_1v60) and at the fast (ff_n40C_1v95), so the slow corner is not timed at the
wiring's maximum RC nor the fast (hold) at its minimum. The stock sky130hd platform offers no other RC corner
(its folder holds one rules file and one setRC.tcl, read on this machine), so the flow times each Liberty corner on
nominal wiring; the slack figures below carry that, and the row's worst slack is not a worst-RC figure.

## What runs

`flow/run.sh [WORK]` (default build/flow; the bench gives it `$SIGNOFF_DIR`) empties WORK's results, reports,
logs and objects, takes the RTL list RTL of the Makefile (`make print-rtl`) and runs ORFS's own Makefile
from WORK (`make -f $FLOW_HOME/Makefile WORK_HOME=WORK DESIGN_CONFIG=flow/config.mk finish`). Nothing of ORFS
is copied: every result, report and log lands in WORK/{results,reports,logs,objects}/sky130hd/mdll_ctrl/base.
The stages are ORFS's: Yosys synthesis (read_slang), floorplan, placement, clock tree, global route,
detailed route with antenna repair, fill, final extraction and report, GDS. OpenROAD runs with 2 threads.

flow/config.mk sets what is the design's:

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow = sky130_fd_sc_hd__ss_100C_1v60, fast = sky130_fd_sc_hd__ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib) | both corners in every OpenROAD session, so that repair and the reports see both |
| ADDER_MAP_FILE | empty | ABC maps the adders for speed; the platform's full-adder cells ripple at 0.8 ns a bit at the slow corner (docs/failures/flow-ripple-adders.md) |
| CORE_UTILIZATION, CORE_MARGIN | 30%, 4 um | a small die (some 2000 cells) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 2 | room at the cells' met1 pins: 773 markers after the router's first pass rather than 1270, one pass fewer |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns, 0.1 ns | repair to a margin over zero |
| NUM_CORES | 2 | |
| POST_FINAL_REPORT_TCL | flow/final_corners.tcl | after the stock final report: the worst slack of each path group at each corner (report_checks -format slack_only), each corner's worst paths, and the constraints as timed (write_sdc) |

Synthesis maps with the platform's typical Liberty (tt_025C_1v80); every OpenROAD step from the floorplan on
times, repairs and reports at the two corners above. The slow Liberty is the slow corner that signoff takes
for sky130hd by default: 1.60 V, 100 C. The specification's supply is 1.8 V +-5%, so 1.71 V at least, and its
temperature reaches 125 C, which no hd Liberty covers; the lower supply is taken to stand in for the higher
temperature (not measured).

## Constraints (flow/constraint.sdc)

- REF: `ref_clk`, 10 ns. DIV: `div_clk`, 3.9 ns (256 MHz). DIV is RING/N from mdll_count (N = 8, 9, 10). In
  lock it runs at 80 to 125 MHz (0.8 to 1.0 GHz over N), but the band search and manual mode run any band at
  any DAC code, and the band bench's fastest ring is 2026 MHz (ff, -40 C, band 31 at code 31; docs/bands.md),
  253 MHz at N = 8; the watchdog's header allows DIV up to about 2.5 times REF.
- Clock uncertainty 0.10 ns for setup, 0.05 ns for hold, on both clocks.
- On-chip derate: `set_timing_derate -early 0.95` and `-late 1.05`, each with `-cell_delay` and with
  `-net_delay`: 5% on cells and nets, clock and data paths.
- REF and DIV are asynchronous: every crossing is a two-flop synchroniser and both counts that cross are
  gray-coded. No hold check across them (`set_false_path -hold`), and each direction keeps a bound on its data
  path, `set_max_delay 3.0 -ignore_clock_latency` (under the fastest DIV period, so the bits of a gray count
  stay within one change of each other). DIV's flag ref_lost reaches inj, dac, lock and ref_lost through one
  gate each; that path gets the same 3.0 ns inside the block (the REF output delay, which OpenSTA takes off a
  path delay to a port, is added back; docs/failures/flow-div-pin-bound.md).
- Ports against REF: inputs 2.0 ns late (20% of the period) and 0.1 ns early; `early`, the quantizer's Q,
  1.0 ns late (its clock-to-Q is 0.21 to 0.22 ns at ss, 1.71 V, 125 C, on the schematic:
  `signoff sim signoff/mdll.toml tspc --corner ss` at commit bf8ccba, tcq_rise_ps 206.72, tcq_fall_ps 217.84;
  doubled for a layout's wiring, plus 0.5 ns of wire); outputs 2.0 ns late, 0 early. Inputs are driven by a kit inv_2, outputs load
  20 fF.

## The bench

`signoff sim signoff/mdll.toml flow` (or `make flow`) runs `python3 benches/flowbench.py`, a command bench
with `no_corners` (the flow has its own two Liberty corners). It runs flow/run.sh in `$SIGNOFF_DIR`, then
reads the flow's reports and prints:

| figure | from |
|---|---|
| setup_slack_ns | the least slack over every path group (setup, recovery, the crossings' path delays) at the slow and the fast corner, after the final extraction (reports/.../6_mdll_corners.rpt), checked against the stock report's all-corner worst slack (6_finish.rpt) |
| hold_slack_ns | the least hold and removal slack over both corners, same report |
| violations | detailed-route DRC markers (5_route_drc.rpt, checked against the router's last count in logs/.../5_2_route.log) plus the antenna checker's last pin count after routing |
| derate_pct | the least of (late - 1) and (1 - early), in %, over cell and net delays, clock and data, rise and fall, of the global set_timing_derate lines that OpenSTA writes back from the final session (reports/.../6_mdll_as_timed.sdc) |

A flow that stops, or a report that is missing, cut short or unreadable, ends the bench with a non-zero exit and
no figure (tests/test_flowbench.py).

## Figures

**The run of the logic with the window watch** (rtl/mdll_winwatch.sv and the input hit, timed as early:
flow/constraint.sdc; commit 546c226; `signoff sim signoff/mdll.toml flow --out build/runs/flow`, 2 OpenROAD threads,
with other simulations on the machine; 5 min 11 s wall for the bench, 311 s for the flow itself, 465 CPU s): flow_setup
**+0.2166 ns** (met; the slow corner, REF, inj_q on REF's falling edge to the pin inj, as before), flow_hold
**+0.1202 ns** (met; the fast corner, asynchronous), 0 violations, 5 % derate: all four rows met. Worst slack of each
path group (ns), 6_mdll_corners.rpt: slow max asynchronous 1.9470, path delay 0.5167, DIV 0.3534, REF 0.2166; slow min
0.3322, DIV 0.5984, REF 0.5992; fast max 3.1503, 0.8401, 2.7397, 1.9370; fast min 0.1202, DIV 0.1430, REF 0.1461. The
worst setup path is the same as before; the watch's paths (hit to the sequencer's state) are not among the worst.
Design area after synthesis 24,136 um^2 (2687 cells).

**The run of the logic of commit bf9ee24** (later commits to rtl/ change comments only; the delta-sigma on the integrator's next value and the DAC pins from one output
register, docs/logic.md; `signoff sim signoff/mdll.toml flow --out build/signoff/flow1`, 2 OpenROAD threads, with
other simulations on the machine; 4 min 24 s wall for the bench, 263 s for the flow itself, 443 CPU s):
flow_setup **+0.3116 ns** (met; the slow corner, REF, inj_q on REF's falling edge to the pin inj, as before),
flow_hold **+0.0889 ns** (met; the fast corner, asynchronous: removal at the band search's top flag), 0 violations,
5 % derate: all four rows met, as at commit 407da66 (+0.1268, +0.1089). Worst slack of each path group (ns),
6_mdll_corners.rpt:

| corner | check | asynchronous | path delay | DIV | REF |
|---|---|---|---|---|---|
| slow | max | 1.8993 | 0.3919 | 0.3158 | 0.3116 |
| slow | min | 0.2588 | | 0.5976 | 0.5893 |
| fast | max | 3.1241 | 0.8807 | 2.7703 | 1.9667 |
| fast | min | 0.0889 | | 0.1443 | 0.1412 |

The new paths, from OpenSTA on that run's final netlist, SDC and SPEF at the slow corner (propagated clocks; not a
figure of the bench): the DAC's output register's D inputs dac_q[0..4] 0.65 to 0.81 ns (the integrator's step and
form through the modulator's sums to the register), the integrator's own accumulator 0.80 ns and more (0.89 in the
run of commit 7037199), the DAC pins from REF 0.64 to 0.79 ns (0.49 to 0.72 before, when the pins were the code
multiplexers' outputs), and from the DIV domain's lost flag to the pins 0.48 ns and more (path delay group: lost to
lock 0.39). Design area after synthesis 24,286 um^2 (2733 cells; 22,703 um^2 at commit 7037199).

The figures below are of the earlier runs, kept as history.

**The clean-clone CI run of commit 407da66** (the logic with the warm capture's lag, commit 2def2a6; the flow's
run folder build/signoff/mdll/spec/flow/tt of that clone; 1853 s wall beside the rest of CI, 897 CPU s): flow_setup
**+0.1268 ns** (met; the slow corner, REF, inj_q on REF's falling edge to the pin inj, as before), flow_hold +0.1089 ns
(the fast corner, asynchronous), 0 violations, 5 % derate; the same figures as the flow run at commit 2def2a6's tree
(`--out build/signoff/h1_flow`, 555 s). Worst slack of each path group (ns), 6_mdll_corners.rpt:

| corner | check | asynchronous | path delay | DIV | REF |
|---|---|---|---|---|---|
| slow | max | 1.8922 | 0.4247 | 0.2612 | 0.1268 |
| slow | min | 0.3132 | | 0.6098 | 0.5605 |
| fast | max | 3.1325 | 0.8772 | 2.7409 | 1.9068 |
| fast | min | 0.1089 | | 0.1480 | 0.1281 |

The figures below are of the earlier runs, kept as history.

Run `signoff sim signoff/mdll.toml flow --out runs/flow2_flow` (runs/: a folder outside the tree) at commit 7037199 (routed and extracted
layout; slow and fast Liberty corners; 2 OpenROAD threads, with other simulations on the machine), after the
RTL's register stages (below, "What missed and what was changed"):

| row | figure | limit | value | where |
|---|---|---|---|---|
| flow_setup | setup_slack_ns | at least 0 | **0.2135** (met) | slow corner, REF, inj_q (REF falling edge) to the pin inj |
| flow_hold | hold_slack_ns | at least 0 | 0.0867 | fast corner, group asynchronous (removal) |
| flow_violations | violations | at most 0 | 0 | 0 route DRC markers, 0 antenna pins |
| flow_derate | derate_pct | at least 5 | 5.00 | early 0.95, late 1.05 on cells and nets, as OpenSTA wrote them back |

Worst slack of each path group (ns), from reports/.../6_mdll_corners.rpt of that run (at commit ff16eb0,
before the register stages, in brackets):

| corner | check | asynchronous | path delay | DIV | REF |
|---|---|---|---|---|---|
| slow | setup | 1.8454 (2.0312) | 0.5747 (0.4950) | 0.2569 (0.2379) | 0.2135 (-1.6208) |
| slow | hold | 0.2762 (0.2936) | | 0.5980 (0.5943) | 0.5845 (0.4896) |
| fast | setup | 3.1088 (3.1806) | 0.8590 (0.7896) | 2.7328 (2.6640) | 1.9346 (1.8801) |
| fast | hold | 0.0867 (0.0961) | | 0.1435 (0.1426) | 0.1436 (0.1315) |

"asynchronous" holds the recovery and removal checks of the asynchronous resets, "path delay" the crossings'
bounds. The REF domain's worst paths are now the pins, not the count arithmetic: OpenSTA on the final database
and SPEF of the run (slow corner, REF group, one path an endpoint) gives inj 0.21 ns, run and cnt_rstb 0.33
(both from the REF falling-edge flops: half a period less the 2 ns output delay, of which the clock's 1.2 ns
from the pin ref_clk to the flop takes the most), the register port's rdata[0] 0.44, the DAC pins 0.49 to 0.72 (the
straps' input delay through the start-code multiplexers), the integrator 0.89; the lock detector's walk
(u_max, u_min, r_max, r_min) 0.94 and more, the band search's registered decision (above_q) 1.14, the lock
detector's count span (c_ref) 1.45, the band search's state (band, code, j, rhs) 3.03 and more, the lock
flag 4.86, the binary count (div_cnt[0], the parity tree) 4.91. No REF endpoint fails. Design area 22,703 um^2
after synthesis, 27,225 um^2 (36% of the core) at the end (23,445 and 32,668 um^2 before: the repair had
less to size up); the router's first pass left 819 markers and its fifth none; no antenna violation after
routing.

## What missed and what was changed

At commit ff16eb0 only the REF domain's setup at the slow corner missed, -1.6208 ns
(docs/failures/flow-ref-setup.md). OpenSTA on that run's final database and SPEF (slow corner) found 75 failing
endpoints in two modules:

- mdll_bandsearch, 53 endpoints (band, cs_res, j, kj, wait_cnt, ...), worst -1.52 ns; every one started at the
  synchronised DIV count (u_sync_cnt.q): gray to binary (a 10-input parity for bit 0), c = count - c0,
  e = 128 c - K (j + 1) (18 bits, with kj + K before it), the compares for below and above, then the state's
  next values.
- mdll_lockdet, 22 endpoints: lock, worst -1.62 ns, from the walk (w to w_next, w_max_next, p_end +
  w_max_next, the compare with p_max and its mux, range2 = r_max - r_min, the compare with RANGE, then lock's
  conditions: 22 cells, 11.3 ns from the clock pin to D); c_ref, span and span_long, worst -0.59 ns, from the
  synchronised count (gray to binary, count - c_ref, the compare with span_next).

The flow's own means were spent: ABC's adders took the REF domain from -7.5 ns to -1.5 ns
(docs/failures/flow-ripple-adders.md); after that, whole runs at 25 to 35% utilisation, placement densities
of 0.35 to 0.6 and cell padding of 0 or 2 sites ended between -1.49 and -1.62 ns, and synthesis with the slow
Liberty in place of the typical one moved the slack after the clock tree by 0.05 ns. So the RTL has register
stages now (commit 7037199; docs/logic.md, "Register stages for the flow"):

- mdll_ctrl turns the synchronised gray count to binary in a register of its own (div_cnt) and gives both
  modules the binary count. Both only take differences of the count against a copy of it (c0, c_ref), so one
  more REF cycle of latency on every sample changes no difference; the band search waits one cycle more
  after each band or code change, and the lock detector's count check is enabled one edge later, so both see
  the same DIV edges as before. The parity tree now ends at div_cnt (4.91 ns of slack).
- mdll_bandsearch registers below and above (below_q, above_q) and acts on them one edge later; K (j + 1)
  is a register (rhs) rather than kj + K. The decision's cycle holds count - c0, the 18-bit difference and
  the compares (1.14 ns of slack), the next state's cycle the band, code and wait (3.03 ns and more).
- mdll_lockdet registers at a block's end the walk's extremes over two blocks, kept as running extremes from
  the previous block's start (u, u_max, u_min: no add between the walk and the range), the block's imbalance
  check and the count's state, and declares or drops lock one edge later (lock: 4.86 ns of slack).

Every sample of the count is one REF cycle later, each band and code trial of the search two cycles longer,
and the lock flag one cycle later; docs/logic.md gives the latencies and the logic bench's bounds derived
from them. At the clock tree of a quick run of the same flow to CTS (placement parasitics, slow corner), the
REF domain's worst register-to-register slack was -1.61 ns before the stages and +0.27 ns after, which the
routed and extracted figures above bear out.

## Wall time

On the logic of commit bf9ee24 (the run above): 263 s for the flow itself (the bench's own count), 4 min 24 s for `signoff sim
signoff/mdll.toml flow`, 443 CPU s, with the 2 OpenROAD threads sharing the machine's 8 cores with other simulations.

At commit 7037199 (the run above): 623 s for the flow itself (the bench's own count), 10 min 25 s for
`signoff sim signoff/mdll.toml flow`, with the 2 OpenROAD threads sharing the machine's 8 cores with other
simulations. By step (ORFS's elapsed times, 569 s in all): synthesis 19 s, floorplan 13 s, placement 50 s,
clock tree 24 s, global route 2 min 24 s, detailed route 4 min 51 s (its own pin access, then five
iterations), fill, final report and GDS 28 s. With the REF domain met, the repair after global routing has
little left to do, and the run comes near the 10 minutes meant for CI.

At commit ff16eb0: 774 s for the flow itself (the bench's own count), 12 min 57 s for `signoff sim signoff/mdll.toml flow`,
with the 2 OpenROAD threads sharing the machine's 8 cores with other simulations. By step: synthesis 21 s,
floorplan 24 s, placement 44 s, clock tree 44 s (30 s of it repair), global route 3 min 28 s (pin access
1 min 42 s, repair 1 min 18 s), detailed route 6 min 2 s (its own pin access, then four iterations), fill,
final report and GDS 33 s. That is over the 10 minutes meant for CI: the router's pin access, run in both
routing steps, and its iterations take nearly 8 of the 13 minutes, and the repair after global routing spends its
time on the REF misses above. Letting the detailed router reuse the global router's pin access
(DETAILED_ROUTE_ARGS with -no_pin_access) saved some 2.5 minutes, but it stops the router when the antenna
repair after routing adds a diode (DRT-0218), so the flow keeps the stock arguments.
