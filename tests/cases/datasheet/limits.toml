# hand-written limits for the datasheet's tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "gain"
figure = "gain.segment_gain"
min = 0.16
max = 0.21
unit = "mV/ps"
about = "conversion gain"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 2
unit = "mV"
samples = 30
statistic = "sigma"
about = "comparator offset"

[[spec]]
name = "margin"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"
about = "phase margin"

[[spec]]
name = "power"
figure = "monitor.power_mw"
max = 1.2
unit = "mW"
corners = ["tt"]
about = "power"
