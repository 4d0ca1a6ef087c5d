# bands: the ring's DC load on VCTRL over the bench's 30 mV check at ss -40 C

**Seen** (band bench, ss -40 C, the drawn ring extracted; VBP a unit of I_rep/8, R_L = 3 x res_high_po w=0.35
l=50.75, about 163 kOhm): the bench stopped at its operating-point check, "code 0: VCTRL 0.375169 V against the
DAC's tap 0.344111 V: not a DC solution" (VCTRL must lie within 30 mV of the tap).
**Cause:** a DC solution, but a heavy load: the V-to-I's diode sits at 0.72 V, VCTRL at 0.38 V, so some 2 uA
flows from the ring's input into VCTRL through R_L and out through the DAC's output path (switches and the
14 kOhm filter resistor, 18-36 kOhm): VCTRL 31 mV over the tap (the generator deck's operating point read 31.1 mV
as well). With R_L a quarter of main's the load grew in proportion, and the lower VBP unit had moved the DAC's
levels away from the diode's voltage.
**Fix (circuit):** VBP a seventh of I_rep (the DAC's levels up, nearer the diode: 0.41-0.71 V at ss -40 C) and
R_L 3 x l=58: 25.9 mV at code 0 on the generator deck, and the bench's check passes at all six band runs
(docs/bands.md). A larger unit was not taken: at I_rep/5 the DAC's switch tree cut its levels over about 0.8 V at
ss -40 C (code 24 to 31 gave 45 mV against 13.8 mV a code). The check stays as it is.
**Open:** during the DAC's hold timer after a wake the filter capacitor alone carries this load
(docs/failures/dac-wake-ring-load.md); near the code whose level is the diode's voltage (code 26 at tt 27 C) it is near zero,
at code 0 some 1.7 uA at ss -40 C, against main's 0.5 uA.
