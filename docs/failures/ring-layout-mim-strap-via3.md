# Ring layout: narrower top-plate straps left the MIM units' via3 uncovered

Cause: to keep n1's and n2's metal-4 farther from their plates' edges, the straps over the MIM units were
narrowed from 1.15 to 0.73 um, but each unit still had a 3 x 3 via3 array (1.0 um wide): the kit's KLayout deck
reported m4.3 and m4.3_a (via3 enclosed by metal 4, 0.065 um; 1 and 373) and Magic met4.3 - via3.4 (494)
(`make layout-check ONLY=drc,lvs`, the working tree after commit f51e0f8).

Fix: 2 x 2 via3 a unit (0.6 um, 0.5 um inside the MIM's edge), enclosed by 0.065 um of the 0.73 um strap. drc
clean in both decks, lvs matched; with it (and the plates 0.2 um closer, the reference stack's gate bar back)
n1 and n2 went from 29.6 and 24.1 to 27.5 and 22.2 fF.
