* bias replica: the servo replica's M4 and M5 currents with its input cut from VCM and swept
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
* VCM is held at its closed-loop level, which the replica no longer sees, so that the rest of the
* block keeps its operating point and every point of the sweep converges quickly.
vhold vcm 0 {vcm_hold}
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer
.option reltol=1e-5

.control
set num_threads=1
* SAVE
* SWEEP
* CURRENTS
wrdata replica.txt replica_m4 replica_m5 servo
.endc
.end
