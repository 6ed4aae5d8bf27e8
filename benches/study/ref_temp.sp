* reference temperature sweep: output currents and the PTAT and V_BE/R branches from -40 to 125 C
vdd vdd 0 {vdd}
vpd pd 0 0
vivm_p ivm_p 0 {source_load}
vivm_n ivm_n 0 {sink_load}
vivms_p ivms_p 0 {source_load}
vivms_n ivms_n 0 {sink_load}
vivmo_p ivmo_p 0 {source_load}
vivmo_n ivmo_n 0 {sink_load}
visrv_p isrv_p 0 {source_load}
visrv_n isrv_n 0 {sink_load}
xref vdd 0 pd ivm_p ivm_n ivms_p ivms_n ivmo_p ivmo_n isrv_p isrv_n outrig_ref
.option reltol=1e-5
.nodeset v(xref.pgp)=2.0 v(xref.pgc)=2.0 v(xref.g6)=0.9 v(xref.nref)=0.9

.control
set num_threads=1
save i(vivm_p) i(vivm_n) @m.xref.xmp1_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xref.xmdc_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id]
dc temp -40 125 1
let source = i(vivm_p)
let sink = -i(vivm_n)
let ptat = abs(@m.xref.xmp1_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id])
let vbe = abs(@m.xref.xmdc_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id])
wrdata ref_temp.txt source sink ptat vbe
let points = length(source)
echo "points = $&points"
.endc
.end
