# injection at ss 125 C: the select latch opens after early references

**Seen:** `make injection CORNER=ss` (`signoff sim signoff/mdll.toml injection --corner ss --at nsel=10`) at commit
25d8847, the drawn ring's extraction, ss (1.71 V, 125 C), band 31, DAC code 17, 1008.0 MHz: every reference from
x = -0.371 T to -0.053 T is not injected (the select latch still low at the reference's crossing), and the cycle from
t0 comes out 20-81 ps short with no bad cycle; the cleanly injected range starts at -0.010 T (tt: -0.095 T, ff:
-0.100 T), and the injected cycle is 27.7 ps long at the quantizer's flip (tt -4.4, ff +2.4 ps). docs/injection.md,
ss and ff.

**Cause** (the same run's deck at x = -134 ps rerun with the latch's nets saved; a scratch deck, not a bench; times
from t0): RING falls at -563 ps; the counter's SEL is up at -473 (its inverter 96 ps after selb); ringb rises at
-441 (122 ps after RING's fall); sb (NAND4) falls at -314, sm (NAND3) rises at -173, smx (the reference's select)
at -46: the window opens 517 ps after RING's fall, against 390 ps at tt (smx at -188) and 280 ps at ff (-299). Each
step is 120-140 ps at ss, each gate on 14-52 fF of drawn wiring. A reference that rises before smx finds its
pull-down's select still off: n1 falls only when smx rises, partly through the reference, so the cycle is shortened
by less than x. In the same deck the time-out chain's output (to) sits at -0.11..+0.24 V from 15 ns on (it followed the ring
during the start, before 15 ns; at tt it follows RING all along, -0.12..1.68 V): its slow inverters filter the
ring's half-period out at ss 125 C, so the time-out does not act there.

**Fix:** not made. A what-if on the extraction with the set path's gates (sb, sm, smi, smx, smbx, smbr) twice as
wide opens the window earlier and injects from -0.045 T at ss, with e at x = -12.7 ps -2.7 ps against +16.4 at -10.4
ps on the drawing (docs/attempts/injection_phase_reset-1.md, W6): not enough for the -0.15 T target. A window that
opens from SEL and RING's fall in fewer gates, or one that is already open when RING falls, is what the next
drawing needs; the time-out chain needs its stages faster at ss.

**Since:** tried on the branch's drawn variant of injection_phase_reset, attempt 3 (commit 0fe1ed7; not taken:
its band bench does not settle at ss, docs/failures/bands-settling-buffered-mux.md): the set path's gates twice
as wide (sb n 13 / p 5, sm n 20 / p 20, smi n 8 / p 16, smx n 12 / p 20, smbx n 6 / p 12, smbr n 6 / p 16), the
time-out chain skewed (docs/failures/injection-timeout-chain-high.md), both mux inputs buffered (the reference
reaches its stacks some 150-190 ps after its own crossing): `make injection CORNER=ss` injected cleanly from
-0.208 T (tt -0.246 T, ff -0.163 T), e at the flip +7.70 ps. The tree's mux is still the one described above.
