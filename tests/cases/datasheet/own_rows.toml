# hand-written configuration with a row of its own besides its include, for the row order
include = ["tests/cases/datasheet/limits.toml"]

[[spec]]
name = "settling"
figure = "gain.vbuf_settle_ns"
max = 12
unit = "ns"
about = "settling after the longest pulse"
