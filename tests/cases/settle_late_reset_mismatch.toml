# The startup bench with RST_N at its latest release over the mismatch samples, run by
# `make settle_late_reset_mismatch` outside CI.
include = "signoff/bandgap.toml"

[[spec]]
name = "settle_late_reset_mismatch"
about = "Chop-period average of Vref within 0.1% of final after a 10 us ramp from 0 V, RST_N 50 us after the ramp, mismatch samples"
figure = "startup.settle_us"
max = 200
unit = "us"
samples = 12
