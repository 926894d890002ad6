# Crossings of the specification's ranges, outside the three sign-off corners, run by `make crossings`.
include = "signoff/bandgap.toml"

# Slow and cold with the passives low
[[corner]]
name = "slow_cold_rc_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

# Fast and hot at the low supply
[[corner]]
name = "fast_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 125

# Fast transistors against high passives: the most leakage against the smallest core current and
# the largest filter resistor
[[corner]]
name = "fast_hot_rc_high"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"

# Slow transistors against low passives: the largest PTAT current at the lowest mobility, which
# leaves P3 and the output branch the least headroom
[[corner]]
name = "slow_hot_rc_low"
process = "ss"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

# Slow NMOS and fast PMOS, cold at the low supply with high passives, where a plain operating point
# found a false state of the filter
[[corner]]
name = "sf_cold_low_supply_rc_high"
process = "sf"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

# Fast and cold at the high supply with high passives: the least sensed core current against the
# start-up's pull-up at its highest supply
[[corner]]
name = "fast_cold_high_supply_rc_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "startup_margin"
command = "python3 -m bgr.startup_margin"
cell = ["bgr_core", "bgr_mirror", "bgr_amp", "bgr_startup", "bgr_trim", "bgr_filter", "bgr_curve", "chopgen"]

# The start-up's decision at the working point of every crossing; the 20 samples at the worst one
# are tests/cases/startup_margin.toml
[[spec]]
name = "startup_threshold_margin"
about = "Sensed core current as the decision side mirrors it, over the start-up pull-up's current, worse static phase"
figure = "startup_margin.margin_ratio"
min = 3
