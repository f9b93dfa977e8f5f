* caparray.sp  Capacitance and ratio of the capacitor arrays
* ----------------------------------------------------------------------------
* TOP is held at AC ground through an ammeter while B1, then B2, is driven;
* the other plate and VSS stay at ground.

.param freq = 1meg

Vdd vdd 0 {vdd}

Xs top_s b1_s b2_s 0 caparray_s
Vtop_s top_s 0 0
V1_s b1_s 0 dc 0 ac 1
V2_s b2_s 0 dc 0 ac 0

Xm top_m b1_m b2_m 0 caparray_m
Vtop_m top_m 0 0
V1_m b1_m 0 dc 0 ac 1
V2_m b2_m 0 dc 0 ac 0

Xl top_l b1_l b2_l 0 caparray_l
Vtop_l top_l 0 0
V1_l b1_l 0 dc 0 ac 1
V2_l b2_l 0 dc 0 ac 0

.control
ac lin 1 1meg 1meg
let s_c1 = abs(imag(i(Vtop_s))) / (2 * pi * 1meg)
let m_c1 = abs(imag(i(Vtop_m))) / (2 * pi * 1meg)
let l_c1 = abs(imag(i(Vtop_l))) / (2 * pi * 1meg)
alter @V1_s[acmag] = 0
alter @V1_m[acmag] = 0
alter @V1_l[acmag] = 0
alter @V2_s[acmag] = 1
alter @V2_m[acmag] = 1
alter @V2_l[acmag] = 1
ac lin 1 1meg 1meg
let s_c2 = abs(imag(i(Vtop_s))) / (2 * pi * 1meg)
let m_c2 = abs(imag(i(Vtop_m))) / (2 * pi * 1meg)
let l_c2 = abs(imag(i(Vtop_l))) / (2 * pi * 1meg)
let s_c1_ff = 1e15 * ac1.s_c1
let s_c2_ff = 1e15 * s_c2
let m_c1_ff = 1e15 * ac1.m_c1
let m_c2_ff = 1e15 * m_c2
let l_c1_ff = 1e15 * ac1.l_c1
let l_c2_ff = 1e15 * l_c2
let s_ratio_error_pct = 100 * (ac1.s_c1 / s_c2 - 1)
let m_ratio_error_pct = 100 * (ac1.m_c1 / m_c2 - 1)
let l_ratio_error_pct = 100 * (ac1.l_c1 / l_c2 - 1)
echo "s_c1_ff = $&s_c1_ff"
echo "s_c2_ff = $&s_c2_ff"
echo "m_c1_ff = $&m_c1_ff"
echo "m_c2_ff = $&m_c2_ff"
echo "l_c1_ff = $&l_c1_ff"
echo "l_c2_ff = $&l_c2_ff"
echo "s_ratio_error_pct = $&s_ratio_error_pct"
echo "m_ratio_error_pct = $&m_ratio_error_pct"
echo "l_ratio_error_pct = $&l_ratio_error_pct"
.endc
.end
