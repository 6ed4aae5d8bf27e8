* balance: VM from a replica of the follower, and the input level at which one core's M4 and M5 carry equal currents
vdd vdd 0 {vdd}

* FOLLOWER REPLICA
* The stage-1 current of the hand sizing stands for I_ref, which is flat in temperature. The study sets
* istage_scale, 1 except where it moves I_ref.
xfollow vdd 0 n1r vmr hand_follower
istage n1r 0 {istage_hand * istage_scale}
ifollow vmr 0 {istage_hand * istage_scale}
evm vm 0 vmr 0 1

* REPLICA CORE
vlevel level 0 {vcm_hand}
vpd pd 0 0
vm4 vm vms 0
vload vdd top 0
xcore vdd 0 pd vms level out outrig_squarer_core
xrl top out 0 hand_load

.control
set num_threads=1
op
echo "vm_v = $&v(vm)"
dc vlevel 1.6 3.3 0.001
let im4 = -i(vm4)
let iload = i(vload)
wrdata balance_dc.txt im4 iload
.endc
.end
