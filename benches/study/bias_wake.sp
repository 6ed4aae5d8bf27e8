* bias wake: PD falls at t0 from the PD-high state, VCM held at VSS by the block or at VDD by the bench
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} {t0} {vdd} {t0_end} 0)
vsig sig 0 0.3
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
cvcm vcm 0 5p
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

* BENCH HOLD
vhold hold 0 {vdd}
shold hold vcm held 0 bench_switch
vheld held 0 pwl(0 {held} {t0} {held} {t0_end} 0)
.model bench_switch sw vt=0.5 vh=0 ron=10 roff=1e12

xdut vdd 0 pd vip vin vcm out outref outrig_squarer
.option reltol=1e-5 method=gear

.control
set num_threads=1

* final values
* The transient's own operating point takes the sources' values at time 0, so altering their DC
* values here sets only this operating point.
alter vpd dc = 0
alter vheld dc = 0
op
let vm = v(xdut.vm)
wrdata wake_final.txt v(out) v(vcm) vm

* TRAN
let vm = v(xdut.vm)
wrdata wake.txt v(out) v(vcm) vm
.endc
.end
