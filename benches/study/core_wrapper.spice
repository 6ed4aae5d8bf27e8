* Study wrapper: one squarer core on R_L, fed with VM and the input level from ideal sources. It stands
* in for outrig_squarer in the benches until the bias block exists, and is never a signed-off cell.
* The deck that includes it sets vm_study and vcm_study, and includes the core netlist and hand_load.

.subckt study_core_wrapper vdd vss pd vip vin vcm out outref
xcore vdd vss pd vm vip out outrig_squarer_core
xrl vdd out vss hand_load
vvm vm vss {vm_study}
vvcm vcm vss {vcm_study}

* OUTREF is not modelled here; the resistor keeps the node defined
routref outref vdd 1meg
.ends study_core_wrapper
