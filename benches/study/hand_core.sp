* hand sizing check: the balanced pair and one core at tt, 27 C, VM and VCM from ideal sources
.temp 27

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vm vm 0 {vm_hand}
vcm cm 0 {vcm_hand}
vsig sig 0 0
evip vip cm sig 0 1
evin vin cm sig 0 -1
evis vis cm sig 0 1

* PAIR, core A on VCM + vi and core B on VCM - vi
xa vdd 0 vm vip out hand_core
xb vdd 0 vm vin out hand_core
xr vdd out 0 hand_load

* ONE CORE, own supply, R_L and M4 return
vms vms 0 {vm_hand}
xs vdds 0 vms vis outs hand_core
xrs vdds outs 0 hand_load

.control
op
let idd_pair = -i(vdd) * 1e6
let im4_pair = i(vm) * 1e6
echo "v00_pair_v = $&v(out)"
echo "v00_core_v = $&v(outs)"
echo "n1_v = $&v(xa.n1)"
echo "n2_v = $&v(xa.n2)"
echo "idd_pair_ua = $&idd_pair"
echo "im4_pair_ua = $&im4_pair"
dc vsig -0.01 0.01 0.01
let split_n1 = (v(xa.n1)[0] - v(xa.n1)[2]) / 0.02
let split_n2 = (v(xa.n2)[2] - v(xa.n2)[0]) / 0.02
echo "split_n1 = $&split_n1"
echo "split_n2 = $&split_n2"
dc vsig -0.3 0.3 0.005
let idd_sweep = -i(vdd)
let im4_sweep = i(vm)
wrdata hand_core.txt v(out) v(outs) idd_sweep im4_sweep
.endc
.end
