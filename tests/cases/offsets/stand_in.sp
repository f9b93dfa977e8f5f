* stand_in.sp  Offset bench stand-in with a known offset and slope
* ----------------------------------------------------------------------------
* Node voltages carry millivolts. The offset at Vin = VCM is process_mv and
* res_mv from the stand-in kit, plus 0.01 mV/K from 27 C, plus the slope times
* the VREFT shift. The two points lie 0.1 mV either side of it.

.param slope = -0.25

Vshift shift 0 {vreft_shift_mv}
Bout   out   0 V = {process_mv + res_mv} + 0.01 * (temper - 27) + {slope} * v(shift)

.control
op
let first = v(out) + 0.1
let second = v(out) - 0.1
echo "offset vres_mv=$&first"
echo "offset vres_mv=$&second"
.endc
.end
