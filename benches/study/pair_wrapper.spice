* Study wrapper: the balanced pair, fed with VM and VCM from ideal sources. It stands in for
* outrig_squarer in the benches until the bias block exists, and is never a signed-off cell. The deck
* that includes it sets vm_study, vcm_study, offset_a and offset_b, and includes the pair netlist.

.subckt study_pair_wrapper vdd vss pd vip vin vcm out outref
* offsets in series with each core's input, positive when the core sees a higher level
voffa vipa vip {offset_a}
voffb vinb vin {offset_b}
xpair vdd vss pd vm vipa vinb out outrig_squarer_pair
vvm vm vss {vm_study}
vvcm vcm vss {vcm_study}

* OUTREF is not modelled here; the resistor keeps the node defined
routref outref vdd 1meg
.ends study_pair_wrapper
