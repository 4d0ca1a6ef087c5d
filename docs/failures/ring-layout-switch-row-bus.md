# Ring layout: the band switches' row drew a second VSS bus over the first

Cause: layout/ring.py draws the ten band switches as a third row, mirrored under the NMOS row's VSS bus. The row
drew its own bus like the other rows (metal 2 and a via1 array to metal 1); mirrored about the bus's centre,
its via array fell a fraction of a pitch beside the NMOS row's: the kit's KLayout deck reported 630 via.2
(via spacing 0.17 um) errors along the bus (`make layout-check ONLY=drc,lvs`, the working tree after commit
f51e0f8).

Fix: the switch row shares the NMOS row's bus (draw_rails(..., bus=False): its tap strip and rail only). drc
clean in both decks, lvs matched.
