* detector.sp  Detector overshoot and delay against the VX slope
* ----------------------------------------------------------------------------
* VX sits at VCM while PHI1E is high, steps 0.3 V down with PHI2I, comes back
* at 100 mV/ns and crosses VCM at the slope under test, which it keeps up
* to VCM + 0.3 V or to the end of PHI2. Every design sees the same VX and W
* and has its own supply and IBIAS. The second period is measured, so the
* auto-zero starts from a tripped detector.

.param slope = 5
.param vcm   = 0.6
.param lead  = {max(0.002, slope * 0.002)}

* clocks
Vphi1e  phi1e  0  PULSE({vdd} 0 11.9n 50p 50p 13.0n 25n)
Vphi2i  phi2i  0  PULSE(0 {vdd} 12.5n 50p 50p 1.4n 25n)
Vw      w      0  {vcm}

* VX over two periods, times in ns
.param t1 = {12.55 + (0.3 - lead) / 0.1}
.param t2 = {min(t1 + (lead + 0.3) / (slope * 1e-3), 24.7)}
.param v2 = {vcm - lead + slope * 1e-3 * (t2 - t1)}
Vvx vx 0 PWL(0 {vcm} 12.5n {vcm} 12.55n {vcm - 0.3} {t1 * 1n} {vcm - lead} {t2 * 1n} {v2}
+ 24.95n {v2} 25n {vcm} 37.5n {vcm} 37.55n {vcm - 0.3} {(t1 + 25) * 1n} {vcm - lead}
+ {(t2 + 25) * 1n} {v2} 49.95n {v2} 50n {vcm})

* designs
Vdd_dyn    vdd_dyn    0            {vdd}
Ib_dyn     0          ibias_dyn    10u
Xdyn       vdd_dyn    0 vx w phi1e phi2i ibias_dyn off_dyn dzcd_dyn
Cl_dyn     off_dyn    0            10f

Vdd_inv4   vdd_inv4   0            {vdd}
Ib_inv4    0          ibias_inv4   10u
Xinv4      vdd_inv4   0 vx w phi1e phi2i ibias_inv4 off_inv4 dzcd_inv4
Cl_inv4    off_inv4   0            10f

Vdd_inv4s  vdd_inv4s  0            {vdd}
Ib_inv4s   0          ibias_inv4s  10u
Xinv4s     vdd_inv4s  0 vx w phi1e phi2i ibias_inv4s off_inv4s dzcd_inv4s
Cl_inv4s   off_inv4s  0            10f

Vdd_pre    vdd_pre    0            {vdd}
Ib_pre     0          ibias_pre    10u
Xpre       vdd_pre    0 vx w phi1e phi2i ibias_pre off_pre dzcd_pre
Cl_pre     off_pre    0            10f

.control
set num_threads=1
foreach s 1 2 5 7 10 20 50 100
  alterparam slope=$s
  reset
  tran 10p 60n 0 20p

  * VX at VCM and 30 mV below it, second period
  meas tran tx when v(vx)=0.6 rise=1 from=39n
  meas tran tnear when v(vx)=0.57 rise=1 from=39n

  foreach d dyn inv4 inv4s pre
    * Trip, overshoot and delay. A design that does not trip before PHI2
    * ends prints no figure at that slope; toff keeps its zero then.
    let toff = 0
    meas tran toff when v(off_$d)=0.6 rise=1 from=39n to=49.7n
    if toff > 0
      meas tran vxoff find v(vx) at=$&toff
      let mv = 1000 * (vxoff - 0.6)
      let ns = 1e9 * (toff - tx)
      echo {$d}_s{$s}_mv = $&mv
      echo {$d}_s{$s}_ns = $&ns

      * OFF low from PHI2I to 30 mV below VCM, high after the trip
      meas tran low max v(off_$d) from=38.5n to=$&tnear
      let hold_from = toff + 0.5n
      meas tran held min v(off_$d) from=$&hold_from to=60n
      echo {$d}_s{$s}_low_v = $&low
      echo {$d}_s{$s}_held_v = $&held
    end

    * supply power over the second period
    if $s = 2
      let supply = -v(vdd_$d) * i(Vdd_$d)
      meas tran pavg avg supply from=25n to=50n
      let uw = 1e6 * pavg
      echo {$d}_uw = $&uw
      unlet supply pavg uw
    end

    * A failed measure leaves its name undefined, so no figure of one design
    * is ever printed under the next.
    unlet toff vxoff mv ns low hold_from held
  end
end
.endc
.end
