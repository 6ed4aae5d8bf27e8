* pair op: overdrives at vi = 0, and saturation margins and supply current at vi = +0.3 V
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1
xdut vdd 0 pd vip vin vcm out outref study_pair_wrapper

.control
set num_threads=1
op
let idd_q = -i(vdd) * 1e6
let ov4 = @m.xdut.xpair.xa.xm4_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xa.xm4_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov5 = @m.xdut.xpair.xa.xm5_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xa.xm5_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "idd_q_ua = $&idd_q"
echo "ov4_v = $&ov4"
echo "ov5_v = $&ov5"
echo "v00_v = $&v(out)"

alter vsig dc = 0.3
op
let idd_fs = -i(vdd) * 1e6
let ov1a = @m.xdut.xpair.xa.xm1_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xa.xm1_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov1b = @m.xdut.xpair.xb.xm1_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xb.xm1_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov4a = @m.xdut.xpair.xa.xm4_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xa.xm4_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov4b = @m.xdut.xpair.xb.xm4_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xb.xm4_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov5a = @m.xdut.xpair.xa.xm5_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xa.xm5_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov5b = @m.xdut.xpair.xb.xm5_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xpair.xb.xm5_c0u0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let m1a = v(xdut.xpair.xa.n1) - v(xdut.xpair.xa.n2) - ov1a
let m1b = v(xdut.xpair.xb.n1) - v(xdut.xpair.xb.n2) - ov1b
let m4a = v(out) - v(xdut.vm) - ov4a
let m4b = v(out) - v(xdut.vm) - ov4b
let m5a = v(out) - ov5a
let m5b = v(out) - ov5b
echo "idd_fs_ua = $&idd_fs"
echo "m1_margin_a_v = $&m1a"
echo "m1_margin_b_v = $&m1b"
echo "m4_margin_a_v = $&m4a"
echo "m4_margin_b_v = $&m4b"
echo "m5_margin_a_v = $&m5a"
echo "m5_margin_b_v = $&m5b"
echo "ov4_a_fs_v = $&ov4a"
echo "ov4_b_fs_v = $&ov4b"
echo "ov5_a_fs_v = $&ov5a"
echo "ov5_b_fs_v = $&ov5b"
.endc
.end
