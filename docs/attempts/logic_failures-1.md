# logic_failures, attempt 1: the integrator's gear on a long run (reference_return_low_n10)

The one failing case of the logic bench (`signoff sim signoff/mdll.toml logic`, the RTL on Icarus through cocotb
around the model's plant with tests/cases/model_params_tt.json, no corner), at commit bf8ccba:
reference_return_low_n10, the lock flag 130 cycles after the reference returns (stopped low for 20 cycles),
against the bound of 110 derived from the logic's constants (benches/logicbench.py RECOVER). The same case with
the reference stopped high passes (71 cycles).

Read from the case's record (record.json of the run folder, per cycle; the reference returns at cycle 1076):
INJ rises 8.5 cycles after the return, the acquisition boost (2 LSB) holds for 9 cycles and the integrator closes
at cycle 18. The re-closing step (1/8 LSB) then halves at every sign change: runs of 15, 12, 12 and 21 samples of
one sign, so that the step is final (1/64 LSB) at cycle 61 while the code is still some 0.7 LSB past the one
that holds the target; a run of 40 early samples at the final step follows, and the lock detector's two
balanced blocks come only at cycle 130. With the reference stopped high the acquisition captures at a phase
that leaves the code within a few steps, and the final step is reached at cycle 46 with runs of 5 to 9.

Two variants of rtl/mdll_integrator.sv were run (the same bench, the same commit otherwise):
- A gear-up: a run of 16 samples of one sign doubles the step (and every 8 more again, up to the first step's
  1/4 LSB), so that a code left far off by the halvings is slewed faster. reference_return_low_n10: 130 cycles
  (unchanged; the step is now final only at cycle 110, the oscillation of runs of 20 to 25 kept going);
  failures 1 of 22. Not taken.
- No halving at the end of a run of 16 or more, and the step-back of four old steps at every sign change that
  ends a run of 4 or more (not only at a halving). reference_return_low_n10: the flag at 82 cycles, but only
  164 of 200 windows after the flag took a reference edge (8 timed out), and lock_detect_n10 failed (the drift
  unbalanced a block past the dropping threshold); failures 2 of 22. Not taken.

Learned: the case is the loop's damping after an arbitrary capture phase, not the bound's arithmetic: the halving
at every sign change shrinks the step faster than the plant's delay (LOOP_DELAY 3 plus the filter's lag of
about 4) lets the code settle when the capture leaves the code some LSB off. The bound RECOVER is kept as derived.
The product's integrator is unchanged (commit bf8ccba's); the case stays failing and listed in signoff/pending.
