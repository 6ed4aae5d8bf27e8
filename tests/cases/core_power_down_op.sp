* xschem netlist of the squarer core with PD low and then high, tt, 27 C, OUT held at 2.87 V
.temp 27

vdd vdd 0 {vdd}
vpd pd 0 0
vm vm 0 {vm_hand}
vcm cm 0 {vcm_hand}
vout out 0 2.87

xcore vdd 0 pd vm cm out outrig_squarer_core

.control
op
let switch_drop_mv = (v(vdd) - v(xcore.s3)) * 1e3
let stage_ua = -i(vdd) * 1e6
echo "switch_drop_mv = $&switch_drop_mv"
echo "stage_ua = $&stage_ua"

alter vpd dc = 3.3
op
let off_supply_na = -i(vdd) * 1e9
let off_out_na = -i(vout) * 1e9
let off_n1_mv = v(xcore.n1) * 1e3
let off_n2_mv = v(xcore.n2) * 1e3
echo "off_supply_na = $&off_supply_na"
echo "off_out_na = $&off_out_na"
echo "off_n1_mv = $&off_n1_mv"
echo "off_n2_mv = $&off_n2_mv"
.endc
.end
