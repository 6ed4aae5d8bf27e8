* supply op: VDD current of the stand-in at vi = 0 and at vi = +0.3 V
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1
xdut vdd 0 pd vip vin vcm out outref outrig_squarer

.control
set num_threads=1
op
let idd_q = -i(vdd) * 1e6
echo "idd_q_ua = $&idd_q"
echo "v00_v = $&v(out)"
alter vsig dc = 0.3
op
let idd_fs = -i(vdd) * 1e6
echo "idd_fs_ua = $&idd_fs"
.endc
.end
