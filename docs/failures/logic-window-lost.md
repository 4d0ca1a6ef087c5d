# logic: a select window that has lost the reference stays lost

**Seen:** a transistor loop run at ss, N = 10 (the loop bench, every block in transistors, the drawn ring's
extraction, the logic co-simulated; read from its record, which the tree does not keep): the acquisition slid the
reference's place in the window to about -0.22 T, two ring rises were cut to 1.35 V peaks, and from 435 ns every SEL
window (mdll_count's) opened after REF's rising edge. No reference edge was injected again; the ring ran 1.1 to
1.9 % slow to the run's end, and the logic stayed in TRACK.
**Cause:** nothing in the logic reads the window. The quantizer then compares REF with the free ring's own edge and
the bang-bang loop can balance on it (as in docs/failures/logic-wrong-edge.md); the DIV count stays exact, since a
window one or a few ring cycles off moves DIV by that many ring periods and never drops or doubles a DIV edge in a
reference period, so the lock detector's slip count does not see it either. Only a ring that slips (its frequency
off by more than the count's reach, about 2 %) would be caught, and then only as a dropped lock flag, with nothing
done about it.
**Fix:** a window-hit sample and a window watch. mdll_core has a second mdll_tspc (xhit), clocked by the buffered
reference refi with SEL on D: HIT = 1 when REF's rising edge fell inside the window. rtl/mdll_winwatch.sv counts the
samples that miss while the loop closes or tracks (CLOSE, TRACK, from the integrator's first sample); at the second
miss in a row mdll_ctrl restarts the ring through the reference (RE_INJOFF: INJ off; RE_STOP: RUN low for two
reference cycles, the counter held in reset by cnt_rstb = RUN; START with RUN rising while REF is low, so the ring's
first edge is REF's next rise and the counter's first window ends on the reference edge after it), then the
acquisition as after a wake, on the retained codes. The logic bench's window_lost_n10 and window_lost_start_n10
(docs/logic.md, The window watch) and benches/realign.py in transistors at tt (the reference after the window) and
at ss (the reference before it, as in the run above) show the window back on the reference 8 reference cycles after
its first miss.
**Met on the way:** a restart cannot help a ring whose frequency is out of what the acquisition's boost and the
capture hold: on the logic bench's lock_detect_n10 (a step of the ring's frequency by 0.96) the first watch restarted
the ring every 8 reference cycles for as long as the case ran, each acquisition losing its window before the loop
closed, so the integrator never acted. The watch therefore also counts its restarts since the loop last closed, and
the third loss in a row without a close (RESTART_MAX = 2 restarts) starts again from the band search, as CTRL.recal
does (window_refind_n10: lock again 984 cycles after it).
