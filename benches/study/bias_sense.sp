* bias sense: the servo's output current with VCM forced by an ideal source
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
vforce vcm 0 {vcm_forced}
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer
.option reltol=1e-5

.control
set num_threads=1
op
* SERVO
let servo_ua = servo * 1e6
let forced_ua = i(vforce) * 1e6
echo "servo_ua = $&servo_ua"
echo "forced_ua = $&forced_ua"
.endc
.end
