# Ring layout: gate contacts wider than a minimum-length finger

Cause: layout/ring.py joins a device's fingers by a poly bar above the diffusion and puts a 0.17 um licon over
each finger. On a 0.15 um finger the first licon stuck out of the bar's left end (the bar began at the finger's
edge): Magic reported licon.1 (poly contact width) and licon.8 (poly overlap of the contact), and the
centred cut arrays left vertices off the 5 nm grid (x.1b in the kit's KLayout deck). The tap strips, 0.40 um
tall, left 0.115 um of tap around their contacts (licon.7 asks 0.12 in one direction).

Fix: the bar starts 0.05 um left of the first licon (at least the finger's own edge); every cut array is
snapped to the 5 nm grid; the tap strips are 0.44 um tall. The test cell (one stage and one MIM unit with its
switch, layout/ring.py --test) was then clean in both decks and matched.
