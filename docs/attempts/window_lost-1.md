# window_lost, attempt 1: a window-hit sample, a watch in the logic, a restart through the reference

The item: a select window that has lost the reference must not stay lost (a transistor loop run at ss, N = 10: from
435 ns every SEL window opened after REF's edge, no injection again, the ring 1.1 to 1.9 % slow to the end, the logic
in TRACK; docs/failures/logic-window-lost.md).

Tried, in this order:
1. A window-hit sample in the core: mdll_core's xhit, a second mdll_tspc (CLK = refi, D = sel), out as HIT, into the
   logic through a kit buf_2 like EARLY (the wrapper's din[24]). In the logic a watch, inline in mdll_ctrl: two
   misses in a row in CLOSE or TRACK (from loop_ready, the reference present) restart the ring through the reference
   (RE_INJOFF, RE_STOP with RUN low for 2 cycles, START, CLOSE as after a wake). mdll_count unchanged: cnt_rstb = RUN
   is the restart's counter reset. The logic bench (`python3 benches/logicbench.py`, the plant of
   tests/cases/model_params_tt.json): window_lost_n10 passed (injection again 10 cycles after the first miss, lock 70
   cycles after the upset), but lock_detect_n10 failed: at its step of the ring's frequency to 0.96 the watch
   restarted the ring every 8 cycles for the case's last 200 cycles, each acquisition losing its window before the
   loop closed, the integrator never enabled (a livelock that the old logic, which left the ring slipping in TRACK,
   did not have), and the case's check found no DIV slip.
2. The watch in its own module (rtl/mdll_winwatch.sv) with a give-up: it counts its restarts since the loop was last
   closed, and the third loss in a row with no close between (RESTART_MAX = 2) starts again from the band search, as
   CTRL.recal does. lock_detect_n10's check takes the watch's restart before any slip as the slip's detection (lock
   must be low at the restart's next edge; the count's rule at slips stays tests/rtl/tb_units.sv's).

Figures (this tree, commits 546c226 and after; the logic bench `signoff sim signoff/mdll.toml logic --out
build/runs/logic2`, 18 s wall, 32.8 s CPU): failures = 0 of 25, reset_x = 0.
- window_lost_n10 (locked, the counter upset by one state): RE_INJOFF 2 cycles after the first miss, RUN low 2.00
  cycles, the window on the reference again 7 cycles after the first miss, injected again after 10 (bound 23), lock
  again 70 cycles after the upset, every window after it injected.
- window_lost_start_n10 (the cold start's request, the counter upset by three states): 2, 7 and 8 cycles; lock 67
  cycles after the upset.
- window_refind_n10 (locked, the ring stepped to 0.96): restarts at cycles 972 and 980, the band search again at 988
  (20 cycles after the step), lock again 984 cycles after it (cold bound 1411).
- reference_return_low_n10: the window's phase after the return missed twice; the watch restarted the ring (cycle
  1001) and the lock flag came 80.0 cycles after REF's return, as without the watch.
- The cold starts, wakes, standby, reference losses and the drift and 1 % step of lock_detect_n10: no restart, every
  lock flag at the cycle of main (15291e2).
- Transistors, tt, N = 10 (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --at lost=1 --out
  build/runs/realign_tt`, benches/realign.py; drawn ring extracted, the logic co-simulated; 4 min 57 s wall, 171 CPU s
  for the case's deck): the reference 3.25 ring periods after the free ring's edge, the first four windows miss
  (ending 2.87 to 0.37 ns before REF's edge), the watch fires on the samples of edges 1 and 2 (RE_INJOFF at edge
  3), RUN falls after edge 4 for 20.02 ns, and from edge 8 every window holds
  the reference (28 in a row to the run's end, SEL opening 0.56 to 0.73 ns before refi's edge and closing 0.25 to
  0.44 ns after it); HIT agreed with SEL at all 36 edges; the injected-cycle errors over the first ten windows
  +84.7 to +183.7 ps, the loop's own start at tt (the loop bench's runs at tt, N = 10 do not lock: lock_typical).
- Transistors, ss, N = 10, the reference edge before the window opens as in the run that lost it (`--corner ss
  --at nsel=10 --at lost=1 --at lost_ring=-3 --out build/runs/realign_ss_early`, benches/realign.py of commit 7be7652;
  4 min 7 s wall, 143 CPU s for the case's deck): SEL opening 2.24 to 2.04 ns after REF's edge in the first four
  windows, RE_INJOFF at edge 3, RUN low 20.02 ns, every window on the reference from edge 8 (28 in a row), HIT agreeing
  with SEL at every edge. With the reference after the window instead (lost_ring 3, `--out build/runs/realign_ss`,
  4 min 14 s wall) the window came back by itself at edge 2 (a missed window stretches the ring's next cycle), the
  watch saw one miss and did not fire.
- The model bench's block simulations and scenarios at tt, ss, ff on this tree (one ngspice at a time by a scratch
  driver of benches/modelbench.py's own functions, no jitter estimate; docs/logic.md, The window watch): cold_start
  9.39, 8.43, 9.45 us (met; main's RTL on the same parameters the same to the cycle); wake 0.558, 0.908, 0.528 us,
  where main's RTL gives 0.558, 1.638, 0.528: at ss the wake's restart lands the window off the reference on that
  plant and the watch's restart brings it back.

Outcome: taken. What it does not do: it restarts the ring, so a relock after a lost window takes the warm close's
acquisition and the re-close (67 to 70 cycles on the plant), not the 12 cycles of the relock row; the restart is not
in any locked row's run.
