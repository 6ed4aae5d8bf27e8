* harm: 0.2 V peak sine at 100 kHz on each input in opposite phase, two whole cycles from the operating point
.param fin = 100k
.param amplitude = 0.2
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 sin(0 {amplitude} {fin})
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
cvcm vcm 0 5p
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer

* Gear integration, as in the reference's own decks, keeps a run with no event from drifting.
.option reltol=1e-5 method=gear

.control
set num_threads=1
tran 10n 20u 0 10n
let vi = v(vip) - v(vcm)
wrdata harm.txt vi v(out)
.endc
.end
