# logic_failures, attempt 2: the warm close's capture run held off until the boost reaches the ring

The one failing case at commit 106261b, reference_return_low_n10 (`signoff sim signoff/mdll.toml logic`, the RTL on
Icarus through cocotb around the model's plant, tests/cases/model_params_tt.json, no corner): lock flag 83.0
cycles after REF's return (bound 111), but 176 of the 200 windows after it injected, the acquisition having taken
four early samples of the ring still on its held code for a capture (docs/failures/logic-warm-capture-lag.md).

Tried: rtl/mdll_ctrl.sv counts the capture run on a warm close (a wake, the reference's return) only from the
sample taken ACQ_LAG = 6 reference cycles after the boost reached the DAC pins (ceil of the DAC filter's measured
51.2 ns time constant at tt over T_REF; 47.2 at ss, 25.6 at ff), the 5 samples before it held off.

Figures (logic bench, commit 106261b plus this change, no check, bound or case changed): failures = 0 of 22;
reference_return_low_n10 lock flag 81.0 cycles after the return, 201 of 201 windows injected;
reference_return_high_n10 72.5 (71.5 before); wakes 92.8 cycles after the release at N = 8, 9, 10 (92.8, 89.8,
92.8 before); the cold starts at the same cycles. With tests/faults/watchdog_tight_ignored.patch applied to a copy:
failures = 2 (reference_loss_high_n10 and _low_n10, ref_lost 6.61 and 6.41 periods after the last edge), none
clean. Taken (the row's full runs: docs/logic.md, Results).
