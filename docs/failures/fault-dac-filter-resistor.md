# fault: a tenth of the DAC's filter resistor did not move the model's cold start

**Seen:** the first choice for the circuit fault that must move a model row, the DAC's filter resistor xrf drawn
l=4 for l=40, on a copy at tt: the model bench measured the filter's time constant at 29.6 ns against 39.9 ns
clean (pole 5.37 MHz against 3.99 MHz), and the time-step model with the time constant scaled by 0.74 still
locked its cold start at N = 8, 9, 10 in 8.9-9.4 us (met).
**Cause:** the filter's resistance is mostly the string tap's and the switch tree's (the header's 5.9-11.3 kOhm
tap impedance with five transmission gates in series), not the 14 kOhm of xrf, so a tenth of xrf moves the pole
by a quarter, which the loop absorbs.
**Fix:** the fault is the filter capacitor instead (tests/faults/dac_filter_cap_small.patch: 2.2 um square for
22 um): the pole moves to 24 MHz at tt and the cold start does not lock within 30 us; caught in the CI run of
c2fe6d3.
