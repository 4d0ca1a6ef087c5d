# ring: the fastest band fell under 1 GHz at ss -40 C with the select-latch mux

**Seen:** the band bench of the whole signoff run (tt, ss, ff at -40 and 125 C, schematic, with the mux's select
latch, separate input stacks and the reference buffer): f_high 975.5 MHz at ss -40 C (the row's limit: at least
1000), against 1145 MHz with the earlier mux; 1313 against 1546 MHz at tt -40 C.
**Cause:** the new mux loads the ring more: its select devices sit next to OUT (their junctions and the selected
stack's inner nodes are on n1), the latch's inputs load OUT, FB and REF, and the feedback input drives two stacks.
**Fix:** the generator's VCP1-to-VCN mirror from 40 to 46 units (15% more starve current in every band and at
every code, so the DAC's span and the band steps keep their shares).
