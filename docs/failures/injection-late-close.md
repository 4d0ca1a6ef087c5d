# injection: the window shut after the injected RING fall and held the next edge

**Seen:** injection bench at tt, N = 10, band 28 code 14 (the lightly starved five-bit ring): the injected cycle
came out 50 to 75 ps longer than a clean phase reset near x = 0 (e - x), 80 ps at the quantizer's flip. In the
point at x = -3.5 ps the reference-to-RING-fall delay was only 14 ps over the feedback's, but the next n1 rise
came 301 ps after RING's fall, against 250 ps in free running: the select latch's close (smx falling) came 146 ps
after that RING fall.
**Cause:** the latch closed on "OUT low and RING high", six gates from OUT's fall (OUT's inverter, loaded by the
run latch, the start flag, the escape and its slow delay chain, then the clear gate, the latch, and two select
drivers), 471 ps in all; while the window is open the feedback's pull-up is off, so n1 could not rise until it
closed.
**Fix:** the latch clears on "REF high and RING high", straight from the two inputs (both then ask for OUT low,
whichever pulled it down first), five gates from the later of the two edges, with the clear gate sized up.
