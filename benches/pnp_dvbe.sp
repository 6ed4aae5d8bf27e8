* pnp dV_BE: the single unit and the N units of each pnp_05v5 array at equal emitter currents
* Base and collector are at 0 V, ie flows into E1 and the same total into EN, so each of the N
* units runs at 1/N of the single unit's current and dV_BE = V(E1) - V(EN) is V_T ln N ideally.
* V_T follows the simulated temperature through temper in a behavioural source.
.param ie = 1u

* THERMAL VOLTAGE
bvt vt 0 v = 8.617333262e-5 * (temper + 273.15)

* 3.40 UM EMITTERS, 3 X 3
i1_e3p40 0 e1_e3p40 {ie}
in_e3p40 0 en_e3p40 {ie}
xe3p40 e1_e3p40 en_e3p40 0 0 outrig_pnp_e3p40_1to8

* 3.40 UM EMITTERS, 5 X 5 WITH DUMMIES
i1_e3p40d 0 e1_e3p40d {ie}
in_e3p40d 0 en_e3p40d {ie}
xe3p40d e1_e3p40d en_e3p40d 0 0 outrig_pnp_e3p40_1to8_5x5

.control
set num_threads=1
op
let vt = v(vt)
let hand = vt * ln(8)

* dV_BE in mV and its error against V_T ln 8
let dvbe_e3p40 = v(e1_e3p40) - v(en_e3p40)
let dvbe_e3p40d = v(e1_e3p40d) - v(en_e3p40d)
let err_e3p40 = 100 * (dvbe_e3p40 / hand - 1)
let err_e3p40d = 100 * (dvbe_e3p40d / hand - 1)
let mv_e3p40 = 1000 * dvbe_e3p40
let mv_e3p40d = 1000 * dvbe_e3p40d
let vt_mv = 1000 * vt
let hand_mv = 1000 * hand
let vbe1_e3p40 = v(e1_e3p40)

echo "dvbe_err_pct = $&err_e3p40"
echo "dvbe_err_pct = $&err_e3p40d"
echo "dvbe_err_e3p40_pct = $&err_e3p40"
echo "dvbe_err_e3p40_5x5_pct = $&err_e3p40d"
echo "dvbe_e3p40_mv = $&mv_e3p40"
echo "dvbe_e3p40_5x5_mv = $&mv_e3p40d"
echo "vt_mv = $&vt_mv"
echo "hand_mv = $&hand_mv"
echo "vbe1_e3p40_v = $&vbe1_e3p40"
.endc
.end
