| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency: slowest band at the lowest DAC code | at most 800 |  | MHz |  |  |  | not measured |
| highest frequency: fastest band at the highest DAC code | at least 1000 |  | MHz |  |  |  | not measured |
| least overlap of any two adjacent bands, (f_max of band k - f_min of band k+1) / f_min of band k+1 | at least 5 |  | % |  |  |  | not measured |
| reference cycles from the start (preset codes, ring a quarter period off) until the injected cycle's period error stays within 15 ps | at most 50 |  | cycles |  |  |  | not measured |
| the same lock at every corner, at both ends of the multiplication | at most 50 |  | cycles |  |  |  | not measured |
| reference cycles from injection re-enable after wake until the injected cycle's period error stays within 15 ps | at most 12 |  | cycles |  |  |  | not measured |
| reference-rate deterministic jitter after lock, before trim: peak-to-peak spread of the output periods over 20 reference cycles | at most 30 |  | ps |  |  |  | not measured |
| shortest high or low phase at the output, as a share of the nominal period, through standby entry, wake and reference loss | at least 40 |  | % |  |  |  | not measured |
| nominal reference periods from the last reference edge until reference loss is flagged | at most 4 |  | cycles |  |  |  | not measured |
| largest output frequency error on frozen codes once reference loss is flagged, as a share of N times the reference | at most 3 |  | % |  |  |  | not measured |
| supply power while locked at 1.0 GHz, output buffer and logic's analog interface included | at most 12 |  | mW |  |  |  | not measured |
| supply power in standby | at most 50 |  | uW |  |  |  | not measured (stretch) |
| power-up to lock (the injected cycle's period error within 15 ps), band search included, worst of N = 8, 9 and 10 | at most 20 |  | us |  |  |  | not measured |
| standby release to lock on retained codes (the injected cycle's period error within 15 ps), worst of N = 8, 9 and 10 | at most 1 |  | us |  |  |  | not measured |
| integrated rms jitter, 100 kHz to 50 MHz, at 1.0 GHz: an estimate from device noise (.noise and impulse-sensitivity runs), not a noise simulation | at most 8 |  | ps |  |  |  | not measured |
| the model's settling time after a phase step against the transistors', as a share of the transistors'; the step is in the quantizer's phase error (the phase the ring gathers over its N-1 free-running cycles), made by a DAC code kick | at most 20 |  | % |  |  |  | not measured |
| output duty cycle under mismatch, ring and buffer bench | at least 48, at most 52 |  | % |  |  |  | not measured (stretch) |
| failed cases of the self-checking bench that closes the logic's loops around the model, a calibration that can't succeed among them | at most 0 | 1 | cases | tt | 1 | 1 | missed |
| self-checking cases run: cold start with band search, wake, standby, reference loss, lock detection, a failed calibration | at least 6 | 22 | cases | tt | 22 | 22 | met |
| output bits unknown after reset, Icarus reset test | at most 0 | 0 | bits | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route DRC and antenna violations of the routed logic | at most 0 |  | markers |  |  |  | not measured |
| on-chip derate that the flow's timing applied, early and late, on cells and nets | at least 5 |  | % |  |  |  | not measured |
