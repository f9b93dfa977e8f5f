* conversion.sp  Residue of the stage over the full input
* ----------------------------------------------------------------------------
* Two warm-up conversions, then twelve points, one a 25 ns period, in an order
* that alternates between the ends: both ends, each threshold from both sides
* and points between. The bench samples the input onto the bottom plates and
* gives the decision of an ideal sub-ADC. The trim code is the one that the
* bench driver reads from the calibration table.

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0
Ibias vdd ibias 10u

* trim code, TRIM0 the least significant bit
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit3 = {floor(trim_code / 8)}
Vtrim0 trim0 0 {1.2 * trim_bit0}
Vtrim1 trim1 0 {1.2 * trim_bit1}
Vtrim2 trim2 0 {1.2 * trim_bit2}
Vtrim3 trim3 0 {1.2 * trim_bit3}

* clock phases, 20 ps edges
Vphi1e phi1e 0 pulse(1.2 0 11.89n 20p 20p 13.08n 25n)
Vphi1 phi1 0 pulse(1.2 0 12.19n 20p 20p 12.78n 25n)
Vphi2 phi2 0 pulse(0 1.2 12.49n 20p 20p 12.18n 25n)
Vphi2i phi2i 0 pulse(0 1.2 12.49n 20p 20p 1.48n 25n)

* input, and the decision from just after PHI1 falls
Vin vin 0 pwl(
+ 0 0.6 0.08n 0.6 0.10n 0.7 25.08n 0.7 25.10n 0.5 50.08n 0.5 50.10n 0.3 75.08n 0.3 75.10n 0.9
+ 100.08n 0.9 100.10n 0.44 125.08n 0.44 125.10n 0.76 150.08n 0.76 150.10n 0.46 175.08n 0.46
+ 175.10n 0.74 200.08n 0.74 200.10n 0.35 225.08n 0.35 225.10n 0.85 250.08n 0.85 250.10n 0.55
+ 275.08n 0.55 275.10n 0.65 300.08n 0.65 300.10n 0.4 325.08n 0.4 325.10n 0.6 )
Vdp dp 0 pwl(
+ 0 0 12.28n 0 12.30n 0 37.28n 0 37.30n 0 62.28n 0 62.30n 0 87.28n 0 87.30n 1.2 112.28n 1.2
+ 112.30n 0 137.28n 0 137.30n 1.2 162.28n 1.2 162.30n 0 187.28n 0 187.30n 0 212.28n 0 212.30n 0
+ 237.28n 0 237.30n 1.2 262.28n 1.2 262.30n 0 287.28n 0 287.30n 0 312.28n 0 312.30n 0 337.28n 0
+ 337.30n 0 )
Vdn dn 0 pwl(
+ 0 0 12.28n 0 12.30n 0 37.28n 0 37.30n 0 62.28n 0 62.30n 1.2 87.28n 1.2 87.30n 0 112.28n 0
+ 112.30n 1.2 137.28n 1.2 137.30n 0 162.28n 0 162.30n 0 187.28n 0 187.30n 0 212.28n 0 212.30n 1.2
+ 237.28n 1.2 237.30n 0 262.28n 0 262.30n 0 287.28n 0 287.30n 0 312.28n 0 312.30n 1.2 337.28n 1.2
+ 337.30n 0 )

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
save all @n.xdut.xmi.nsg13_lv_pmos[ids]
tran 20p 350n 0 50p

* points 1 to 12 in periods 3 to 14, after the two warm-up conversions
let number = 0
foreach input -300 300 -160 160 -140 140 -250 250 -50 50 -200 0
  let number = number + 1
  let start = 25n * (number + 1)
  let sample = start + 24.6n
  let open = start + 14n
  let d = 0
  if $input > 150
    let d = 1
  end
  if $input < -150
    let d = -1
  end
  meas tran vres find v(vout) at=$&sample
  meas tran vxf find v(xdut.vx) at=$&sample
  let band = abs(v(xdut.vx) - vxf)
  meas tran settle when band=50u cross=last from=$&open to=$&sample
  meas tran iend find @n.xdut.xmi.nsg13_lv_pmos[ids] at=$&settle
  let vres_mv = 1000 * (vres - 0.6)
  let end_ns = 1e9 * (settle - open)
  let end_ua = 1e6 * abs(iend)
  echo "conversion point=$&number vin_mv=$input decision=$&d vres_mv=$&vres_mv end_ns=$&end_ns end_ua=$&end_ua"
end

* Largest gate-to-channel voltage of the bootstrapped devices over the run:
* the main switch and Mb from their boosted gate to either side, Mg and Mc
* across the capacitor's top plate, and Mk from the gate to VDD.
let stress = 0
let step = vecmax(v(xdut.xtp.xb.g) - v(vcm))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xtp.xb.g) - v(xdut.vx))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xtp.xb.g) - v(xdut.xtp.xb.b))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xtp.xb.g) - v(xdut.xtp.xb.xg))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xtp.xb.g) - v(vdd))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xtp.xb.t) - v(xdut.xtp.xb.xg))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xtp.xb.t) - v(xdut.xtp.xb.g))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.g) - v(vcm))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.g) - v(b1))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.g) - v(xdut.xsz.b))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.g) - v(xdut.xsz.xg))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.g) - v(vdd))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.t) - v(xdut.xsz.xg))
if step > stress
  let stress = step
end
let step = vecmax(v(xdut.xsz.t) - v(xdut.xsz.g))
if step > stress
  let stress = step
end
echo "stress gate_v=$&stress"
.endc
.end
