* out ac: impedance of OUT with its 1 pF load at vi = 0, for the time constant of the output
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
cvcm vcm 0 5p
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p
iprobe 0 out dc 0 ac 1

xdut vdd 0 pd vip vin vcm out outref outrig_squarer

.control
set num_threads=1
ac dec 50 1k 1g
let z = mag(v(out))
wrdata out_ac.txt z
.endc
.end
