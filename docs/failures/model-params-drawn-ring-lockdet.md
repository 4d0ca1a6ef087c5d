# model parameters of the drawn ring (c4155f1): the logic bench's lock detector misses three cases at N = 10

**Seen:** the logic bench on tests/cases/model_params_tt.json written from the drawn ring's block simulations at tt
(`signoff sim signoff/mdll.toml model_params --corner tt --out build/signoff/h6_params2`, commit c4155f1, the merged
extraction of 21:16 UTC on 21 December: the stage pfets at 0.15 um, the band bank's bits 0 and 1 on larger units;
then `python3 scripts/model_params.py build/signoff/h6_params2 tests/cases/model_params_tt.json` and `signoff sim
signoff/mdll.toml logic --out build/signoff/h6_logic2`): logic_failures 3 of 22 cases (at most 0), logic_cases 22,
reset_unknown 0. The cases that fail:
- reference_return_high_n10 and reference_return_low_n10: "no lock flag within 400 cycles of the reference's
  return". Over the run's last 400 REF cycles the loop is held: the integrator between 4.41 and 4.66 LSB (1128 to
  1192 in its 1/256 LSB), the DAC toggling codes 4 and 5, every window injected, the injected cycle's error within
  -10.8 to +7.3 ps (inside the 15 ps of the lock criterion); but the integrator walks through a limit cycle of some
  160 REF cycles (1124 to 1184 and back), whose runs of one quantizer sign fill a block of 16 decisions with up to 14
  of one sign, past the detector's declaring balance (|early - late| <= 8, rtl/mdll_lockdet.sv), so the flag never
  rises.
- lock_detect_n10: "lock not high when the frequency step came" (the drift part's blocks 2, 6, 2, 6, 2, 8, 2, 4, 2,
  4, 2, 16: the last, one sign throughout, drops the flag).
Every cold start (N = 8, 9, 10 at the three scales), standby, wake and reference loss case and both failed
calibrations pass. At N = 10 the cold start ends in band 26 with the DAC at code 4 (4.0 % over code 0, 14.6 % under
code 31), near the bottom of the code range.
**Before:** with the parameters of the same bench on the drawn ring of commit d0bfccc (the extraction of 20:30: the
stage pfets at 0.2 um, the bank's equal units; `--out build/signoff/h6_params`, `build/signoff/h6_logic`) every one
of the 22 cases passed (reference_return_high_n10 locked 104.5 cycles after the return, band 29, code 6), as with
the schematic's parameters of commit cbf18c8 (the clean-clone CI of 3253da9: 22 of 22).
**Cause (not established):** the c4155f1 ring is faster (band 31 at code 16 1431.5 MHz against 1227.4 MHz, band 0
499.7 against 442.1 MHz), so at N = 10 the loop settles in band 26 at code 4.5, where the slow limit cycle above
appears; whether the lock detector's block rules or the plant's gain at that band and code is to change is not
found yet. Nothing was changed: the parameter file holds the c4155f1 ring's figures and the row logic_failures
misses with it.
**Since:** the parameter file of commit a647119's drawn ring (the select latch sized for its drawn wiring, the
ring some 2-8 % slower than c4155f1's) is the one committed; with it every one of the 22 cases passes (`signoff sim
signoff/mdll.toml logic --out build/signoff/lead_logic`, docs/model.md). The c4155f1 ring's limit cycle is not
explained; the lock detector's behaviour near the bottom of the code range stays to be checked when the plant's
span is reworked.
