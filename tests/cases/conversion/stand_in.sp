* stand_in.sp  Conversion bench stand-in with a known gain error and offset
* ----------------------------------------------------------------------------
* Node voltages carry millivolts. The residue is 1.002 (2 Vin - D Vref) plus
* an offset of 0.5 mV, and moves 0.5 mV a trim code from code 8. With R the
* ideal residue, the transfer ends at 5 + |R| / 100 ns, at 25 - R / 100 uA.

.param gain      = 1.002
.param offset_mv = 0.5

Vin    in    0 0
Vdac   dac   0 0
Vtrim  trim  0 {trim_code}

Bideal ideal 0 V = 2 * v(in) - 600 * v(dac)
Bres   res   0 V = {gain} * v(ideal) + {offset_mv} + 0.5 * (v(trim) - 8)
Bend   end   0 V = 5 + abs(v(ideal)) / 100
Bcur   cur   0 V = 25 - v(ideal) / 100

.control
compose inputs values (-300) (-200) (-151) (-149) (-50) 0 50 100 149 151 200 300
let index = 0
while index < 12
  let vin = inputs[index]
  let decision = 0
  if vin > 150
    let decision = 1
  end
  if vin < -150
    let decision = -1
  end
  alter Vin dc = vin
  alter Vdac dc = decision
  op
  let point = index + 1
  let vres = v(res)
  let end_ns = v(end)
  let end_ua = v(cur)
  echo "conversion point=$&point vin_mv=$&vin decision=$&decision vres_mv=$&vres end_ns=$&end_ns end_ua=$&end_ua"
  let index = index + 1
end
echo "stress gate_v=1.0400"
.endc
.end
