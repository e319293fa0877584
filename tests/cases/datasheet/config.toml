# hand-written configuration for the datasheet's tests
include = ["tests/cases/datasheet/limits.toml"]

[spice]
include = ["build/xschem/pulse_conv.spice"]

[[bench]]
name = "gain"
deck = "benches/gain.sp"
