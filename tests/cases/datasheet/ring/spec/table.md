| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the drawn ring, extracted: fastest band at the DAC's highest control level, loaded as in the core | at least 1000 | 1027.3 | MHz | ss temp=-40 | 1027.3 | 1807.4 | met on the schematic |
