# ci_time, attempt 3: fewer CPU seconds in the benches, with every figure within its own accuracy

The bound: a clean-clone `.ci/run` green within 3600 s on 8 cores, every run inside 60 % of its budget (docs/ci.md).

What was tried, each on one bench at one corner against the unchanged bench beside it (the figures and runs are in
docs/ci.md, Tried and not taken, and in docs/bands.md, docs/loop.md and docs/model.md):
- the band bench: each band change placed by the deck's script, shorter slots and windows, a coarser step where
  nothing is read, looser tolerances, device bypass, a pilot deck of the bands' frequencies: 11-36 % less CPU in the
  schedules, 22 % with bypass, but every one moved band frequencies by 0.18-0.5 %, more than the step's own 0.16 %
  (a band's frequency remembers the bands before it: docs/failures/bands-dwell-memory.md); tolerances saved nothing,
  as each time point costs 4.4-4.7 Newton iterations set by the ring's edges. Not taken.
- the loop decks: device bypass (12-19 % faster; ring edges moved by up to 24 ps), trtol 7 with the XSPICE devices
  and a largest step of T/25 (min_phase moved by 4.4 points), the presets' settled end points at 20 ns (lock codes
  moved by up to 0.043 LSB). Not taken.
- the model bench's tune decks at a step that follows each band (13 % less CPU at tt, 43 % fewer time points in
  its block decks): the model's cold start at ss moved from 9.41 to 29.84 us, a cliff found in the first-order
  delta-sigma's isolated toggles near a whole DAC code (docs/failures/model-lock-code-fraction.md); its repair in
  the logic (the delta-sigma on both REF edges) missed the flow's setup at the DAC pins
  (docs/failures/logic-dsm-kick-adder.md). Not taken.

What it gave: nothing that keeps the figures; the cuts taken before (attempt 2) stand.

Why the bound is out of reach for this plant (docs/ci.md, What 3600 s needs): 56 % of the command runs' CPU is the
closed-loop transistor decks and their presets and probes, and each main loop run spans 146 reference cycles at the
step rule's 50 points a ring cycle, because the loop does not lock and no span can follow a lock. A lock frees at
most about a quarter of the loop's main runs, while the agreement bench then goes on to its kick and the model's
block simulations (some 6,000 CPU s more). What would move the bound is a cheaper time point (fewer devices in the
decks: the DAC's switch tree is 124 of the loop deck's 626 MOSFETs, all but its root static) or a plant that settles
faster (the band slots and the presets' end points wait 15-22 ns for the generator and VCTRL): both are the plant's
redesign, not the benches'.
