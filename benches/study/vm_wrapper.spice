* Study wrappers: the two cores of the balanced pair on one R_L, with VM from flipped voltage
* followers, either one VM shared by both cores or one VM for each core. They stand in for
* outrig_squarer in the VM study and are never signed-off cells. The deck that includes them sets
* vcm_study and includes the core netlist and hand_core.spice, whose istage_hand stands for I_ref.

* FLIPPED VOLTAGE FOLLOWER, SCALED TO ONE CORE
* The follower is one column of M4 units at half the stage-1 current and its gate sits on one column
* of M3 units at a quarter of it, the current densities of M4 and M3 in the core, so VM lands at the
* core's own VGS below n1. The 1 pF at x sets the dominant pole of the loop; VM carries only the
* cores' source capacitance.
.subckt study_fvf vdd vss vm
* n1 replica
ir n1r vss {istage_hand / 4}
xr_u0 r_s1 n1r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xr_u1 r_s2 n1r r_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xr_u2 n1r n1r r_s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3

* bias of x, a column of M3 units mirrored from a diode
ib nb vss {istage_hand / 2}
xd_u0 d_s1 nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xd_u1 d_s2 nb d_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xd_u2 nb nb d_s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xb_u0 b_s1 nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xb_u1 b_s2 nb b_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xb_u2 x nb b_s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3

* follower, source on VM
xf_u0 f_s1 n1r vm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xf_u1 f_s2 n1r f_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xf_u2 f_s3 n1r f_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xf_u3 x n1r f_s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5

* shunt, gate on x, two columns
xs_c0u0 s_c0s1 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c0u1 s_c0s2 x s_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c0u2 s_c0s3 x s_c0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c0u3 vm x s_c0s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c1u0 s_c1s1 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c1u1 s_c1s2 x s_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c1u2 s_c1s3 x s_c1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xs_c1u3 vm x s_c1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
cx x vss 1p
.ends study_fvf

* ONE VM FOR BOTH CORES
* Both followers drive the one VM, so the follower is scaled to the two cores.
.subckt study_vm_shared vdd vss pd vip vin vcm out outref
xa vdd vss pd vma vip out outrig_squarer_core
xb vdd vss pd vmb vin out outrig_squarer_core
xrl vdd out vss hand_load
vsa vma vm 0
vsb vmb vm 0
xfa vdd vss vm study_fvf
xfb vdd vss vm study_fvf
vvcm vcm vss {vcm_study}
routref outref vdd 1meg
.ends study_vm_shared

* ONE VM FOR EACH CORE
.subckt study_vm_split vdd vss pd vip vin vcm out outref
xa vdd vss pd vma vip out outrig_squarer_core
xb vdd vss pd vmb vin out outrig_squarer_core
xrl vdd out vss hand_load
vsa vma vfa 0
vsb vmb vfb 0
xfa vdd vss vfa study_fvf
xfb vdd vss vfb study_fvf
vvcm vcm vss {vcm_study}
routref outref vdd 1meg
.ends study_vm_split
