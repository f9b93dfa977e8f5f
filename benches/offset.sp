* offset.sp  Output offset of the stage at Vin = VCM
* ----------------------------------------------------------------------------
* Two warm-up conversions at the ends of the input (+300 mV, then -300 mV),
* then two conversions at Vin = VCM, one a 25 ns period. Supplies, clocks and
* the bench sampling switches are those of the conversion bench; VREFT is VCM
* moved by the shift that the offset driver sets.

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0
Vreft vreft 0 {0.6 + 1e-3 * vreft_shift_mv}
Ibias vdd ibias 10u

* clock phases, 20 ps edges
Vphi1e phi1e 0 pulse(1.2 0 11.89n 20p 20p 13.08n 25n)
Vphi1 phi1 0 pulse(1.2 0 12.19n 20p 20p 12.78n 25n)
Vphi2 phi2 0 pulse(0 1.2 12.49n 20p 20p 12.18n 25n)
Vphi2i phi2i 0 pulse(0 1.2 12.49n 20p 20p 1.48n 25n)

* input, and the decision from just after PHI1 falls
Vin vin 0 pwl(0 0.6 0.08n 0.6 0.10n 0.9 25.08n 0.9 25.10n 0.3 50.08n 0.3 50.10n 0.6)
Vdp dp 0 pwl(0 0 12.28n 0 12.30n 1.2 37.28n 1.2 37.30n 0)
Vdn dn 0 pwl(0 0 37.28n 0 37.30n 1.2 62.28n 1.2 62.30n 0)

* Bench sampling switches onto the bottom plates, until the stage's own
* bootstrapped input switch exists
.model sampler sw vt=0.6 vh=0 ron=20 roff=1e12
Ssample1 b1 vin phi1 0 sampler
Ssample2 b2 vin phi1 0 sampler

* next stage's sampling capacitors
Cload vout 0 1p

Xdut vdd 0 vcm vrefp vrefn vreft b1 b2 vout dp dn phi1e phi1 phi2 phi2i ibias zcbc_stage

.control
save vout
tran 20p 100n 0 50p

* periods 3 and 4, after the two warm-up conversions
foreach start 50n 75n
  let sample = $start + 24.6n
  meas tran vres find v(vout) at=$&sample
  let vres_mv = 1000 * (vres - 0.6)
  echo "offset vres_mv=$&vres_mv"
end
.endc
.end
