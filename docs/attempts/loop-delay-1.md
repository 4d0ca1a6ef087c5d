# loop delay, attempt 1: the delta-sigma's register out of the loop's path

Aim: the whole loop's delay, from the quantizer's sample to the ring period's 63 % after the code it causes, at most
5 reference cycles at tt (N = 10, the band nearest 1.0 GHz). The design review's fit of the transistor loop's limit
cycle (some 40 reference cycles) put the delay at the modulator's register, a filter pole of some 29 ns and a
generator pole of 15-20 ns with 2.5-5 ns of lag.

What was tried: the RTL alone (commits 4a65497, 007b3bc, bf9ee24). mdll_dsm acts on the integrator's next value and
mdll_ctrl's one output register drives the DAC pins, so the sample taken at edge k moves the code at k + 1: one REF
cycle from the sample to the code, where it was two (docs/logic.md, "The delta-sigma on the integrator's next
value").

The figure it gave: the code-step bench (docs/codestep.md; `CODESTEP_PRESET=26,15 signoff sim signoff/mdll.toml
codestep --corner tt --at nsel=10`, the drawn ring's extraction, band 26) reads 5.19 and 5.33 reference cycles from a
one-LSB code step to the ring's 63 % at tt, so the whole loop's delay is **6.19 to 6.33 cycles** (7.19 to 7.33
before), and 10.1 to 10.6 across the 15/16 carry: the target is missed by some 1.2-1.3 cycles for one-LSB steps.
What is left is analog: the DAC's filter (VCTRL's 63 % at 27.5 ns) and the generator's na diode node (some 21 ns
more), which the ring's and the DAC's circuits set (docs/codestep.md, "Which part sets it", with what the generator
would need). No RTL change can take a cycle more: the sample of edge k cannot move the code before edge k + 1.
