# The start-up's margin over 20 mismatch samples at its worst point, run by `make startup_margin`
# outside CI. The corner and the bench are the crossings'.
include = "tests/cases/crossings.toml"

[[spec]]
name = "startup_margin"
about = "Sensed core current as the decision side mirrors it, over the start-up pull-up's current at the working point, worse static phase, mismatch samples"
figure = "startup_margin.margin_ratio"
min = 3
samples = 20
corners = ["fast_cold_high_supply_rc_high"]
reason = "the start-up's least margin over the corners and crossings, ff, -40 C, 1.98 V with high passives"
