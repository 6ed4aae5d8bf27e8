* startup: the reference's output currents from every stable initial state, over 20 us after each case's t0
* VDD for the waveforms of the control block
.csparam supply = {vdd}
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

* Gear integration keeps a run with no event still; the trapezoidal rule drifts the reference.
.option reltol=1e-5 method=gear
.nodeset v(xdut.xbias.xref.pgp)=2.0 v(xdut.xbias.xref.pgc)=2.0 v(xdut.xbias.xref.g6)=0.9 v(xdut.xbias.xref.nref)=0.9

* FORCED STATES
* An .ic line would hold in every run of the session, so each forced state is a set of switches from a
* reference node to VDD or VSS. They close through the run's operating point and open 1 ns into the run,
* as .ic lets go of its nodes. A switch on a net that no longer exists holds a floating node of its own
* without a word from ngspice, so the post checks that every forced case starts away from the operating point.
* The .nodeset steers the operating point of every run and gives way where a switch is closed.
vzero zero 0 0
vdetector detector 0 0
vvbe vbe 0 0
szero_pgp xdut.xbias.xref.pgp vdd zero 0 hold
szero_g6 xdut.xbias.xref.g6 0 zero 0 hold
sdetector_x xdut.xbias.xref.x 0 detector 0 hold
svbe_pgc xdut.xbias.xref.pgc vdd vbe 0 hold
svbe_r2t xdut.xbias.xref.r2t 0 vbe 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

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

* STEERED OPERATING POINT
op
wrdata startup_op.txt all

* CASES
* The end of each window is all that is read, so the step may grow to 200 ns where nothing moves. The ends
* agree with those of 5 ns steps to 1e-10 of the operating value.
tran 20n 20u 0 200n
wrdata startup_steady.txt all

alter @vpd[pwl] = [ 0 $&supply 1u $&supply 1.01u 0 ]
tran 20n 21u 0 200n
wrdata startup_pd.txt all
alter @vpd[pwl] = [ 0 0 1 0 ]

alter @vzero[pwl] = [ 0 1 1n 0 ]
tran 20n 20u 0 200n
wrdata startup_zero.txt all

alter @vdetector[pwl] = [ 0 1 1n 0 ]
tran 20n 20u 0 200n
wrdata startup_zero_detector_low.txt all
alter @vzero[pwl] = [ 0 0 1 0 ]
alter @vdetector[pwl] = [ 0 0 1 0 ]

alter @vvbe[pwl] = [ 0 1 1n 0 ]
tran 20n 20u 0 200n
wrdata startup_vbe_off.txt all
alter @vvbe[pwl] = [ 0 0 1 0 ]

alter @vdd[pwl] = [ 0 0 1u $&supply ]
tran 20n 20.99u 0 200n
wrdata startup_ramp_1us.txt all

alter @vdd[pwl] = [ 0 0 100u $&supply ]
tran 20n 119u 0 200n
wrdata startup_ramp_100us.txt all
.endc
.end
