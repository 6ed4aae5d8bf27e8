* bias servo loop: loop gain of the servo, broken at the replica's input by 1 GH to VCM and 1 F to an AC source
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
ac dec 20 10 1g
let gain = -v(vcm) / v(xdut.xbias.sr_in)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata loop.txt gain_re gain_im
.endc
.end
