# ring: the free-running period moved 60 ps with the reference's level

**Seen:** injection bench at tt, N = 10, band 13, code 16, injection off (the first transfer run after the mux
got its select latch): the ring's periods stepped between about 860 and 925 ps every 5 ns, with REF's rising
and falling edges (REF high: longer periods), though the mux never selected REF.
**Cause:** the mux's two inputs shared one stack (the input devices next to OUT, then the select devices, then a
common run device and starve node). With REF high its nmos tied the deselected branch's inner node to OUT,
with REF low its pmos did: some 5 to 10 fF more or less on the ring's node n1, changing with REF's level.
**Fix:** each input has its own stack with the select device next to OUT, and its own starve mirrors: a
deselected input's nodes hang off OUT behind an off device. In the next run the periods no longer stepped
with REF (the slow settling that remained is in loop-preset-drift.md).
