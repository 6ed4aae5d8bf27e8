* mirror ratio: each matched mirror fed at IN, its output drain held at the voltage of IN
.param iunit = 1.5u

vdd vdd 0 {vdd}

* The output drain follows IN through a unity VCVS. A 0 V source on each side reads the current,
* oriented so that the normal direction of flow reads positive for both polarities.

* NMOS 1:1, THREE IN SERIES, TWO INPUT COLUMNS
iin_n3 vdd feed_n3 {2 * iunit}
vin_n3 feed_n3 in_n3 0
ehold_n3 hold_n3 0 in_n3 0 1
vout_n3 hold_n3 out_n3 0
xn3 in_n3 out_n3 0 0 outrig_mirror_n_w5l5_s3_1to1

* NMOS 1:4
iin_n4 vdd feed_n4 {iunit}
vin_n4 feed_n4 in_n4 0
ehold_n4 hold_n4 0 in_n4 0 1
vout_n4 hold_n4 out_n4 0
xn4 in_n4 out_n4 0 0 outrig_mirror_n_w5l5_1to4

* PMOS 1:2
iin_p2 feed_p2 0 {iunit}
vin_p2 in_p2 feed_p2 0
ehold_p2 hold_p2 0 in_p2 0 1
vout_p2 out_p2 hold_p2 0
xp2 in_p2 out_p2 vdd vdd outrig_mirror_p_w8l3_1to2

.control
set num_threads=1
op
let err_n3 = 100 * (i(vout_n3) / (1 * i(vin_n3)) - 1)
let err_n4 = 100 * (i(vout_n4) / (4 * i(vin_n4)) - 1)
let err_p2 = 100 * (i(vout_p2) / (2 * i(vin_p2)) - 1)
let vgs_n3 = v(in_n3)
let vgs_n4 = v(in_n4)
let vsg_p2 = v(vdd) - v(in_p2)
echo "ratio_err_pct = $&err_n3"
echo "ratio_err_pct = $&err_n4"
echo "ratio_err_pct = $&err_p2"
echo "ratio_err_n_w5l5_s3_1to1_pct = $&err_n3"
echo "ratio_err_n_w5l5_1to4_pct = $&err_n4"
echo "ratio_err_p_w8l3_1to2_pct = $&err_p2"
echo "vgs_n_w5l5_s3_1to1_v = $&vgs_n3"
echo "vgs_n_w5l5_1to4_v = $&vgs_n4"
echo "vsg_p_w8l3_1to2_v = $&vsg_p2"
.endc
.end
