* pair offset: each common-centroid pair diode-connected at equal drain currents
.param ibias = 5u

vdd vdd 0 {vdd}

* NMOS PAIR
in_a vdd dn_a {ibias}
in_b vdd dn_b {ibias}
xn dn_a dn_b dn_a dn_b 0 0 outrig_pair_n_w10l8_u2

* PMOS PAIR
ip_a dp_a 0 {ibias}
ip_b dp_b 0 {ibias}
xp dp_a dp_b dp_a dp_b vdd vdd outrig_pair_p_w12l4_u4

.control
set num_threads=1
op
* the offset is the source in series with gate A that would balance the pair
let vos_n = (v(dn_b) - v(dn_a)) * 1e6
let vos_p = (v(dp_b) - v(dp_a)) * 1e6
let vgs_n = v(dn_a)
let vsg_p = v(vdd) - v(dp_a)
echo "vos_uv = $&vos_n"
echo "vos_uv = $&vos_p"
echo "vos_n_uv = $&vos_n"
echo "vos_p_uv = $&vos_p"
echo "vgs_n_v = $&vgs_n"
echo "vsg_p_v = $&vsg_p"
.endc
.end
