# model: the quantizer read a ring that waits at the time-out as late

**Seen:** logic bench on a made-up ring table (a ring 7% fast at the start code): every gated window timed out,
the phase slipped by 0.24 ns a reference period, and the quantizer's decisions stayed balanced, so the
integrator never walked the code down.
**Cause:** the plant took RING high for T/2 after each rising edge. A window that waits for a late reference
(or for the time-out) keeps RING high until half a period after the mux's output falls: a reference 0.69 ns
after t0 with a 0.5 ns time-out finds RING still high (early), where the plant said low (late).
**Fix:** RING is high from each rising edge until half a period before the next one, so a stretched window
keeps it high the longer (model/plant.py, tests/test_model.py).
In the next run on the same made-up table the windows still timed out: the ring at the start code lay outside
the injection's capture range, which this fix does not change (docs/failures/logic-start-code-capture.md).
