# dac: VCTRL dips some 90 mV on wake (the ring's input loads the isolated filter)

**Seen:** the model bench's DAC deck at tt (schematic, the ring whose VCTRL input EN gates, commit 56527a5
with the deck fixed): code 24 held through 1 us of standby (droop +0.23 mV), then after EN rises VCTRL falls
from about 0.919 V to 0.828 V and is back within 1 mV of its retained level only 374 ns after EN (177 ns in
the model bench's run at commit 5511758, before the ring's input was gated by EN).
**Cause (from the netlists, not probed):** EN now closes the ring's VCTRL input gate at once (circuits/
mdll_ring.sp: R_L, about 610 kOhm at tt, into an nmos diode), while the DAC keeps its filter isolated for its
hold timer, some 200 ns after EN (circuits/mdll_dac.sp: ND), so the 1 pF filter capacitor feeds the ring's
input alone for that time: about 0.5 uA for 200 ns is 90 mV, some 6 LSB.
**Fix:** open (circuits): the ring's input gate could follow the DAC's delayed enable (ISO) rather than EN,
or the hold timer be shortened to the bias's settling. The model carries the measured wake response
(dac.wake_t, dac.wake_ratio), so its wake figures include the dip.
