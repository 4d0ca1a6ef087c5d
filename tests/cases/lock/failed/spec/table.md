| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference cycles from the start (preset codes, ring a quarter period off) until the injected cycle's period error stays within 15 ps | at most 50 |  | cycles |  |  |  | not measured |
| the same lock at every corner, at both ends of the multiplication | at most 50 |  | cycles |  |  |  | not measured |
| reference cycles from injection re-enable after wake until the injected cycle's period error stays within 15 ps | at most 12 |  | cycles |  |  |  | not measured |
| reference-rate deterministic jitter after lock, before trim: peak-to-peak spread of the output periods over 20 reference cycles | at most 30 |  | ps |  |  |  | not measured |
| shortest high or low phase at the output, as a share of the nominal period, through standby entry, wake and reference loss | at least 40 |  | % |  |  |  | not measured |
| nominal reference periods from the last reference edge until reference loss is flagged | at most 4 |  | cycles |  |  |  | not measured |
| largest output frequency error on frozen codes after reference loss, as a share of N times the reference | at most 3 |  | % |  |  |  | not measured |
| supply power while locked at 1.0 GHz, output buffer and logic's analog interface included | at most 12 |  | mW |  |  |  | not measured |
| supply power in standby | at most 50 |  | uW |  |  |  | not measured (stretch) |
