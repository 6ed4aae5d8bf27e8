* bias op: levels, margins, OUTREF's offset and the VDD current by line at vi = 0 and vi = +0.3 V
vdd vdd 0 {vdd}
vpd pd 0 {pd_level}
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
cvcm vcm 0 5p
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer
.option reltol=1e-5

.control
set num_threads=1
op
* ZERO

alter vsig dc = 0.3
op
* FULL
.endc
.end
