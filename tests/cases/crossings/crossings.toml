# three crossings, the last with typical passives and no figures
[[corner]]
name = "ff_bcs_hot_low"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_bcs_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "tt_room"
process = "tt"
vdd = 1.2
temp = 27
