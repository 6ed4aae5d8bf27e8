# The balanced pair with VCM held at a rail, as with the servo open, standing in for outrig_squarer so
# that signoff sim judges the linear_term, linear_term_mc and squaring_error rows on it. A study case,
# never a sign-off: python -m outrig.study.rails writes the netlist and runs it.
include = "signoff/squarer.limits.toml"
name = "sense_rule"

[vars]
rail = "0"

[[cell]]
name = "outrig_squarer"
schematic = "build/study/rails/outrig_squarer_vcm_$rail.spice"
layout = ""

[[bench]]
name = "square"
deck = "benches/square.sp"
post = "$PYTHON_EXE -m outrig.measure.square"

[[bench]]
name = "harm"
deck = "benches/harm.sp"
post = "$PYTHON_EXE -m outrig.measure.harm"
