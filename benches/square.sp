* square: DC transfer of the squarer, vi swept on each input in opposite phase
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

xdut vdd 0 pd vip vin vcm out outref outrig_squarer

* The reference's high-gain loop needs a tight tolerance.
.option reltol=1e-5

.control
set num_threads=1
dc vsig -0.3 0.3 0.01
wrdata square.txt v(out)
.endc
.end
