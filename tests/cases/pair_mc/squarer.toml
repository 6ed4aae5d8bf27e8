# The drawn balanced pair and its study wrapper, standing in for outrig_squarer, for the seed check of
# the mismatch study: signoff sim draws its first samples on it, and the study decks draw the same seeds.
# A study case, never a sign-off: python -m outrig.study.mismatch writes the netlist and runs it.
include = "signoff/squarer.limits.toml"
name = "pair_mc"

[vars]
cell = "build/study/mismatch/seed_check/outrig_squarer_seed_check.spice"

[[cell]]
name = "outrig_squarer"
schematic = "$cell"
layout = ""

[[bench]]
name = "harm"
deck = "benches/harm.sp"
post = "$PYTHON_EXE -m outrig.measure.harm"
