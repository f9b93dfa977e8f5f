* rppd.sp  Resistance of the rppd primitives
* ----------------------------------------------------------------------------
* A is driven 0.1 V above B, which is held at ground with VSS. The resistance
* is that voltage over the current drawn from A.

.param vab = 0.1

Vdd vdd 0 {vdd}

Xs a_s 0 0 rppd_s
Va_s a_s 0 {vab}

Xm a_m 0 0 rppd_m
Va_m a_m 0 {vab}

Xl a_l 0 0 rppd_l
Va_l a_l 0 {vab}

.control
op
let s_r_ohm = -v(a_s) / i(Va_s)
let m_r_ohm = -v(a_m) / i(Va_m)
let l_r_ohm = -v(a_l) / i(Va_l)
echo "s_r_ohm = $&s_r_ohm"
echo "m_r_ohm = $&m_r_ohm"
echo "l_r_ohm = $&l_r_ohm"
.endc
.end
