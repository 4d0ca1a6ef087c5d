# bands: plain Newton does not converge on the DAC at -40 C; a short pseudo-transient ends off the DC point

**Seen** (band bench deck: ring, DAC, bias and the ring's loads, ff 1.89 V -40 C, also tt -40 C): the operating
point does not converge by plain Newton (itl1 up to 1000, with or without .nodeset on the DAC's logic
nodes); ngspice's dynamic gmin stepping converges (VCTRL 0.4792185 V at code 0). The same deck without the
DAC, or with the DAC's inverters and enable gate replaced by DC levels, converges by plain Newton. A short
pseudo-transient operating point (`optran 0 0 0 1n 40n 0`) reported success with VCTRL at 13 mV and VBN at
0.63-0.78 V: not the DC solution, the same kind of state as docs/failures/bands-op-not-unique.md.
**Cause:** not isolated further: something in mdll_dac's inverter chains (the code buffers, the enable chain,
the isolation NAND) keeps Newton from converging from the all-zero start at -40 C.
**Fix (bench):** the band bench solves one operating point a DAC code (not one a point), with source stepping
off; it takes plain Newton or ngspice's gmin stepping, never the pseudo-transient (the bench fails if the log
shows one), and checks the result against the DAC's own tap (VCTRL within 30 mV of TOUT). The log line
"operating point: N of 2 by plain Newton, M by ngspice's gmin stepping" says which. The counter's flip-flops are
left out of the band deck (their clock input buffer stays as RING's load): with them plain Newton failed at
every corner.
**Open:** a DAC whose operating point converges by plain Newton at -40 C (mdll_dac is another block's).

Update (commit 526575b): the bench's operating point is now the transient's own, with the stopped state's .ic
held (a separate `op` solved the ring and its latches free: docs/failures/bands-op-mid-ff.md). On the drawn ring
of de206cc that point still takes dynamic gmin stepping at tt and ff -40 C (codes 0, 16 and 31) and plain Newton
at ss -40 C and at 125 C; whether the DAC is what keeps Newton from it at -40 C was not run again.
