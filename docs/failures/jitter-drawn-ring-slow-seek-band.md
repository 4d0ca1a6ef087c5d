# jitter: on the drawn ring, the band search's first slow band shows "no oscillation"

**Seen:** the model bench at tt on the drawn ring's merged extraction (`signoff sim signoff/mdll.toml model --corner
tt --out build/signoff/h6_model_tt`, commit d0bfccc with the jitter decks reading the flat ring, the extraction of
20:30 UTC on 21 December): the jitter estimate stopped at its first band search deck, "fewer than three edges
between 6e-09 s and 1e-08 s: no oscillation"; the bench failed (exit 1) after its block simulations and scenarios
(1137 CPU s, 10:46 wall), with no figure of its own printed. The ring did oscillate: its data file seek_b10 (band 10, code 16)
held RING oscillating from the start, but only two rising edges in the 6..10 ns window.
**Cause:** model/jitter.py read every band search run over SEEK_FROM..SEEK_STOP (6..10 ns), which holds three
rising edges for any phase of the ring only above 750 MHz. The search reads the bands at a third and two thirds
first (10 and 21), and band 10 runs at about 578 MHz on the schematic and some 5 % slower on the drawn ring
(549.5 MHz at code 16 in the model bench's sweep of the same run, against 578.8 MHz in the clean-clone CI run of
3253da9 on the schematic; a period of 1.82 ns): on the schematic its edges happened to fall three
in the window, on the drawn ring, whose first edge comes 354 ps later (637 against 283 ps after the starting
reference edge plus a period), two.
**Fix:** a band search run with fewer than three rising edges in 6..10 ns is run again alone to SEEK_LONG_STOP
(14 ns; three edges at any phase down to 375 MHz) and read over 6..14 ns (model/jitter.py `probe`, its `longer`
stop; the log says so in a note line). Runs with three edges are read as before, so the schematic's search is
unchanged. Tested on a fake simulator (tests/test_jitter_search.py): a 550 MHz band whose edges fall two in the
window is run again to the longer stop and read, and the search still ends on the band nearest 1.0 GHz; without
the fix the same test fails with this error.
