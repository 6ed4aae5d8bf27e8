* bias pair: core A's M4 and M5 currents with VCM forced and swept, the rest of the block as drawn
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
vforce vcm 0 {vcm_hold}
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer
.option reltol=1e-5

.control
set num_threads=1
* SAVE
* SWEEP
* CURRENTS
wrdata pair.txt pair_m4 pair_m5
.endc
.end
