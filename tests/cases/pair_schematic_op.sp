* xschem netlist of the balanced pair against two hand_core and hand_load, tt, 27 C
.temp 27

vdd vdd 0 {vdd}
vpd pd 0 0
vm vm 0 {vm_hand}
vcm cm 0 {vcm_hand}

xschematic vdd 0 pd vm cm cm out_schematic outrig_squarer_pair
xhand_a vdd 0 vm cm out_hand hand_core
xhand_b vdd 0 vm cm out_hand hand_core
xhand_load vdd out_hand 0 hand_load

* The difference is taken here, because echo prints six digits.
.control
op
let out_schematic = v(out_schematic)
let out_hand = v(out_hand)
let out_difference_mv = (v(out_schematic) - v(out_hand)) * 1e3
echo "out_schematic = $&out_schematic"
echo "out_hand = $&out_hand"
echo "out_difference_mv = $&out_difference_mv"
.endc
.end
