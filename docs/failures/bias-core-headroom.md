# bias: second, high-current operating point of the beta multiplier

Cause: with the core pfets at the interface size (w=4 l=1) their VSG (about 1.26 V at 10 uA)
left the K-device's drain near 0.4 V; the first sweeps (K=4, then K=8 with a short resistor)
settled at 60-140 uA, which is the constant-gm point of a resistor sized for weak inversion
(the resistor was about 3x too short), with the K-device close to triode.
Fix: core pfets of four units (w=4 l=1 m=4) for headroom, K=8, resistor w=1 l=36.5 sized by a
sweep at tt/ss/ff; VBP now comes from a separate output branch whose diode is the interface's
reference pfet. The bias bench checks that every start (EN rising, power-up ramp, all nodes
at 0 V) lands at the same current.
