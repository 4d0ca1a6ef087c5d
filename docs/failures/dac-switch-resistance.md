# dac: filter time constant far above the target near the top codes

Cause: around 1 V neither half of a transmission gate conducts well on a 1.8 V supply
(a nfet w=1 / pfet w=2 gate measured 8.8 kOhm at 1.05 V, tt; the l=0.5 isolation gate
140 kOhm). Five tree levels plus the isolation gate gave tau = 174-204 ns on the 16 -> 31 step.
Fix: tree and isolation gates at nfet w=3 / pfet w=6, l=0.15, filter 14 kOhm and 1 pF.
What remains: tau is code and corner dependent, 25 ns (ff) to 51 ns (tt, upper codes).
