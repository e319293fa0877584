| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 0.16, at most 0.21 | 0.16 | mV/ps | ff_hot_low | 0.16 | 0.20 | met on the schematic |
