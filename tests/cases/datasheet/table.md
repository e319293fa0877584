| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 0.16, at most 0.21 | 0.162 | mV/ps | ss_cold | 0.162 | 0.205 | met on the schematic |
| comparator offset | at most 2 | 1.44 | mV | ss_hot, sigma of 30 samples | 1.35 | 1.44 | met on the schematic |
| phase margin | at least 60 | 61.9 | deg | ff_cold | 61.9 | 64.8 | met on the schematic |
| power | at most 1.2 | 0.94 | mW | tt | 0.94 | 0.94 | met on the schematic |
