# dac: the held VCTRL is lost on a wake after a short standby

**Seen:** the model bench's DAC deck (benches/modelbench.py, `dac_deck`: the core with the ring stopped, code
24), tt, schematic. With EN low for 300 ns, VCTRL held 0.933 V through standby, then about 55 ns after EN
rose it fell to 0.34 V within 30 ns and came back with the filter's time constant, within 1 mV of its
retained level only some 400 ns after EN rose; with EN low for 100 ns it fell at once, to 0.07 V. VBP was
still far from its level (the bias had not started up) when VCTRL began to fall; VBN and VBP settle about
100 ns after EN. With EN low for 1 us (the deck as committed) VCTRL dips by about 1 mV only and is back
within 1 mV 180 ns after EN rises.
**Cause:** the filter's isolation gate closes when the RC-delayed enable (xrd, xcd in circuits/mdll_dac.sp)
passes the NAND's threshold. After a short standby that node has not discharged, so the gate closes before
the bias and the string current are back, and the held filter capacitor discharges into a string that
carries no current yet.
**Fix:** open. The isolation's release must follow the string's level, not a delay that depends on how long
the standby lasted (for instance released by the logic some REF cycles after EN, or by a comparator of the
tap against the held VCTRL). The model carries the wake response measured after 1 us of standby
(dac.wake_t, dac.wake_ratio) and its standby is at least that long, so its wake figure does not show this
short-standby loss.
