.. ===========================================================================
.. zcbc_stage.rst                 ZCBC pipeline stage datasheet
.. ===========================================================================

==========================
ZCBC pipeline stage
==========================

1. Design
=========

The stage is one 1.5-bit MDAC of a zero-crossing-based pipeline whose charging
current is controlled by the error at the virtual ground, after the reference
paper ("A zero-crossing based 10-bit 100 MS/s pipeline ADC with controlled
current in 90 nm CMOS", sections 3 and 4), redesigned for SG13G2 at 40 MS/s
from 1.2 V. C1 and C2 sample the input in PHI1 while the top plate VX is held
at VCM. In PHI2 the bottom plate of C1 moves to VCM + D Vref and C2 closes
round the output. After the preset (PHI2I) a PMOS pair compares VX with a
stored reference, and the difference current, mirrored 1:k into MI, charges
the output. A dynamic zero-crossing detector (DZCD) turns MI off when VX
reaches its trip point, so the final value is the trip point plus a small
overshoot.

Only the hand model and the behavioural reference bench exist so far. The
schematic, the layout and the benches of the specification are not built,
and every row of the specification stands open in ``signoff/pending``.

2. Operating conditions
=======================

The conditions are given in the table. Voltages of the transfer relation are
measured from VCM.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - VDD
     - 1.2 V
     - no supply corners
   * - VCM, Vref
     - 0.6 V, 0.6 V
     - VREFP = VDD, VREFN = VSS
   * - Input
     - 0.3 V to 0.9 V
     - 0.6 Vpp single-ended
   * - Sub-ADC thresholds
     - VCM +/- Vref/4
     - D in {-1, 0, +1}
   * - Ideal residue
     - Vres = 2 Vin - D Vref
     -
   * - Sample rate
     - 40 MS/s
     - 25 ns period, 10.7 ns transfer window

The corners are the seven of the specification: tt at 27 C, -40 C and 85 C,
and ff and ss at -40 C and 85 C. ff takes the kit's ``bcs`` capacitors (0.9
times the MIM area term) and ss the ``wcs`` ones (1.1 times), as read from the
kit's capacitor corner library.

3. Hand model
=============

3.1 Gain relation
-----------------

The reference paper's equation (1) is garbled in its text copy. The model uses
the relation that follows from its equation (2) for a constant charging
current. A source of Early voltage VA gives I0 (1 - v/VA) at an output v above
the preset level, so at the crossing (v = Videal) the ramp is
I0 (1 - Videal/VA)/C, and the overshoot is that slope times the detector delay
td (equation (2)). With dV0 = I0 td/C the final output is

    Vout = dV0 + Videal (1 - dV0/VA), close to dV0 + Videal / (1 + dV0/VA),

so the gain of 2 falls to 2/(1 + dV0/VA). Read with its garbled term as dV0,
this is the paper's equation (1).

3.2 Controlled-current loop
---------------------------

In the transfer phase VX = beta (Vout - Videal), with
beta = C2/(C1 + C2 + Cp), and the source gives G (Vnull - VX), limited to
k times the tail current, into C_out = CL + C2 (C1 + Cp)/(C1 + C2 + Cp) +
Cwire. The error decays with tau = C_out/(G beta). The detector trips where
VX reaches its trip point, delta below the null, and MI stops td later, so the
output-referred overshoot of the linear loop is
(delta/beta)(1 - exp(-td/tau)). G follows the pair's gm/Id, taken as weak
inversion (1/(n UT)), so it rises by 29 % at -40 C and falls by 16 % at 85 C.

The model steps the transfer in time with a fixed count of steps
(``zapsampler.model.physics.step_transfer``). The control current passes the
VX-side mirror's pole and then the output mirror, whose diode M32 follows its
input at a rate of its own current over n UT Cg. A mirror without a standing
bias is therefore slow near zero current, and the current at the trip is
larger than G delta. A standing bias in MI, removed by a matched sink, adds
the output conductance of both. The stepped transfer meets the closed form of
the linear loop within 0.5 % and a slewing case worked by hand within 0.5 %
(``tests/test_model.py``).

