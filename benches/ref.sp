* ref: the reference's output currents at DC from -40 to 125 C, one operating point a temperature
vdd vdd 0 {vdd}
vpd pd 0 0
vsig sig 0 0
evip vip vcm sig 0 1
evin vin vcm sig 0 -1

* LOADS
cvcm vcm 0 5p
ivcm vcm 0 100n
cout out 0 1p
coutref outref 0 1p

xdut vdd 0 pd vip vin vcm out outref outrig_squarer

* A dc temp sweep of the top needs gmin stepping at every point, and with itl2=10 it landed on false
* solutions above 100 C at tt, 1.5% away from the operating point at that temperature. One operating point a
* temperature, each steered by the .nodeset, takes less time and gives the currents of a sweep with the
* default itl2.
.option reltol=1e-5
.nodeset v(xdut.xbias.xref.pgp)=2.0 v(xdut.xbias.xref.pgc)=2.0 v(xdut.xbias.xref.g6)=0.9 v(xdut.xbias.xref.nref)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OUTPUT UNITS
* Drain currents of the units of each output, by their schematic names. An extracted netlist numbers its
* devices afresh, so this bench runs on the schematic only, and a missing unit is an ngspice error.
save @m.xdut.xbias.xref.xmo_ivm_p_p_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivm_p_p_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivm_p_c_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivm_p_c_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_ivm_n_c0u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivm_n_c1u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivm_n_c2u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivm_n_c3u0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_ivms_p_p_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivms_p_p_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivms_p_c_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivms_p_c_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_ivms_n_c0u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivms_n_c1u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivms_n_c2u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivms_n_c3u0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_ivmo_p_p_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivmo_p_p_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivmo_p_c_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivmo_p_c_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_ivmo_n_c0u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivmo_n_c1u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivmo_n_c2u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_ivmo_n_c3u0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_isrv_p_p_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_isrv_p_p_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_isrv_p_c_c0u0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_isrv_p_c_c1u0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmo_isrv_n_c0u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_isrv_n_c1u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_isrv_n_c2u0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xref.xmo_isrv_n_c3u0.msky130_fd_pr__nfet_g5v0d10v5[id]

* SWEEP
* 27 C comes first and starts the record afresh; the others are appended.
option temp=27
op
let temperature = 27
wrdata ref_temp.txt temperature all
set appendwrite
foreach temperature -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100 110 120 125
  option temp=$temperature
  op
  let temperature = $temperature
  wrdata ref_temp.txt temperature all
end
.endc
.end
