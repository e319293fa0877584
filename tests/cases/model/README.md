# Model test cases

These parameter files were written by hand, not taken from a simulation.

ideal_tt.json is a tt-like corner with an ideal ladder and front end. Its taps are (k + j/8) q with q = 54.8 mV, written out to two decimals. Its flash input is 52.4 mV plus 0.184 mV/ps times the width, so the five front-end points lie on one line and the empty level is that line's value at zero width. The 15 offsets were chosen by hand to have a mean of 0 and a sample sigma of 0.997 mV. Noise is 0.3 mV in band, with 0.07 mV of kT/C and 0.2 mV from the current source over 1.6 ns taken from the noise budget.

The other files are copies of ideal_tt.json with one fault each, which loading must reject.

| File | Fault |
|---|---|
| missing_key.json | noise.ktc_mv is missing |
| short_offsets.json | 14 comparator offsets |
| string_value.json | one front-end level written as a string |
| nan_value.json | a tap of window 4 is NaN |
| truncated.json | the JSON stops short after the ladder |
