# d_cosim smoke deck: "Timestep too small" at source breakpoints

- Seen in: a smoke deck of the co-simulated logic, since removed (ngspice 45, d_cosim + Verilator library, kit inv/buf cells, trap).
- Symptom: `doAnalyses: TRAN: Timestep too small; time = 3e-08, timestep = 6.25e-24: trouble with node
  "vrefs#branch"`. The stop is always exactly at a breakpoint of a pulse/PWL source (REF's rising source
  edge at 30 ns; with other phases or time steps 277 ns, 390 ns). Not the edge rate: 200 ps edges stop at the
  same place. Not the delays: d_cosim delay 1 ns or 10 ps, bridge delays 1 ns or 10 ps, all stop.
  maxstep=2p, tstep 1p, xtrtol=7 only move the stop. irreversible=0 runs but the library never drives
  its outputs (all stay 0): unusable.
- Cause (as far as seen): a source breakpoint met while d_cosim, an irreversible model, holds the
  step; which breakpoint is hit depends on event timing, so it is not a deck-specific error.
- Fix used: every time-varying source in the deck is a breakpoint-free B source
  (`v = 0.9 - 0.9*tanh(50*sin(2*pi*f*(time - t0)))`, ~50 ps edges; steps and gated square waves from
  products of tanh). The deck then runs its 410 ns in ~42 s. Decks that co-simulate the logic should do
  the same, or expect this stop.
