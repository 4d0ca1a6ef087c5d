# loop: the behavioural mux stopped the run with "Timestep too small"

**Seen:** the behavioural ring stand-in's mux, a B-source `v(SEL) > 0.9 ? v(REF) : v(RING)`, stopped
the behavioural loop at the first SEL edge that met REF and RING at different levels.
**Cause:** a hard switch in a B-source is a step in an analog voltage; the integrator cannot shrink
the time step past it.
**Fix:** a smooth select, tanh(20 (SEL - 0.9)) weighting REF against RING.