3.3 Noise
---------

The sampled noise is sqrt(kT Ctot)/(C1 + C2) with Ctot = C1 + C2 + Cp. The
transfer noise at the output is n kT/(beta C_out) with the excess factor
n = 2 gamma (1 + r) k, and the detector's noise at VX is referred to the input
through beta and the gain. With k = 10 instead of 2 the total at tt and 85 C
exceeds the 150 uV limit, as the first review found (DR-1).

3.4 Offset and error budget
---------------------------

The systematic output offset is the overshoot plus the top-plate and
auto-zero switch charges and MI's turn-off kick, whose values are assumed
from the plan until the schematic measures them. The trim centres on the
middle of the systematic offsets over the corners, and must reach that spread
plus the 2.0 mV of random offset left after auto-zero. The residue error after
trim is the sum of half the largest step, three sigma of C1 against C2 at the
largest |Vin - D Vref| (from the kit's mismatch model), the spread of the
error over the input, and the drift of the systematic offset over temperature
within one process, since the trim is set once at power-up.

4. Design table
===============

The table was printed by ``python -m zapsampler.model`` at commit 9627d8d, for the design the plan proposes
(``zapsampler/model/design.toml``: C1 = C2 = 1.0 pF, k = 2, tail 160 uA at
gm/Id 22, delta 2 mV, no standing bias, and the trim moving the control-block
null only).

::

                                          unit          tt  tt_cold   tt_hot  ff_cold   ff_hot  ss_cold   ss_hot
   beta                                             0.4651   0.4651   0.4651   0.4615   0.4615   0.4681   0.4681
   C_out                                  pF         1.585    1.585    1.585    1.435    1.435    1.735    1.735
   G                                      mA/V       3.520    4.532    2.950    4.532    2.950    4.532    2.950
   loop bandwidth G beta / C_out          Mrad/s      1033     1330      866     1458      949     1222      796
   time constant                          ns         0.968    0.752    1.155    0.686    1.054    0.818    1.257
   detector delay                         ns         0.200    0.137    0.261    0.103    0.196    0.185    0.352
   current at the trip, largest           uA         18.69    20.76    17.51    21.99    18.75    19.73    16.50
   output mirror pole at that current     Mrad/s      1853     2649     1455     2806     1558     2518     1371
   output pole over bandwidth                         1.79     1.99     1.68     1.92     1.64     2.06     1.72
   VX-side pole over bandwidth                       23.03    23.03    23.03    21.01    21.01    25.05    25.05
   overshoot at VCM input                 mV         2.124    1.636    2.569    1.460    2.324    1.877    2.906
   error spread over the input            mV         0.000    0.000    0.000    0.000    0.000    0.000    0.000
   cut-off after the preset, latest       ns          6.74     6.12     7.29     5.52     6.55     6.74     8.06
   systematic offset before trim          mV         3.624    3.136    4.069    2.960    3.824    3.377    4.406
   trim step at the output                mV         0.159    0.142    0.172    0.119    0.145    0.171    0.206
   sampled noise, input                   uV          47.2     41.6     51.6     44.0     54.6     39.5     49.0
   transfer noise, input                  uV          71.3     62.8     77.9     66.3     82.2     59.9     74.2
   detector noise, input                  uV          50.0     50.0     50.0     50.4     50.4     49.7     49.7
   noise, total                           uV          99.1     90.4    105.9     94.2    110.8     87.3    101.9
   power                                  uW         362.8    362.8    362.8    358.4    358.5    367.1    367.2

The budgets of that run are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Budget
     - Model
     - Bound
     - Verdict
   * - Detector fires at every input and corner
     - yes
     - yes
     - closes
   * - Transfer ends inside the window, latest
     - 8.06 ns
     - 10.7 ns
     - closes
   * - Output mirror pole over the loop bandwidth, least
     - 1.64
     - 3
     - does not close
   * - Trim half-range against the offsets to cover
     - 0.89 mV
     - 2.72 mV
     - does not close
   * - Largest trim step (trim_step row)
     - 0.206 mV
     - 1 mV
     - closes
   * - Residue error after trim (residue_error row)
     - 1.63 mV
     - 2 mV
     - closes
   * - Noise, worst corner (noise row)
     - 110.8 uV
     - 150 uV
     - closes
   * - Noise against the 115 uV design target
     - 110.8 uV
     - 115 uV
     - closes
   * - Power, worst corner (power row)
     - 367.2 uW
     - 500 uW
     - closes

Two budgets do not close for the plan's design. The output mirror's pole lies
only 1.6 to 2.1 times above the loop bandwidth at the trip current, against
the three times the plan asks for, because the mirror has no standing bias.
The current at the trip is therefore 17 to 22 uA instead of G delta (7 uA),
and the overshoot 1.5 to 2.9 mV instead of about 0.8 mV. And a trim that moves
the null alone reaches the output through the overshoot only, 0.12 to
0.21 mV a code, so its half-range is 0.89 mV against 2.72 mV needed (second
review, case 1). The residue budget closes only because that step is small.

5. Variants
===========

The same model was run with the fixes of the second review, by
``--set trim.mechanism=both`` and ``--set loop.standing_ua=42`` at commit
9627d8d. The verdicts that change are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Budget
     - Trim moves both references
     - And 42 uA standing bias in MI
   * - Output mirror pole over bandwidth, least
     - 1.64, does not close
     - 5.10, closes
   * - Trim half-range against offsets
     - 6.33 mV against 2.72 mV, closes
     - 6.33 mV against 2.27 mV, closes
   * - Largest trim step
     - 0.857 mV, closes
     - 0.857 mV, closes
   * - Residue error after trim
     - 1.955 mV, closes with 0.045 mV to spare
     - does not close, the detector does not fire
   * - Power, worst corner
     - 367.2 uW
     - 399.4 uW

With both references moved, the drift of the systematic offset over
temperature (1.03 mV within one process) takes half of the residue budget.
With the standing bias, the output conductance of MI and its sink at an Early
voltage of 4 V each (21 uS) draws more than G delta at the top of the output
range, and the detector no longer fires there, which is the independent
review's finding R-2 (``doc/design_review.rst``). Neither variant closes every
budget. The design that does is not chosen yet.

6. Planted mirror fault
=======================

With MI doubled in W and the clean design's trim, the model moves the output
offset by 5.4 mV to 10.8 mV over the corners for the plan's design, and more
with a standing bias. The residue row at the seven corners will therefore
catch the fault, and it is not expected to stand as a listed miss (DR-7).

7. Model against the ideal-VCCS bench
=====================================

``benches/ideal_vccs.sp`` is the stage with ideal switches, an ideal source of
G = 3 mA/V controlled by VCM + delta - VX with 200 kohm of output resistance
while it is on, and an ideal cut-off td after VX rises through VCM, as in the
reference paper's behavioural check. It runs 13 inputs over the full range
with ``ngspice -b benches/ideal_vccs.sp``. ``tests/test_ideal_bench.py``
compares its figures with the closed form of the model, each within 2 % and
with the same sign. The table gives both from the runs at commit 9627d8d.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bench
     - Model
     - Unit
   * - Residue error, largest over the input
     - 0.8548
     - 0.8560
     - mV
   * - Gain error
     - -0.0577
     - -0.0578
     - %
   * - Overshoot at VCM input
     - 0.6931
     - 0.6940
     - mV
   * - Cut-off after the preset, latest
     - 6.533
     - 6.532
     - ns

The remaining differences of about 1 uV come from the bench's 1 ohm switches.
