* reference start-up: every output from a forced state, a PD edge or a VDD rise, over the window after t0
vivm_p ivm_p 0 {source_load}
vivm_n ivm_n 0 {sink_load}
vivms_p ivms_p 0 {source_load}
vivms_n ivms_n 0 {sink_load}
vivmo_p ivmo_p 0 {source_load}
vivmo_n ivmo_n 0 {sink_load}
visrv_p isrv_p 0 {source_load}
visrv_n isrv_n 0 {sink_load}
xref vdd 0 pd ivm_p ivm_n ivms_p ivms_n ivmo_p ivmo_n isrv_p isrv_n outrig_ref

* Gear integration keeps a run with no event within a tenth of the tightest band; the trapezoidal rule
* drifted by about 0.07% over 15 us at ss, 125 C.
.option reltol=1e-5 method=gear

* CASE

.control
set num_threads=1
* TRAN
let ivm_p = i(vivm_p)
let ivm_n = -i(vivm_n)
let ivms_p = i(vivms_p)
let ivms_n = -i(vivms_n)
let ivmo_p = i(vivmo_p)
let ivmo_n = -i(vivmo_n)
let isrv_p = i(visrv_p)
let isrv_n = -i(visrv_n)
let supply = v(vdd)
wrdata ref_start.txt ivm_p ivm_n ivms_p ivms_n ivmo_p ivmo_n isrv_p isrv_n supply
.endc
.end
