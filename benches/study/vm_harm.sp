* vm harm: the harm bench with VM and the source current of each core's M4 written beside OUT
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

.control
set num_threads=1
op
echo "vma_v = $&v(xdut.vma)"
echo "vmb_v = $&v(xdut.vmb)"
echo "im4a_a = $&i(v.xdut.vsa)"
echo "im4b_a = $&i(v.xdut.vsb)"
tran 10n 20u 0 10n
let vi = v(vip) - v(vcm)
wrdata harm.txt vi v(out)
let ima = i(v.xdut.vsa)
let imb = i(v.xdut.vsb)
let vma = v(xdut.vma)
let vmb = v(xdut.vmb)
wrdata vm.txt vi vma vmb ima imb
.endc
.end
