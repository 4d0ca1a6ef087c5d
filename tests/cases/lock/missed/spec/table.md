| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference cycles from the start (preset codes, ring a quarter period off) until the injected cycle's period error stays within 15 ps | at most 50 |  | cycles |  |  |  | not measured |
| the same lock at every corner, at both ends of the multiplication | at most 50 |  | cycles |  |  |  | not measured |
| reference cycles from injection re-enable after wake until the injected cycle's period error stays within 15 ps | at most 12 |  | cycles |  |  |  | not measured |
| reference-rate deterministic jitter after lock, before trim: peak-to-peak spread of the output periods over 20 reference cycles | at most 30 |  | ps |  |  |  | not measured |
| shortest high or low phase at the output, as a share of the nominal period, through standby entry, wake and reference loss | at least 40 | 27.5 | % | tt nsel=10 | 27.5 | 27.5 | missed on the schematic |
| nominal reference periods from the last reference edge until reference loss is flagged | at most 4 | 3.5 | cycles | tt nsel=10 | 3.5 | 3.5 | met on the schematic |
| largest output frequency error on frozen codes once reference loss is flagged, as a share of N times the reference | at most 3 | 1.5 | % | tt nsel=10 | 1.5 | 1.5 | met on the schematic |
| supply power while locked at 1.0 GHz, output buffer and logic's analog interface included | at most 12 |  | mW |  |  |  | not measured |
| supply power in standby | at most 50 | 220 | uW | tt nsel=10 | 220 | 220 | missed on the schematic (stretch) |
