* pair.sp  Input offset of the matched pair primitives
* ----------------------------------------------------------------------------
* Tail current into S, drains held, differential gate sweep; the offset is
* the gate difference at which the drain currents are equal.

Vdd vdd 0 {vdd}
Vdiff dif 0 0
Vcm_n cm_n 0 0.6
Vcm_p cm_p 0 0.4

* pair_s: NMOS, 10 uA tail
Xs da_s db_s ga_s gb_s s_s 0 pair_s
Ega_s ga_s cm_n dif 0 0.5
Egb_s gb_s cm_n dif 0 -0.5
Itail_s s_s 0 10u
Vda_s da_s 0 1.0
Vdb_s db_s 0 1.0

* pair_m: PMOS, 20 uA tail
Xm da_m db_m ga_m gb_m s_m vdd pair_m
Ega_m ga_m cm_p dif 0 0.5
Egb_m gb_m cm_p dif 0 -0.5
Itail_m vdd s_m 20u
Vda_m da_m 0 0.2
Vdb_m db_m 0 0.2

* pair_l: PMOS, 80 uA tail, the size of the stage's control-block pair
Xl da_l db_l ga_l gb_l s_l vdd pair_l
Ega_l ga_l cm_p dif 0 0.5
Egb_l gb_l cm_p dif 0 -0.5
Itail_l vdd s_l 80u
Vda_l da_l 0 0.2
Vdb_l db_l 0 0.2

.control
dc Vdiff -0.05 0.05 0.0005
let unbalance_s = i(Vda_s) - i(Vdb_s)
let unbalance_m = i(Vda_m) - i(Vdb_m)
let unbalance_l = i(Vda_l) - i(Vdb_l)
meas dc s_offset find v(dif) when unbalance_s = 0
meas dc m_offset find v(dif) when unbalance_m = 0
meas dc l_offset find v(dif) when unbalance_l = 0
let s_offset_mv = 1000 * s_offset
let m_offset_mv = 1000 * m_offset
let l_offset_mv = 1000 * l_offset
echo "s_offset_mv = $&s_offset_mv"
echo "m_offset_mv = $&m_offset_mv"
echo "l_offset_mv = $&l_offset_mv"
.endc
.end
