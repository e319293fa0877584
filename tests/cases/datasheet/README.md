# Datasheet test cases

These inputs were written by hand, not taken from a run. values.csv and table.md follow the layout that `signoff run` leaves in spec/, for the rows of limits.toml, which config.toml includes. The worst gain is 0.162 mV/ps at ss_cold (2 uV/ps inside the 0.16 limit, against 5 uV/ps at ff_cold), the worst offset sigma 1.44 mV at ss_hot and the worst phase margin 61.9 deg at ff_cold.

gain_run.log holds hold levels 54 mV apart for the first three segments (0.18 mV/ps) and 108 mV for the last (0.36 mV/ps), between two lines that ngspice's measures print. flow_command.log is the flow bench's output. errors.csv holds three draws at two data-pulse positions, whose bounds are 1 LSB (position 0) and 2 LSB (position 1).

| File | Fault |
|---|---|
| values_garbled.csv | a value written 0.1.62 |
| values_short.csv | a line with three fields |
| table_garbled.md | a row cut short |
| gain_run_garbled.log | hold_mv_0p7 written 18x.0 |
| gain_run_short.log | no hold_mv_1p3 |
| errors_fraction.csv | an error of 1.5 LSB |
