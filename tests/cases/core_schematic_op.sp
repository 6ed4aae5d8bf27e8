* xschem netlist of the squarer core against hand_core, tt, 27 C, OUT held at 2.87 V
.temp 27

vdd vdd 0 {vdd}
vpd pd 0 0
vm vm 0 {vm_hand}
vcm cm 0 {vcm_hand}
vschematic out_schematic 0 2.87
vhand out_hand 0 2.87

xschematic vdd 0 pd vm cm out_schematic outrig_squarer_core
xhand vdd 0 vm cm out_hand hand_core

* Differences are taken here, because echo prints six digits.
.control
op
let iout_schematic = -i(vschematic)
let iout_hand = -i(vhand)
let n1_relative = (v(xschematic.n1) - v(xhand.n1)) / v(xhand.n1)
let n2_relative = (v(xschematic.n2) - v(xhand.n2)) / v(xhand.n2)
let iout_relative = (iout_schematic - iout_hand) / iout_hand
let iout_ua = iout_hand * 1e6
echo "n1_relative = $&n1_relative"
echo "n2_relative = $&n2_relative"
echo "iout_relative = $&iout_relative"
echo "iout_ua = $&iout_ua"
.endc
.end
