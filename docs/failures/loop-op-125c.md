# loop and bands: the core's operating point took minutes at 125 C

**Seen:** with the retuned ring, every 125 C run of the band bench printed "Dynamic gmin stepping
failed", "True gmin stepping failed" and "source stepping failed" before ngspice's pseudo-transient
operating point found the answer: about 7 minutes for one operating point at tt, 125 C, so a band
bench of 48 points could not finish.
**Cause:** not found in the circuit yet (the ring's failure note ring-op-125c.md lists the suspects:
high-impedance nodes while the ring is stopped, and a near-zero net current in its current generator
at code 0 when hot). The stepping methods fail, the pseudo-transient does not.
**Fix (in the benches):** `optran 1 0 0 1n 100n 0` in each deck's control section: a plain Newton
iteration, then straight to 100 ns of pseudo-transient, skipping gmin and source stepping. The same
operating point (VCTRL 0.6847 V against 0.6847 V) came in 6.5 s. The circuit's own convergence stays
to be mended.
