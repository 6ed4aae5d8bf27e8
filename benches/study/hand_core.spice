* Hand-sized squarer core for the study decks. Written by python -m outrig.hand.sizing --write; do not edit.
.param vm_hand=0.7080 vcm_hand=2.6372 istage_hand=2.5411e-06

.subckt hand_core vdd vss vm vin out
xm3_c0u0 m3_c0s1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c0u1 m3_c0s2 n1 m3_c0s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c0u2 n1 n1 m3_c0s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c1u0 m3_c1s1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c1u1 m3_c1s2 n1 m3_c1s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c1u2 n1 n1 m3_c1s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c2u0 m3_c2s1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c2u1 m3_c2s2 n1 m3_c2s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c2u2 n1 n1 m3_c2s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c3u0 m3_c3s1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c3u1 m3_c3s2 n1 m3_c3s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c3u2 n1 n1 m3_c3s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm1_c0u0 m1_c0s1 vin n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c0u1 m1_c0s2 vin m1_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c0u2 m1_c0s3 vin m1_c0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c0u3 n1 vin m1_c0s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c1u0 m1_c1s1 vin n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c1u1 m1_c1s2 vin m1_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c1u2 m1_c1s3 vin m1_c1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm1_c1u3 n1 vin m1_c1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c0u0 m2_c0s1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c0u1 m2_c0s2 n2 m2_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c0u2 m2_c0s3 n2 m2_c0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c0u3 n2 n2 m2_c0s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c1u0 m2_c1s1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c1u1 m2_c1s2 n2 m2_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c1u2 m2_c1s3 n2 m2_c1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm2_c1u3 n2 n2 m2_c1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u0 m4_c0s1 n1 vm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u1 m4_c0s2 n1 m4_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u2 m4_c0s3 n1 m4_c0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u3 out n1 m4_c0s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u0 m4_c1s1 n1 vm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u1 m4_c1s2 n1 m4_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u2 m4_c1s3 n1 m4_c1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u3 out n1 m4_c1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c0u0 m5_c0s1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c0u1 m5_c0s2 n2 m5_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c0u2 m5_c0s3 n2 m5_c0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c0u3 out n2 m5_c0s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c1u0 m5_c1s1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c1u1 m5_c1s2 n2 m5_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c1u2 m5_c1s3 n2 m5_c1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm5_c1u3 out n2 m5_c1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
.ends hand_core

.subckt hand_load top out body
xrl_u0 top rl_s1 body sky130_fd_pr__res_high_po_1p41 l=87.4
xrl_u1 rl_s1 rl_s2 body sky130_fd_pr__res_high_po_1p41 l=87.4
xrl_u2 rl_s2 rl_s3 body sky130_fd_pr__res_high_po_1p41 l=87.4
xrl_u3 rl_s3 out body sky130_fd_pr__res_high_po_1p41 l=87.4
.ends hand_load

* VM replica of the follower: M3 as a diode on n1r, and M4 from n1r to vmr
.subckt hand_follower vdd vss n1r vmr
xm3_c0u0 m3_c0s1 n1r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c0u1 m3_c0s2 n1r m3_c0s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c0u2 n1r n1r m3_c0s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c1u0 m3_c1s1 n1r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c1u1 m3_c1s2 n1r m3_c1s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c1u2 n1r n1r m3_c1s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c2u0 m3_c2s1 n1r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c2u1 m3_c2s2 n1r m3_c2s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c2u2 n1r n1r m3_c2s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c3u0 m3_c3s1 n1r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c3u1 m3_c3s2 n1r m3_c3s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm3_c3u2 n1r n1r m3_c3s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3
xm4_c0u0 m4_c0s1 n1r vmr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u1 m4_c0s2 n1r m4_c0s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u2 m4_c0s3 n1r m4_c0s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c0u3 vdd n1r m4_c0s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u0 m4_c1s1 n1r vmr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u1 m4_c1s2 n1r m4_c1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u2 m4_c1s3 n1r m4_c1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4_c1u3 vdd n1r m4_c1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
.ends hand_follower
