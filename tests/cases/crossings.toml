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
deck = "tests/cases/startup_margin.sp"
post = "python3 -m bgr.startup_margin"
