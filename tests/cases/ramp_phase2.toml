# The supply-ramp check of static phase 2, run by `make ramp_phase2` outside CI.
include = "signoff/bandgap.limits.toml"

[library]
cells = ["bgr_core", "bgr_mirror", "bgr_amp", "bgr_startup", "bgr_trim", "bgr_filter", "bgr_curve", "chopgen"]
schematic = "design/{cell}.spice"

[[cell]]
name = "chopgen"
schematic = "build/chopgen.spice"

[[bench]]
name = "ramp_phase2"
deck = "tests/cases/ramp_phase2.sp"
post = "python3 -m bgr.slowramp"
