# The startup bench with RST_N at the ramp's end and 50 us after it, the earliest and latest release that
# the datasheet allows, outside CI, run by `make settle_release`.
include = "tests/cases/crossings.toml"

# Fast and hot at the low supply with high passives
[[corner]]
name = "fast_hot_low_supply_rc_high"
process = "ff"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[bench]]
name = "startup_long"
deck = "benches/startup.sp"
post = "python3 -m bgr.startup"
# twice the sign-off bench's length, on a shared machine
minutes = 60

# The runs are 420 us long, so that a settling time past the limit is read rather than cut off.
[[spec]]
name = "settle_hot_rc_high"
about = "Chop-period average of Vref within 0.1% of final after a 10 us ramp from 0 V, RST_N at the ramp's end and 50 us after it, ff and 125 C with high passives at both supplies"
figure = "startup_long.settle_us"
max = 200
unit = "us"
corners = ["fast_hot_rc_high", "fast_hot_low_supply_rc_high"]
reason = "fast and hot transistors with the largest filter resistor and capacitor, where the core comes up last"
at = {release = ["10u", "60u"], stop = "420u"}

[[spec]]
name = "settle_release"
about = "Chop-period average of Vref within 0.1% of final after a 10 us ramp from 0 V, RST_N at the ramp's end and 50 us after it"
figure = "startup_long.settle_us"
max = 200
unit = "us"
corners = ["tt", "slow_cold", "fast_hot", "slow_cold_rc_low", "fast_hot_low_supply", "slow_hot_rc_low",
           "fast_cold_high_supply_rc_high", "sf_cold_low_supply_rc_high"]
reason = "the sign-off corners and the crossings other than fast_hot_rc_high, which the row above holds"
at = {release = ["10u", "60u"]}
