* res ratio: R_B / R_A of each res_high_po array over its drawn ratio
* The tap T of each array is held at vcm, a current is forced into P and drawn out of N, and each
* section's resistance is read from the port voltages. The currents are chosen so that every unit
* carries iunit in both sections, because the kit model sets each unit's voltage coefficient from
* the drop across that unit. The body only carries capacitance in the model, and it is held at 0 V
* with both sections within 0.25 V of vcm, so a coefficient against the body would also act alike.
.param iunit = 10u
.param vcm = 1.0
.options reltol = 1e-6 vntol = 1e-9 abstol = 1e-15

* 4 + 4 UNITS IN SERIES, DRAWN RATIO 1
vt1 t1 0 {vcm}
ia1 0 p1 {iunit}
ib1 n1 0 {iunit}
x1 p1 t1 n1 0 outrig_res_w1p41_l10_1to1

* 1 + 8 UNITS IN SERIES, DRAWN RATIO 8
vt8 t8 0 {vcm}
ia8 0 p8 {iunit}
ib8 n8 0 {iunit}
x8 p8 t8 n8 0 outrig_res_w1p41_l10_1to8

* 2 + 4 UNITS IN PARALLEL, DRAWN RATIO 2/4
vtp tp 0 {vcm}
iap 0 pp {2 * iunit}
ibp np 0 {4 * iunit}
xp pp tp np 0 outrig_res_w0p69_l8_par2to4

.control
set num_threads=1
op
let r_a_1to1 = (v(p1) - v(t1)) / @ia1[dc]
let r_b_1to1 = (v(t1) - v(n1)) / @ib1[dc]
let r_a_1to8 = (v(p8) - v(t8)) / @ia8[dc]
let r_b_1to8 = (v(t8) - v(n8)) / @ib8[dc]
let r_a_par = (v(pp) - v(tp)) / @iap[dc]
let r_b_par = (v(tp) - v(np)) / @ibp[dc]
let err_1to1 = 100 * ((r_b_1to1 / r_a_1to1) / 1 - 1)
let err_1to8 = 100 * ((r_b_1to8 / r_a_1to8) / 8 - 1)
let err_par = 100 * ((r_b_par / r_a_par) / 0.5 - 1)
echo "ratio_err_pct = $&err_1to1"
echo "ratio_err_pct = $&err_1to8"
echo "ratio_err_pct = $&err_par"
echo "ratio_err_1to1_pct = $&err_1to1"
echo "ratio_err_1to8_pct = $&err_1to8"
echo "ratio_err_par2to4_pct = $&err_par"
echo "r_a_1to1_ohm = $&r_a_1to1"
echo "r_b_1to1_ohm = $&r_b_1to1"
echo "r_a_1to8_ohm = $&r_a_1to8"
echo "r_b_1to8_ohm = $&r_b_1to8"
echo "r_a_par2to4_ohm = $&r_a_par"
echo "r_b_par2to4_ohm = $&r_b_par"
.endc
.end
