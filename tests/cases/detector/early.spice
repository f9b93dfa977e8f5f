* early.spice  Behavioural detectors, one tripping far below VCM
* ----------------------------------------------------------------------------
* A comparator at VCM plus an offset drives OFF through R into its own 10 fF
* and the bench's 10 fF, so OFF crosses VDD/2 R x 20 fF x ln 2 after VX
* crosses the trip. A resistor draws a known supply power.

* trip 100 mV below VCM, 0.5 ns RC, 12 uW
.subckt dzcd_dyn VDD VSS VX W PHI1E PHI2I IBIAS OFF
Bcmp cmp VSS V = 0.6 * (1 + tanh((V(VX) - V(W) + 100m) / 5u))
Rdel cmp OFF 25k
Cdel OFF VSS 10f
Rsup VDD VSS 120k
.ends dzcd_dyn

* trip 1 mV above VCM, 0.1 ns RC, 24 uW
.subckt dzcd_inv4 VDD VSS VX W PHI1E PHI2I IBIAS OFF
Bcmp cmp VSS V = 0.6 * (1 + tanh((V(VX) - V(W) - 1m) / 5u))
Rdel cmp OFF 5k
Cdel OFF VSS 10f
Rsup VDD VSS 60k
.ends dzcd_inv4

* trip 7.0 mV above VCM, just inside the end of PHI2 at 1 mV/ns, 6 uW
.subckt dzcd_inv4s VDD VSS VX W PHI1E PHI2I IBIAS OFF
Bcmp cmp VSS V = 0.6 * (1 + tanh((V(VX) - V(W) - 7.0m) / 5u))
Rdel cmp OFF 5k
Cdel OFF VSS 10f
Rsup VDD VSS 240k
.ends dzcd_inv4s

* trip 7.4 mV above VCM, past the end of PHI2 at 1 mV/ns, 12 uW
.subckt dzcd_pre VDD VSS VX W PHI1E PHI2I IBIAS OFF
Bcmp cmp VSS V = 0.6 * (1 + tanh((V(VX) - V(W) - 7.4m) / 5u))
Rdel cmp OFF 5k
Cdel OFF VSS 10f
Rsup VDD VSS 120k
.ends dzcd_pre
