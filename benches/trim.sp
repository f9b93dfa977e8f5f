* trim.sp  Output offset of the stage at each trim code
* ----------------------------------------------------------------------------
* Two warm-up conversions at code 0, then codes 0 to 15, one a 25 ns period,
* all at Vin = VCM with D = 0. Each code is set at the start of PHI2 of the
* conversion before the one that reads it, as the calibration register is
* clocked: the selector then settles while W is held at VCM.

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0
Ibias vdd ibias 10u

* clock phases, 20 ps edges
Vphi1e phi1e 0 pulse(1.2 0 11.89n 20p 20p 13.08n 25n)
Vphi1 phi1 0 pulse(1.2 0 12.19n 20p 20p 12.78n 25n)
Vphi2 phi2 0 pulse(0 1.2 12.49n 20p 20p 12.18n 25n)
Vphi2i phi2i 0 pulse(0 1.2 12.49n 20p 20p 1.48n 25n)

* input at VCM, decision 0
Vin vin 0 0.6
Vdp dp 0 0
Vdn dn 0 0

* trim code, TRIM0 the least significant bit
Vtrim0 trim0 0 pwl(
+ 0 0 62.68n 0 62.7n 1.2 87.68n 1.2 87.7n 0 112.68n 0 112.7n 1.2 137.68n 1.2
+ 137.7n 0 162.68n 0 162.7n 1.2 187.68n 1.2 187.7n 0 212.68n 0 212.7n 1.2 237.68n 1.2
+ 237.7n 0 262.68n 0 262.7n 1.2 287.68n 1.2 287.7n 0 312.68n 0 312.7n 1.2 337.68n 1.2
+ 337.7n 0 362.68n 0 362.7n 1.2 387.68n 1.2 387.7n 0 412.68n 0 412.7n 1.2 )
Vtrim1 trim1 0 pwl(
+ 0 0 87.68n 0 87.7n 1.2 137.68n 1.2 137.7n 0 187.68n 0 187.7n 1.2 237.68n 1.2
+ 237.7n 0 287.68n 0 287.7n 1.2 337.68n 1.2 337.7n 0 387.68n 0 387.7n 1.2 )
Vtrim2 trim2 0 pwl(
+ 0 0 137.68n 0 137.7n 1.2 237.68n 1.2 237.7n 0 337.68n 0 337.7n 1.2 )
Vtrim3 trim3 0 pwl(0 0 237.68n 0 237.7n 1.2)

* Bench sampling switches onto the bottom plates, until the stage's own
* bootstrapped input switch exists
.model sampler sw vt=0.6 vh=0 ron=20 roff=1e12
Ssample1 b1 vin phi1 0 sampler
Ssample2 b2 vin phi1 0 sampler

* next stage's sampling capacitors
Cload vout 0 1p

Xdut vdd 0 vcm vrefp vrefn b1 b2 vout dp dn phi1e phi1 phi2 phi2i ibias trim0 trim1 trim2 trim3
+ zcbc_stage

.control
save vout xdut.vreft
tran 20p 450n 0 50p

* codes 0 to 15 in periods 3 to 18
let code = 0
while code < 16
  let sample = 25n * (code + 2) + 24.6n
  meas tran vres find v(vout) at=$&sample
  let vres_mv = 1000 * (vres - 0.6)
  echo "trim code=$&code vres_mv=$&vres_mv"
  let code = code + 1
end
.endc
.end
