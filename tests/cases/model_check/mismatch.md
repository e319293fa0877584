# Mismatch runs (hand-written excerpt for tests)

## Whole monitor

Hand-written rows in the form of the mismatch record.

| Corner | Seed | Measurement | CODE_REF | CODE_DATA | CODE_CLOCK | SKEW | Error (ps) | RANGE_ERR | CAL_ERR | DONE |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | first | 36 | 34 | 38 | +4 | 0.0 | 0 | 0 | 1 |
| tt | 1 | second | 36 | 38 | 34 | -4 | 0.0 | 0 | 0 | 1 |
| tt | 2 | first | 36 | 34 | 39 | +5 | 37.5 | 0 | 0 | 1 |

## Afterwards

| Corner | Seed |
|---|---|
| x | y |
