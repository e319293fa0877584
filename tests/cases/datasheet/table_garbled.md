| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 0.16, at most 0.21 | 0.162 | mV/ps | ss_cold | 0.162 | 0.205 | met on the schematic |
| comparator offset | at most 2 | 1.44 | mV
