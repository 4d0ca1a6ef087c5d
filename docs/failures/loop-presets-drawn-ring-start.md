# The loop bench's presets on the drawn ring: a start-up period read as the band's frequency

What failed: in a trial of the loop bench at tt, N = 10 on the drawn ring (a scratch worktree of commit 9f94e3a:
the leaf files of mdll_ring without their estimated wire loads, mdll.toml's mdll_ring on its layout and its merged
extraction; not the signed-off configuration), the presets failed the step rule, presets_steps_per_cycle_min 45
against 50. Band 31 at code 16 read 762.99 MHz in the survey window (3-14 ns) and 1012.25 MHz settled (22-30 ns);
the schematic reads 1252.4 and 1246.5.

Cause, from a rerun of that point with VCTRL and the generator's nodes saved: VCTRL (0.800 V), VCN, VCP, VCP1 and
na hold their levels from the first nanosecond, and the ring's periods after its first are 960-1020 ps throughout.
The drawn ring's first rising edge comes at 7.88 ns and its first period is 2.3 ns (the schematic's: 3.16 ns and
0.78 ns; every survey point of the clean-clone run of 407da66 had its first rise at 2.9-4.6 ns), so that period lies
inside the survey window,
so the window's mean frequency is low; the end points' step bound is that survey frequency (times CODE31_SPAN at
code 31), so their steps were too coarse for the settled ring. Beside it, the deck's `.ic` on the mux's latch nodes
(xcore.xring.xmux.sm and the others) names the schematic's hierarchy, while the flat extracted netlist calls them
xmux_sm: ngspice warns "IC on non-existent node" and starts the latch from its operating point. That is not what
delays the start: the same point with the `.ic` named for the flat netlist (xcore.xring.xmux_sm and the others; no
warning) gives the same first edges, 7.88 and 10.18 ns. The drawn ring itself starts late; which of its nets sets
that delay was not traced (its mux's select-latch nets carry 40-90 fF of wiring in this drawing, against 0.5 fF
estimated).

Fix (with the IP's move to the drawn ring, not made yet): the survey read from the ring's second rising edge after
its start, the deck's initial conditions named for the netlist in use, and a drawn latch whose start is as quick as
the schematic's; the step rule's own check caught it, as it must.
