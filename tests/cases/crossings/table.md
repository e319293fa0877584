| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 0.16, at most 0.21 | 0.22 | mV/ps | ff_bcs_hot_low | 0.16 | 0.22 | missed on the schematic |
