# ring: the reference moves the free-running ring's period within each reference cycle

**Seen:** the model bench's tune decks (the core open loop, INJ = 0, so SEL is held low at the mux), tt,
band 8, DAC code 16, schematic: the ring's cycles are about 1147 ps while REF is high and 1109 ps while it
is low, and the cycle that holds REF's falling edge is about 1020 ps long, the one that holds its rising
edge about 1060 ps. The pattern repeats every reference period.
**Cause:** not yet found: REF reaches the ring's mux (its REF branch is off while SEL = 0) and the
quantizer's clock, whose D input is the ring node; one of these couples REF's edges and level into the
ring's nodes.
**Fix:** open. The model's tune sweeps average each band's period over whole reference periods, so the
model's phase over a reference cycle is right; the spread within the cycle is deterministic jitter that
the model does not carry, and that the transistor loop's det_jitter row will show.
