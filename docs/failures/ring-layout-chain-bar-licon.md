# Ring layout: the one-diffusion stack's gate bar began at its finger's edge

Cause: chain() (a mux stack on one diffusion) joined the data device's two fingers by a poly bar over the
diffusion that began at the first finger's left edge; the 0.17 um licon centred on the 0.2 um finger then had
0.015 um of poly to its left: Magic reported 3 licon.8 (poly overlap of a poly contact, 0.05 um) errors
(`make layout-check ONLY=drc,lvs`, the working tree after commit f51e0f8). The same cause as
ring-layout-poly-contact-bar.md, met again in new code.

Fix: the bar begins 0.135 um left of the finger's centre, as mos()'s does. drc clean in both decks, lvs matched.
