* bias follower loop: voltage and current injection at the shunt's gate of the main VM follower
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
cvcm vcm 0 {vcm_load}
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer
.option reltol=1e-5

.control
set num_threads=1

* voltage injection
ac dec 20 10 1g
let ratio = -v(xdut.xbias.fm_d) / v(xdut.xbias.fm_g)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata voltage.txt ratio_re ratio_im

* current injection
* The series source carries the current that the follower's drain side returns, and the shunt's gates
* take that current and the injected 1 A.
alter v.xdut.xbias.vfollower acmag = 0
alter i.xdut.xbias.ifollower acmag = 1
ac dec 20 10 1g
let ratio = i(v.xdut.xbias.vfollower) / (1 - i(v.xdut.xbias.vfollower))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata current.txt ratio_re ratio_im
.endc
.end
