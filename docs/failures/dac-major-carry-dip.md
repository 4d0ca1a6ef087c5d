# dac: VCTRL dips at the code 15 to 16 step in the closed loop

**Seen:** the agreement bench's closed-loop transistor run (`signoff sim signoff/mdll.toml agree --corner tt
--out build/signoff/agree_tt`, schematic, N = 10, band 15, DAC toggling between 15 and 16): averaged over
each reference cycle, VCTRL reads 788 to 790 mV in cycles at code 15 and 775 mV in a cycle at code 16
(minimum 769.5 mV), recovering over the next cycle; the kicked cycle at code 19 (15 + 4) reads 783 mV and
the cycle after it 793 mV. A code one LSB up (14.6 mV) moves the filtered VCTRL down by some 14 mV for a
cycle, so the delta-sigma's toggling and the kick move the ring the wrong way first. The code-step bench
(docs/codestep.md) then read it open loop: VCTRL 14.0-16.5 mV the wrong way across the carry at tt, the ring's
63 % point at 9.1-9.6 reference cycles instead of 5.2-5.3.
**Cause:** the binary switch tree of five transmission-gate levels, the MSB at the leaves. The DAC alone on the
ring's V-to-I input (benches/dacstep.py, `signoff sim signoff/mdll.toml dacstep --corner C`, commit 15291e2's
netlist) reads TOUT 57-88 mV outside its start and final levels across the carry and 40-71 mV on a one-LSB step
(the root level alone), a few hundred ps long, and VCTRL 13.6-16.5 mV the wrong way 9-15 ns later at tt, ss and
ff: at the carry all 16 leaf nodes of the MSB level move 16 LSB and the nodes of the levels under them 8, 4 and 2
LSB, some 100 fC drawn from (or returned to) the string's taps around the new one; and, by the gates' timing (not
isolated on its own), while a level's two gate lines (one inverter apart) cross, both gates of a pair conduct and
short taps 16 LSB apart. The string
recovers in a few ns, but TOUT's dip in that time moves the filter's capacitor by 14-16 mV, which the filter's
own 27-48 ns then takes to undo.
**Fix:** one transmission gate per tap (32 to TOUT) behind a predecoder whose twelve lines are deglitched (a line
turns on only after two long-channel inverter delays and off at once), so a code change opens the old tap before
it closes the new one and no intermediate code on D[4:0] reaches a tap (circuits/mdll_dac.sp, scripts/gen_dac.py).
On the same bench: VCTRL's wrong-way move across the carry 0.11, 0.03 and 0.24 mV at most at tt, ss and ff, TOUT's
excursion 2.3-6.9 mV, the carry's 63 % the same as a one-LSB step's.
