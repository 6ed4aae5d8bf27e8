* reference op: output currents, VDD current and the levels of every biased device
vdd vdd 0 {vdd}
vpd pd 0 {pd_level}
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

* RESISTOR PROBES
* PROBES

.control
set num_threads=1
op
let idd = -i(vdd) * 1e6
let sourced = (i(vivm_p) + i(vivms_p) + i(vivmo_p) + i(visrv_p)) * 1e6
let own = idd - sourced
let iref_src = i(vivm_p) * 1e6
let iref_snk = -i(vivm_n) * 1e6
let out_ivm_p = i(vivm_p) * 1e6
let out_ivm_n = -i(vivm_n) * 1e6
let out_ivms_p = i(vivms_p) * 1e6
let out_ivms_n = -i(vivms_n) * 1e6
let out_ivmo_p = i(vivmo_p) * 1e6
let out_ivmo_n = -i(vivmo_n) * 1e6
let out_isrv_p = i(visrv_p) * 1e6
let out_isrv_n = -i(visrv_n) * 1e6
let idd_na = idd * 1e3
echo "idd_ua = $&idd"
echo "idd_na = $&idd_na"
echo "own_ua = $&own"
echo "iref_src_ua = $&iref_src"
echo "iref_snk_ua = $&iref_snk"
echo "out_ivm_p_ua = $&out_ivm_p"
echo "out_ivm_n_ua = $&out_ivm_n"
echo "out_ivms_p_ua = $&out_ivms_p"
echo "out_ivms_n_ua = $&out_ivms_n"
echo "out_ivmo_p_ua = $&out_ivmo_p"
echo "out_ivmo_n_ua = $&out_ivmo_n"
echo "out_isrv_p_ua = $&out_isrv_p"
echo "out_isrv_n_ua = $&out_isrv_n"
let v_e1 = v(xref.e1)
let v_eb = v(xref.eb)
let v_en = v(xref.en)
let v_r2t = v(xref.r2t)
echo "e1_v = $&v_e1"
echo "eb_v = $&v_eb"
echo "en_v = $&v_en"
echo "r2t_v = $&v_r2t"
* LEVELS
.endc
.end
