* stand_in.sp  Trim bench stand-in with a known offset and step
* ----------------------------------------------------------------------------
* Node voltages carry millivolts. At code K the offset is process_mv and
* res_mv from the stand-in kit, plus 0.01 mV/K from 27 C, plus
* 0.5 (K - 8) + 0.01 (K - 8)^2, so the steps run from 0.35 mV (0 to 1) to
* 0.63 mV (14 to 15).

Vdd    vdd   0 {vdd}
Vcode  code  0 0
Bout   out   0 V = {process_mv + res_mv} + 0.01 * (temper - 27) + 0.5 * (v(code) - 8) + 0.01 * (v(code) - 8)^2

.control
let code = 0
while code < 16
  alter Vcode dc = code
  op
  let vres_mv = v(out)
  echo "trim code=$&code vres_mv=$&vres_mv"
  let code = code + 1
end
.endc
.end
