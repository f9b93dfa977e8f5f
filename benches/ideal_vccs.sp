* ideal_vccs.sp  Behavioural ZCBC stage with an ideal controlled source
* ----------------------------------------------------------------------------

* stage
.param vcm = 0.6
.param vref = 0.6
.param c1 = 1p
.param c2 = 1p
.param cp = 0.15p
.param cl = 1.05p
.param g = 3m
.param delta = 2m
.param td = 0.2n
.param ro = 200k

* input and decision, set by the control script
.param vin = 0
.param decision = 0

* copies for the control script
.csparam common_mode = {vcm}
.csparam reference = {vref}
.csparam detector_delay = {td}
.csparam feedback_factor = {c2 / (c1 + c2 + cp)}

* references
Vcm vcm 0 {vcm}
Vinput input 0 {vcm + vin}
Vdac dac 0 {vcm + decision * vref}
Vlogic logic_high 0 1.2

* clock phases, 40 MS/s, 20 ps edges centred on the named times
Vphi1e phi1e 0 pwl(0 1.2 11.89n 1.2 11.91n 0)
Vphi1 phi1 0 pwl(0 1.2 12.19n 1.2 12.21n 0)
Vphi2 phi2 0 pwl(0 0 12.49n 0 12.51n 1.2 24.69n 1.2 24.71n 0)
Vphi2i phi2i 0 pwl(0 0 12.49n 0 12.51n 1.2 13.99n 1.2 14.01n 0)

* capacitors
C1 b1 vx {c1}
C2 b2 vx {c2}
Cparasitic vx 0 {cp}
Cload vout 0 {cl}

* switches
.model ideal_switch sw vt=0.6 vh=0 ron=1 roff=1e12
Stop_plate vx vcm phi1e 0 ideal_switch
Ssample1 b1 input phi1 0 ideal_switch
Ssample2 b2 input phi1 0 ideal_switch
Sdac b1 dac phi2 0 ideal_switch
Sfeedback b2 vout phi2 0 ideal_switch
Spreset vout 0 phi2i 0 ideal_switch

* zero-crossing cut-off
* Armed at 14.0 ns, the crossing flag ramps over 20 uV of VX centred on VCM,
* so the time step does not quantise the trip; a linear ramp cuts off the
* same charge as a step at its centre. A switch with hysteresis, held on by
* the flag it drives, latches the flag once full. A lossless line, matched
* at its far end, delays the flag by exactly td, and the delayed flag turns
* the source off.
.model latch_switch sw vt=0.6 vh=0.59 ron=1 roff=1e12
Barmed armed 0 v = 1.2 * u(v(phi2) - 0.6) * u(0.6 - v(phi2i))
Bcompare crossed 0 v = 1.2 * u(v(armed) - 0.6) * u2((v(vx) - v(vcm)) / 20u + 0.5)
Slatch latched logic_high held 0 latch_switch
Rlatch latched 0 1meg
Bhold held 0 v = max(v(crossed), 1.2 * u(v(latched) - 0.6))
Tdelay held 0 late 0 z0=50 td={td}
Rmatch late 0 50
Benable enable 0 v = u(v(armed) - 0.6) * u2(1 - v(late) / 1.2)

* charging source
Bsource 0 vout i = v(enable) * ({g} * (v(vcm) + {delta} - v(vx)) + (v(vcm) - v(vout)) / {ro})

.control
set inputs = ( -0.3 0.3 -0.25 0.25 -0.2 0.2 -0.16 0.16 -0.14 0.14 -0.1 0.1 0 )

* running sums, kept in their own plot
setplot new
set results = $curplot
let count = 0
let sum_ideal = 0
let sum_error = 0
let sum_ideal_squared = 0
let sum_product = 0
let residue_error_mv = 0
let settling_ns = 0
let offset_mv = 0
let overshoot_mv = 0
let failed = 0

foreach input_value $inputs
  * ideal sub-ADC
  setplot $results
  let input_now = $input_value
  let decision_now = 0
  if input_now > reference / 4
    let decision_now = 1
  end
  if input_now < -reference / 4
    let decision_now = -1
  end
  set decision_value = "$&decision_now"

  * one conversion from a fresh start
  alterparam vin = $input_value
  alterparam decision = $decision_value
  reset
  tran 1p 25n 0 1p

  * measures, marked missing if one fails
  let missing = 1e30
  let crossing_time = missing
  let sampled_error = missing
  let sampled_vx = missing
  let ideal = 2 * ($input_value) - ($decision_value) * reference
  let residue_error = v(vout) - v(vcm) - ideal
  let vx_relative = v(vx) - v(vcm)
  meas tran crossing_time when v(vx)=v(vcm) rise=1 from=14n to=24.7n
  meas tran sampled_error find residue_error at=24.6n
  meas tran sampled_vx find vx_relative at=24.6n
  if crossing_time = missing or sampled_error = missing or sampled_vx = missing
    echo "error: vin=$input_value did not trip before 24.7 ns or a measure failed"
    setplot $results
    let failed = 1
    continue
  end

  * point, VX relative to VCM
  let error_mv = 1000 * sampled_error
  let trip_ns = 1e9 * (crossing_time - 14n)
  let vx_mv = 1000 * sampled_vx
  let settle_now_ns = trip_ns + 1e9 * detector_delay
  echo "point vin=$input_value d=$decision_value error_mv=$&error_mv trip_ns=$&trip_ns vx_mv=$&vx_mv"
  set ideal_value = "$&ideal"
  set error_value = "$&error_mv"
  set settle_value = "$&settle_now_ns"
  set vx_value = "$&vx_mv"

  * sums
  setplot $results
  let count = count + 1
  let sum_ideal = sum_ideal + $ideal_value
  let sum_error = sum_error + $error_value / 1000
  let sum_ideal_squared = sum_ideal_squared + $ideal_value * $ideal_value
  let sum_product = sum_product + $ideal_value * $error_value / 1000
  if abs($error_value) > residue_error_mv
    let residue_error_mv = abs($error_value)
  end
  if $settle_value > settling_ns
    let settling_ns = $settle_value
  end
  if $input_value = 0
    let offset_mv = $error_value
    let overshoot_mv = $vx_value / feedback_factor
  end
end

* figures
setplot $results
if failed = 1
  quit 1
end
let slope = (count * sum_product - sum_ideal * sum_error) / (count * sum_ideal_squared - sum_ideal * sum_ideal)
let gain_error_pct = 100 * slope
echo "residue_error_mv = $&residue_error_mv"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "overshoot_mv = $&overshoot_mv"
echo "settling_ns = $&settling_ns"
.endc
.end
