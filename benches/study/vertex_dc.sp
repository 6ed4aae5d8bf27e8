* vertex study: one squarer core on R_L, the input level swept by +-0.5 V about vcm_study with VM held
vdd vdd 0 {vdd}
vvm vm 0 {vm_study}
vpd pd 0 0
vcentre centre 0 {vcm_study}
vshift shift 0 0
elevel level centre shift 0 1
vload vdd top 0
xcore vdd 0 pd vm level out outrig_squarer_core
xrl top out 0 hand_load

.control
set num_threads=1
dc vshift -0.5 0.5 0.001
let im4 = i(vvm)
let iload = i(vload)
let vlevel = v(level)
wrdata vertex_dc.txt vlevel v(out) im4 iload
.endc
.end
