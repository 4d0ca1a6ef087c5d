# injection: the injected edge came 80 to 200 ps late and depended on the reference's lateness

**Seen:** injection bench (tt, N = 10, band 15, code 16, the select-latch mux, schematic): over the injected
range the delay D from the reference's rise to the injected RING fall grew with the reference's lateness x
(dD/dx up to about 1 near x = 0, 2.5 to 3.7 over |x| <= T/4), and the injected cycle came out 100 to 220 ps
longer than a clean phase reset would give (e - x), so e never crossed zero inside the clean range.
**Cause (from the node voltages):** the heavily starved ring does not swing rail to rail: n1 peaked at about
1.42 V and RING rose over some 600 ps in free running. While the mux waits for a late reference, n1 climbs on
to about 1.68 V; from there it takes some 80 ps longer to fall to mid-rail. The longer the wait, the higher it
starts, so D grows with x, and the first reference inverter's 300 ps edge into 35 fF of mux gate added its own
slew dependence.
**Fix:** a kit clkbuf_4 in the core drives the mux's reference input and the quantizer's clock (one sharp
edge for both). The ring itself must swing rail to rail at every band and corner, with edges short against a
half period, so that a wait does not change where an edge starts: the ring's starving is made light (its
range set by the bands), and the mux is matched to the new stage.
