* mirror.sp  Current ratio and Early voltage of the mirror primitives
* ----------------------------------------------------------------------------
* Each mirror is placed twice: once with OUT following IN (ratio error at
* equal drain voltages), once with OUT on a swept source round VCM (Early
* voltage, Iout over its slope).

Vdd vdd 0 {vdd}
Vout vo 0 0.6

* mirror_s: NMOS 1:1, 5 uA
Iref_s vdd in_s 5u
Xs in_s out_s 0 mirror_s
Eout_s out_s 0 in_s 0 1
Iref_se vdd in_se 5u
Xse in_se out_se 0 mirror_s
Vout_se out_se vo 0

* mirror_m: NMOS 1:2, 10 uA
Iref_m vdd in_m 10u
Xm in_m out_m 0 mirror_m
Eout_m out_m 0 in_m 0 1
Iref_me vdd in_me 10u
Xme in_me out_me 0 mirror_m
Vout_me out_me vo 0

* mirror_l: PMOS 1:2, 20 uA drawn to ground
Iref_l in_l 0 20u
Xl in_l out_l vdd mirror_l
Eout_l out_l 0 in_l 0 1
Iref_le in_le 0 20u
Xle in_le out_le vdd mirror_l
Vout_le out_le vo 0

.control
op
let s_error_pct = 100 * (-i(Eout_s) / (1 * 5u) - 1)
let m_error_pct = 100 * (-i(Eout_m) / (2 * 10u) - 1)
let l_error_pct = 100 * (i(Eout_l) / (2 * 20u) - 1)
echo "s_error_pct = $&s_error_pct"
echo "m_error_pct = $&m_error_pct"
echo "l_error_pct = $&l_error_pct"
dc Vout 0.55 0.65 0.1
let s_early_v = abs(i(Vout_se)[0] + i(Vout_se)[1]) / 2 * 0.1 / abs(i(Vout_se)[1] - i(Vout_se)[0])
let m_early_v = abs(i(Vout_me)[0] + i(Vout_me)[1]) / 2 * 0.1 / abs(i(Vout_me)[1] - i(Vout_me)[0])
let l_early_v = abs(i(Vout_le)[0] + i(Vout_le)[1]) / 2 * 0.1 / abs(i(Vout_le)[1] - i(Vout_le)[0])
echo "s_early_v = $&s_early_v"
echo "m_early_v = $&m_early_v"
echo "l_early_v = $&l_early_v"
.endc
.end
