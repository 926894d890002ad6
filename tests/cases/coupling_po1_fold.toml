# The chop bench with 2 fF planted from the output phase PO1 to the amplifier's folding node fold_p,
# run by `make coupling_stress`.
include = "signoff/bandgap.toml"

[spice]
include = ["tests/cases/coupling_po1_fold.sp"]

[[spec]]
name = "chopped_matches_dc_mismatch"
about = "Chopped Vref against the mean of the two static phases, 27 C, mismatch samples"
figure = "chop.dc_gap_mv"
max = 1.2
unit = "mV"
samples = 20
