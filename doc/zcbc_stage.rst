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
round the output. After the preset (PHI2I) the current control block compares
VX with VREFT and drives the output through a mirrored source.

The charge-transfer study (section 8) chose candidate C of the plan: the
transfer ends on a settled fine loop, not on a detector's trip. An NMOS pair
with AC-held inputs feeds an output diode that carries a standing current, and
a cascoded fine source mirrors it into VOUT. A sink, copied from the fine
source in PHI1 while VX is held at VCM, pulls against it, so the loop settles
on the state the copy saw and can move VOUT either way. A fixed coarse source
carries the slew until its own detector cuts it well below the null. The
4-bit trim selects a tap of a resistor string, which the pair's input node
takes through Cr while the block auto-zeroes, and VCM during the transfer, so
each code moves the null and the output by a ratio-defined step (section 9).

The stage is its charge-transfer core and its trim so far
(``schematic/zcbc_stage.spice``), drawn at schematic level only. The input
switch, sub-ADC, clock buffers and the layout are not built, and the benches
drive the bottom plates and give the decision.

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
   * - Load on VOUT
     - 1 pF
     - the next stage's C1 + C2 scaled by 0.5; the figures of sections 9.3
       and 9.4 hold for this load, and a larger one is not covered
   * - Bias current
     - 10 uA
     - into IBIAS from VDD; every figure is taken at this current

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
beta = C2/(C1 + C2 + Cp), and the control block gives G (Vnull - VX), limited
to plus or minus k times the tail current, into C_out = CL + C2 (C1 + Cp)/
(C1 + C2 + Cp) + Cwire. The error of the linear loop decays with
tau = C_out/(G beta). G and the null are taken at each corner from the control
block of the transistor-level study in open loop (section 7.2). The null lies
above VCM, where the detector trips.

The model steps the transfer in time with a fixed count of steps
(``zapsampler.model.physics.step_transfer``). The control current passes the
VX-side mirror's pole and then the output mirror, whose diode M32 follows its
input at a rate of its own current over (Id/gm) Cg. A reversed control current
pulls M32 towards zero faster, and neither M32 nor MI reverses. Id/gm of each
mirror is given at 27 C and scales with absolute temperature. M32 starts the
transfer at the tail current, because the control block drives it through the
preset. MI's current is scaled by its Early voltage from the output level at
which its drain voltage equals that of M32. A standing bias in MI, removed by
a matched sink, adds the output conductance of both.

The detector fires where VX crosses VCM, and OFF rises a delay later. The
delay is the detector's overshoot at the slope of the crossing over that
slope, interpolated in slope from its ramp table (the detector study, section
3.4). Outside the table the delay of its nearest end is held. MI stops a fixed
time after OFF, which stands for the enable path and MI's gate. The stepped
transfer meets the closed form of the linear loop within 0.5 %, and cases
worked by hand within 0.5 % (``tests/test_model.py``).

3.3 Noise
---------

The sampled noise is sqrt(kT Ctot)/(C1 + C2) with Ctot = C1 + C2 + Cp. The
transfer noise at the output is n kT/(beta C_out) with the excess factor
n = 2 gamma (1 + r) k, and the detector's noise at VX is referred to the input
through beta and the gain. With k = 10 instead of 2 the total at tt and 85 C
exceeds the 150 uV limit, as the first review found (DR-1).

3.4 Offset and error budget
---------------------------

The systematic output offset is the overshoot plus the top-plate switch
charge, which the study gives as 2.68 mV at the output (section 7.2). The
auto-zero charge of the control block is contained in its measured null, that
of the detector in its ramp table, and MI's turn-off charge in the time after
OFF, so those terms are zero. The trim centres on the middle of the systematic
offsets over the corners, and must reach that spread plus the 2.0 mV of random
offset left after auto-zero. The residue error after trim is the sum of half
the largest step, three sigma of C1 against C2 at the largest \|Vin - D Vref\|
(from the kit's mismatch model), the spread of the error over the input, and
the drift of the systematic offset over temperature within one process, since
the trim is set once at power-up.

4. Design table
===============

The table was printed by ``python -m zapsampler.model`` at commit 0bb45c6, for
candidate A as the transistor-level study built it (``zapsampler/model/design.toml``:
C1 = C2 = 1.0 pF, Cp = 0.095 pF, k = 2, 156 uA of tail, the control block,
mirrors and detector as measured in section 7.2, no standing bias, and the
trim moving the control-block null only).

::

                                          unit          tt  tt_cold   tt_hot  ff_cold   ff_hot  ss_cold   ss_hot
   beta                                             0.4773   0.4773   0.4773   0.4749   0.4749   0.4793   0.4793
   C_out                                  pF         1.573    1.573    1.573    1.423    1.423    1.723    1.723
   G                                      mA/V       1.548    1.778    1.424    1.748    1.364    1.838    1.516
   loop bandwidth G beta / C_out          Mrad/s       470      540      432      584      455      511      422
   time constant                          ns         2.128    1.853    2.314    1.714    2.196    1.956    2.371
   VX slope at the crossing, VCM input    mV/ns      10.20     8.49    13.68    10.60    16.56     7.10    11.96
   detector delay, VCM input              ns         1.297    1.224    1.270    0.878    0.875    1.640    1.552
   current at the trip, largest           uA         36.34    30.17    48.73    34.26    53.92    27.53    46.39
   MI current at OFF, VCM input           uA         16.20    12.92    23.04    17.27    30.25     9.65    19.42
   VX at OFF, VCM input                   mV          9.38     7.24    12.65     6.97    11.43     7.44    12.80
   output mirror pole at that current     Mrad/s      1148     1227     1290     1393     1427     1119     1228
   output pole over bandwidth                         2.44     2.27     2.98     2.39     3.13     2.19     2.91
   VX-side pole over bandwidth                        8.68     9.73     7.91     9.00     7.51    10.27     8.10
   overshoot at VCM input                 mV        24.030   18.587   32.755   19.672   33.068   17.884   31.544
   error spread over the input            mV         3.069    2.428    4.139    2.850    5.126    2.026    3.444
   cut-off after the preset, latest       ns          8.60     8.50     8.25     7.35     7.15     9.65     9.10
   systematic offset before trim          mV        26.710   21.267   35.435   22.352   35.748   20.564   34.224
   trim step at the output                mV         0.482    0.512    0.452    0.469    0.394    0.561    0.488
   sampled noise, input                   uV          46.6     41.1     50.9     43.4     53.8     39.1     48.4
   transfer noise, input                  uV          71.4     63.0     78.0     66.4     82.3     60.0     74.4
   detector noise, input                  uV          48.7     48.7     48.7     49.0     49.0     48.5     48.5
   noise, total                           uV          98.2     89.6    105.1     93.2    109.8     86.5    101.2
   power                                  uW         359.3    358.9    360.0    354.5    355.4    363.3    364.4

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
     - 9.65 ns
     - 10.7 ns
     - closes
   * - Output mirror pole over the loop bandwidth, least
     - 2.19
     - 3
     - does not close
   * - Trim half-range against the offsets to cover
     - 2.96 mV
     - 9.59 mV
     - does not close
   * - Largest trim step (trim_step row)
     - 0.561 mV
     - 1 mV
     - closes
   * - Residue error after trim (residue_error row)
     - 20.07 mV
     - 2 mV
     - does not close
   * - Noise, worst corner (noise row)
     - 109.8 uV
     - 150 uV
     - closes
   * - Noise against the 115 uV design target
     - 109.8 uV
     - 115 uV
     - closes
   * - Power, worst corner (power row)
     - 364.4 uW
     - 500 uW
     - closes

Three budgets do not close. The mirror lags the control current near the
end, so MI still carries 10 uA to 30 uA at OFF and the systematic offset is
20.6 mV to 35.7 mV. Its spread over the corners is far beyond the reach of a
trim that moves the null alone (0.39 mV to 0.56 mV a code), and the drift over
temperature (14.2 mV within tt) and the spread over the input (up to 5.1 mV)
stay after any trim, so the residue error is 20.1 mV against 2 mV. The
output mirror's pole at the current at the trip lies 2.2 to 3.1 times above
the loop bandwidth, against the three times the plan asks for. The study
found offsets of 34 mV to 41 mV, drifts of 1.3 mV to 6.4 mV and spreads of
3 mV to 11 mV for the same design (section 7.2 compares the two).

5. Variants
===========

The same model was run with the fixes of the second review, by
``--set trim.mechanism=both`` and, in addition, ``--set loop.standing_ua=42``
at commit 0bb45c6. The verdicts are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Budget
     - Trim moves both references
     - And 42 uA standing bias in MI
   * - Output mirror pole over bandwidth, least
     - 2.19, does not close
     - 4.68, closes
   * - Trim half-range against offsets
     - 6.35 mV against 9.59 mV, does not close
     - 6.35 mV against 9.18 mV, does not close
   * - Largest trim step
     - 0.854 mV, closes
     - 0.854 mV, closes
   * - Residue error after trim
     - 20.2 mV, does not close
     - 25.9 mV, does not close
   * - Transfer ends inside the window, latest
     - 9.65 ns, closes
     - 10.64 ns, closes
   * - Power, worst corner
     - 364.4 uW
     - 395.9 uW

Neither variant closes the residue budget, because the drift over temperature
and the spread over the input stay after trim. With the standing bias the
spread over the input rises to 12.1 mV, as the output conductance of MI and
its sink (12.7 uS at 6.62 V) changes the current with the output level. The
detector fires at every input and corner with the standing bias, unlike the
plan's design (the independent review's finding R-2), because G times the
measured null (10.5 uA at tt) now exceeds what that conductance draws at the
top of the output range (3.8 uA).

6. Planted mirror fault
=======================

With MI doubled in W and the clean design's trim, the model moves the output
offset by 50.6 mV to 108.9 mV over the corners, and more with a standing bias.
The residue row at the seven corners will therefore catch the fault, and it is
not expected to stand as a listed miss (DR-7).

7. Model against simulation
===========================

7.1 Ideal-VCCS bench
--------------------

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

7.2 Model against the transistor-level study
--------------------------------------------

The transistor-level study built candidate A as ``core_a_best`` (run r17 of
its attempts), with the detector ``dzcd_pre`` and a 0.5 uA keeper on its
dynamic node. The study's files are outside the repository. The values the
model takes from it are given in the table, at tt and 27 C unless a range over
the corners is given.

.. list-table::
   :header-rows: 1
   :widths: 40 26 34

   * - Value
     - Measured
     - Run
   * - Cp at VX, from 1/beta = 2.095
     - 0.095 pF
     - error against final VX, 12 inputs of r17
   * - Top-plate charge, error at zero final VX
     - 2.68 mV
     - the same fit
   * - Tail current
     - 156 uA
     - operating point
   * - Control current into M32 against VX
     - 0.682 to 0.919 uA/mV (0.774)
     - open-loop null run
   * - Null of the control block at VX
     - 4.11 to 14.13 mV (6.82)
     - open-loop null run
   * - Id/gm of M32 at 6.9 uA
     - 60.9 mV
     - mirror node run
   * - Node M with N, MI and the switches
     - 260 fF
     - mirror node run
   * - Early voltage of MI at 14.2 uA, VOUT 0.3 V to 0.95 V
     - 6.62 V
     - mirror node run
   * - VSG of M32 at 6.9 uA
     - 0.431 V
     - mirror node run
   * - Node DX, and Id/gm of M30 at 78 uA
     - 146 fF, 131 mV
     - mirror node run, operating point
   * - MI's charge after OFF over its current at OFF
     - 0.484 ns
     - r17 waveforms
   * - Detector overshoot against slope
     - seven corners
     - the detector study, section 3.4

The runs are scratch scripts of the study, run with ngspice 45 on one thread
and the kit's corner sections. r17 is ``python3 attempts.py r17 CORNER``, and
its waveforms were re-run by ``python3 slope.py tt tt_cold tt_hot``, which gave
the same errors within 0.01 mV. The operating point is ``core_a_best`` in PHI1
(``python3 op_pair.py CORNERS``). The open-loop null run is the study's
open-loop bench on r17 with S1 held open and VOUT driven so that VX rises at
4.4 mV/ns (``python3 null_temp.py CORNERS``). The null is VX where the control
current (MR's less M31's) crosses zero, and the slope is fitted within 5 mV of
VCM. The mirror node run holds the devices on node M and DX in their PHI2
states, with the pair on an ideal 156 uA tail and GR set so that MI carries the
current at which r17 ends with VOUT at VCM. It takes the node admittances at
100 MHz and sweeps VOUT (``python3 mirror_node.py tt=14.17 ...``). At -40 C and
85 C, Id/gm of M32 at the current at which r17 ends there is 50.6 mV and 76.3
mV, within 7 % of the temperature law of the model. Node M stays within 250 fF
to 272 fF over the corners, and MI's Early voltage ranges from 5.3 V to 7.5 V.

The model was compared with r17 at the VCM input, for the current where the
transfer ends, the overshoot at VX and the drift of the offset with VREFT at
VCM. ``tests/test_model_study.py`` requires each within 25 %, and holds the two
that miss as listed misses. The figures are given in the table, the model's
from the design of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 12 18

   * - Figure, VCM input
     - Model
     - Study
     - Difference
     - Verdict
   * - MI current at OFF, tt
     - 16.20 uA
     - 14.17 uA
     - +14 %
     - within 25 %
   * - VX at OFF, tt
     - 9.38 mV
     - 13.73 mV
     - -32 %
     - listed miss
   * - Error at 85 C less that at -40 C, tt
     - 14.17 mV
     - 6.37 mV
     - +122 %
     - listed miss

The study takes MI's current as its average over the 0.2 ns before OFF and the
model takes it at OFF. The figures behind the two misses, from the r17
waveforms and a re-run of r17 with the control block's currents probed
(``python3 loop_null.py tt_cold tt tt_hot``), are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity, model and study
     - tt -40 C
     - tt 27 C
     - tt 85 C
   * - VX slope at the crossing, mV/ns
     - 8.49, 16.22
     - 10.20, 14.61
     - 13.68, 15.26
   * - M32 at the crossing, uA
     - 13.6, 26.9
     - 16.4, 26.0
     - 22.0, 24.4
   * - Crossing to OFF, ns
     - 1.22, 1.47
     - 1.30, 1.64
     - 1.27, 1.66
   * - VX at OFF, mV
     - 7.24, 13.03
     - 9.38, 13.73
     - 12.65, 15.95
   * - Null at VX, open loop and closed loop, mV
     - 4.81, 5.65
     - 6.82, 7.04
     - 12.19, 11.89

The overshoot misses because the model reaches the crossing too slowly and its
detector fires too early. In the closed loop the control current rises 0.99 uA
per mV of VX at tt between 2 uA and 30 uA, against the 0.774 uA/mV of the
open-loop figure, which is taken with the control current at 1.4 uA to 9 uA,
where the output conductance at N (about 22 uS) takes a larger share of it.
With its keeper and on a slowing ramp the detector takes 1.64 ns from the
crossing to OFF, against the 1.30 ns of its ramp table. With both taken from
the closed loop in place of the measured block values, as a check, the model
gives 13.58 mV at OFF and 13.71 uA. The missing terms are the rise of the
control block's transconductance with M32's current and the detector's delay
on a slowing ramp with its keeper. The ramp table is still the better
detector model than the plan's delay law, whose 0.20 ns at tt gives 1.9 mV at
OFF and 30 uA.

The drift misses because the model's error follows the control block's null,
which moves 7.4 mV at VX from -40 C to 85 C in open loop and 6.2 mV in the
study's closed loop. The model's error rises 1.4 mV per mV of null, as the
study's does when its null is moved at tt (9.0 mV for 6.5 mV, attempts
r17d2). In the study, though, M32 reaches the crossing with 24 uA to 27 uA at
all three temperatures and VX at OFF rises only 2.9 mV. In the model that
current rises from 13.6 uA to 22.0 uA. Held at the tt null, the model drifts
4.0 mV. Neither Id/gm of M32 taken at each temperature, nor its rise with
current (a fit to Id/gm from 2.4 uA to 25 uA), nor the closed-loop control
block and detector delay brings the drift within 25 % (14.2 mV, 16.8 mV and
17.5 mV). The term that holds the current at the crossing over temperature in
the transistor-level loop is not identified.

8. Charge-transfer study
========================

8.1 Detector
------------

The detector was measured first, because in candidates A and B its delay on
the slow ramp near the trip sets the overshoot. Four designs on one interface
are in ``schematic/dzcd.spice`` and are described, with their device tables and
every corner, in the detector study datasheet. ``benches/detector.sp`` ramps
VX through VCM at 1 mV/ns to 100 mV/ns after a 0.3 V step and prints the
overshoot at VX when OFF rises. The table gives the overshoot at VX at two
slopes, its drift from -40 C to 85 C at 2 mV/ns in each process, and the
power, from the detector study's runs of that deck at the seven corners.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 22 14

   * - Design
     - 2 mV/ns, tt / ss 85 C / ff -40 C
     - 7 mV/ns, tt / ss 85 C / ff -40 C
     - Drift at 2 mV/ns, tt / ff / ss
     - Power
   * - dzcd_dyn
     - 2.02 / 3.71 / 0.86 mV
     - 8.53 / 13.92 / 4.74 mV
     - -1.51 / -1.04 / -2.71 mV
     - 2.7 to 3.7 uW
   * - dzcd_inv4
     - 3.63 / 4.29 / 3.20 mV
     - 8.33 / 9.97 / 7.16 mV
     - -0.83 / -0.49 / -1.45 mV
     - 17 to 161 uW
   * - dzcd_inv4s
     - 12.74 / 13.62 / 11.79 mV
     - 29.92 / 32.26 / 27.81 mV
     - +0.73 / +1.10 / +0.64 mV
     - 11 to 20 uW
   * - dzcd_pre
     - 1.55 / 2.22 / 0.47 mV
     - 8.21 / 10.32 / 4.81 mV
     - -0.05 / -0.31 / -0.44 mV
     - 10 to 17 uW

The chain of four inverters needs 1.19 ns at 7 mV/ns at tt, close to the
1.0 ns of the plan's review run. At the 7 mV/ns of candidate A's trip even the
best design drifts 1.3 mV to 3.4 mV at the output, against the 0.5 mV line of
the budget, so no detector rescues a transfer that ends on a fast trip. This
pointed the study to candidate C, where the detector only cuts the coarse
source.

8.2 Candidates tried
--------------------

Candidates A and C were built from the kit's devices and run through the
conversion bench, which samples onto the bottom plates, gives the ideal
decision, runs two warm-up conversions and then twelve points in an order
that alternates between the ends, and applies the VREFT shift of its process
and seed found at the other end of the temperature range. The study's shift
tool (``make offsets``) and its table were replaced by the trim of section 9.
Candidate B was not built. Its fine source would have to end at about
1 mV/ns for the detector's drift to meet the budget, which takes longer than
the window leaves after the coarse phase.

Candidate A (``schematic/zcbc_stage_a.spice`` at commit f8e79b0, removed with
the trim because it has a VREFT pin and no trim) has one source MI (k = 2) that
the detector ``dzcd_pre``, with a keeper on its dynamic node, cuts through S1
and S2. Its pair's input is auto-zeroed from the block's output node through
a cascode on MR, which holds the random spread of the null to 0.18 mV sigma
over ten seeds. The overshoot is what fails: the output mirror's gate node
is about 230 fF, so MI still carries 14 uA to 15 uA when the detector fires
and VX is already 11 mV to 17 mV past VCM. Moving the null below the trip, so
that VX would reach it on the slow discharge of that node, left points where
the detector never fired before the window closed. These figures come from
the study's attempt r17 at tt, its ten open-loop mismatch seeds and its
attempts r17d2 to r17d8 (section 8.5).

Candidate C (``schematic/zcbc_stage.spice``) reached its form in fifteen
recorded attempts. The changes that mattered were, in order: a coarse source
of fixed current with its own detector, tripping about 0.1 V below the null so
that the fine loop is left less than its own range to settle; the copy of the
sink on an isolated node that joins VOUT only while the transfer is armed,
because through VOUT's 1 pF the copy did not settle in PHI1 and every error
followed the previous residue; cascodes on both drains of the pair and on the
output diode, which brought the loop transconductance from 1.25 mA/V to
4.0 mA/V; the pair's inputs shorted together during the auto-zero, so the jump
of VX at the start of PHI1 no longer unbalances it; a clamp on the output
diode's node from a replica, which limits the fine source's current in the
approach and stopped ringing at ff and -40 C; and bootstrapped switches whose
gate driver is pulled to the bottom plate, which turn on about 1 ns sooner.
The transconductances come from AC runs of the frozen end state of attempts
A5 and A13, and the turn-on times from attempt A10 (section 8.5).

8.3 Study figures
-----------------

The table gives the lines of the study (the plan, section 3.10) for both
candidates at the three study corners, from ``signoff sim
signoff/zcbc_stage.toml conversion`` and the offset drift from ``make offsets
--drift``: candidate A with ``-D candidate=_a`` at commit 7b64b94, candidate C
at commit 6df6ebf (its netlist of b6c30fe and the shifts found for it). A dash
marks a figure the run could not give.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Line (bound)
     - A tt
     - A ss 85 C
     - A ff -40 C
     - C tt
     - C ss 85 C
     - C ff -40 C
   * - Residue error, paired shift (2 mV)
     - 3.80 mV
     - not settled
     - 6.41 mV
     - 0.98 mV
     - 12.58 mV
     - 1.78 mV
   * - Spread over the input (0.3 mV)
     - 3.55 mV
     - -
     - 3.22 mV
     - 1.61 mV
     - 0.94 mV
     - 1.47 mV
   * - Transfer settled to 0.05 mV (10.0 ns)
     - 9.48 ns
     - -
     - 8.21 ns
     - 10.52 ns
     - 10.44 ns
     - 10.54 ns
   * - Offset drift at a fixed VREFT, this process (0.5 mV)
     - 7.58 mV
     - 3.91 mV
     - 4.75 mV
     - 0.60 mV
     - 12.58 mV
     - 1.69 mV
   * - Largest gate-to-channel voltage (1.65 V)
     - 1.32 V
     - -
     - 1.29 V
     - 1.32 V
     - 1.32 V
     - 1.33 V

At the other corners candidate C gives 1.21 mV (tt -40 C), 2.20 mV
(tt 85 C) and 2.36 mV (ff 85 C) of largest error with the paired shift, and at
ss -40 C its loop does not settle before the end of PHI2: the coarse detector
trips only about 11 mV before the null there, VX overshoots, the output diode's
standing current falls to zero and the sink cannot bring VOUT back in time.
Over the 30 mismatch samples at tt the largest error is 0.91 mV to 3.51 mV,
17 of them above 2 mV. The design is sensitive to small changes: splitting
the sink's cascode into fingers of 8 um in place of 16 um (commit b6c30fe,
to keep within the kit's 10 um a finger) moved the offsets by up to 0.4 mV
and the largest error at tt 85 C from 1.77 mV to 2.20 mV, against the runs of
commit 7b64b94. Candidate A's error at VCM with VREFT at VCM is 34 mV
to 41 mV, beyond any trim range of the plan. The drift of both is the output
offset at one end of the temperature range with the shift found at the other,
from the linear relation of offset and shift that ``make offsets --drift``
measures at each end. The printed end current of candidate A is taken after the detector has cut MI;
MI carries 14 uA to 15 uA at tt when the detector fires.

The output moves by -0.36 mV to -0.38 mV per mV of VREFT in candidate C at
every corner but ss -40 C (-0.30), and by -0.29 mV/mV in candidate A, from the slopes that
``make offsets`` measures. Neither follows the detector's delay, which is the
fault that the second reading raised against a trim of the null alone. By
hand, the divider moves the null at VX by Cr/Cc = 0.126 of the VREFT shift
(the two cap_cmim with their perimeter terms), and the output by that times
(C1 + C2 + Cp)/C2, about 2.23 with the 0.23 pF that the devices on VX add, so
-0.28 mV a mV. The measured -0.37 is 32 % larger. The hand figure was wrong:
at the end of the transfer GX sits at the pair's null whatever VREFT is, so
Cc loads VX whole and the factor is (C1 + C2 + Cc + 0.04 pF)/C2 = 2.91, which
gives -0.368 mV a mV. Scratch runs of the offset bench at commit f8e79b0 at tt
(VREFT at VCM and 20 mV lower, all nodes read at 24.6 ns) moved W by
-19.96 mV, VX by 2.536 mV (0.127 of W, the ratio Cr/Cc) and VOUT by 7.348 mV
(2.90 times VX), which confirms both factors.

8.4 Choice and open lines
-------------------------

Candidate C is chosen. It meets the 2 mV residue row with the paired shift at
tt, tt -40 C and ff -40 C, and misses the drift line in the tt process by
0.1 mV (0.60 mV against 0.5 mV), where candidate A misses every line by a
factor of ten or more. What it misses is given in ``signoff/pending`` with its
figure: the ss process (drift 12.6 mV, no settling at -40 C), the residue at
85 C in tt and ff (2.20 mV and 2.36 mV), the spread over the input (0.94 mV to
2.77 mV against 0.3 mV, mostly the remains of a ring of the fine loop at the
end of the window, and about 0.4 mV from the output conductance of the fine
source and the sink), the end of the transfer (10.5 ns against 10.0 ns) and
the mismatch samples. The drift line is not a row of signoff, because it
compares two corners, so its misses stand here and in the closing note of the
study. One conversion costs 3.2 core-seconds on this machine for
candidate C and 2.4 for candidate A (``signoff sim`` of the conversion bench,
14 conversions a run), above the 2.5 s of the plan's budget for C.

8.5 Attempts
------------

Every attempt of the study is listed in the tables with its figures at tt:
the mean and the spread of the residue error over the twelve points at VREFT
= VCM, and the latest settling time in the period (the window ends at
24.6 ns). The runs were made with a scratch copy of the conversion bench
(``conv.py`` and ``attempts.py`` of the study, ngspice 45, one thread, the
kit's corner sections), which is not kept in the project; only the two final
netlists are. The first table gives candidate A.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Attempt
     - Change
     - Figures at tt
   * - v1
     - first cut: pair auto-zeroed from its output node, inverter-chain
       detector
     - mean 19.7 mV, spread 23.6 mV
   * - a1
     - both pair inputs held and auto-zeroed to a bias, ``dzcd_pre``
     - mean 10.6 mV, spread 22.2 mV
   * - a1x2, a1x3
     - null moved down by a current at DX, keeper on VP
     - spread 28.1 mV, 8 of 12 points without a trip
   * - a2, a3
     - feedback auto-zero with cascodes on both sides
     - M31 in triode, null 8 mV to 13 mV above VCM (not kept)
   * - a4
     - feedback auto-zero with an NMOS cascode on MR only
     - mean 36.8 mV, spread 7.5 mV, every point trips
   * - a5d0 to a5d6
     - null moved down by a sink at N in PHI1
     - offset falls, spread does not; points without a trip
   * - a6a to a6d
     - mirror sizes, larger Cc and Ch, wider pair
     - spread 7.6 mV to 13.1 mV
   * - a7
     - S1 enlarged
     - MI's gate no longer lags 0.5 ns
   * - a8, c1a, c1c
     - MI cut early on a copy of M32's current, a 3 uA source to the trip
       (not candidate A proper)
     - mean 21.3 mV, spread 7.4 mV, 9 of 12 points
   * - a9, n2
     - detector held in precharge until M32's copy falls
     - spread 8.5 mV, then 4.5 mV; ss 85 C misses points
   * - b1u0 to b1u20
     - null moved up by a source at N in PHI1
     - spread 5.9 mV to 9.7 mV
   * - g, h1 to h4
     - pair level VCM, cascode bias from a diode, MI 20/0.5 um
     - mean 35.3 mV, spread 4.3 mV, end 9.5 ns
   * - m2
     - fast start of the bootstrapped switches
     - spread 5.2 mV
   * - r17
     - final: tail 170 uA (``schematic/zcbc_stage_a.spice``)
     - mean 36.0 mV, spread 3.9 mV, end 9.24 ns
   * - r17d2 to r17d8
     - null moved below the trip on r17
     - spread 2.8 mV to 5.5 mV; points without a trip below the trip

The second table gives candidate C, with the latest settling time in the
period.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Attempt
     - Change
     - Figures at tt
   * - A0
     - first cut: fine source and copied sink through VOUT, coarse source
       cut by ``dzcd_coarse``
     - mean 48.1 mV, spread 310 mV, never settled
   * - A1
     - coarse cut on a copy of M32's current
     - mean 1.6 mV, spread 22.0 mV
   * - A2
     - sink copied on an isolated node Q
     - spread 5.98 mV, end 24.53 ns
   * - A3
     - output stage for its output conductance (DC runs)
     - 0.1 uA to 0.6 uA over VOUT 0.3 V to 0.9 V
   * - A4
     - lower standing current, pair inputs shorted in the auto-zero
     - eleven points within -3.4 mV to -1.2 mV, one 100 mV off
   * - A5
     - cascode on the output diode, loop transconductance measured
     - G = 2.8 mA/V
   * - A6
     - coarse cut by the control block's state
     - abandoned
   * - A7
     - coarse detector on VX, reference stepped to VDD
     - spread 0.51 mV, end 24.35 ns (ideal biases)
   * - A8
     - low-power coarse detector
     - spread 0.50 mV, end 24.28 ns (ideal biases)
   * - A9
     - bias sharing, clamp from a replica, detector blanked in PHI2I
     - spread 0.53 mV, end 23.83 ns (ideal biases)
   * - A10
     - fast start of the bootstrapped switches
     - spread 0.55 mV, end 23.85 ns (ideal biases)
   * - A11
     - every bias from devices, both pair drains cascoded
     - spread 1.09 mV to 1.2 mV
   * - A12
     - corner robustness of the clamp and the detector
     - ss -40 C stays at 8 mV to 12 mV of spread
   * - A13
     - final (``schematic/zcbc_stage.spice``)
     - mean -7.82 mV, spread 1.25 mV, end 24.48 ns
   * - A14
     - gate stress of every device
     - 1.41 V at most

9. Trim of the reference
========================

9.1 Circuit
-----------

The trim is a resistor string of identical rppd units (0.5 um by 5.1 um, about
2.76 kOhm each) from VDD to VSS: 16 units below the taps, 16 tap steps each of
four units in parallel, and 9 units above, 29 unit-equivalents in all. Tap Tk
sits at VDD (16 + k/4)/29, from 662.1 mV (T0) to 817.2 mV (T15) at 1.2 V, so
the tap step is VDD/116 = 10.34 mV whatever the sheet resistance. A tree of
fifteen two-way transmission-gate muxes (1 um NMOS and PMOS), four in series
and driven by TRIM0 to TRIM3 and their inverses, gives tap Tk for code k.
The string draws 15 uA (18 uW).

The pair's input node GX carries Cc (24 um, 867.8 fF) from VX, Cr (3.46 um,
18.5 fF) from W, and Cx (7.73 um, 91 fF) to VSS through Rx (rppd, about
14 kOhm). W takes the selected tap while PHI2 is low, through a 2/4 um
transmission gate, and VCM during PHI2, through another. GX is sampled when
PHI1E falls with W at the tap, and the step of W back to VCM moves the null at
VX by (Cr/Cc)(Tk - VCM). The plan has W at VCM in PHI1 and at the tap in
PHI2. That order was tried first and failed: through the string's tens of
kilohms the pair input's swing at the start of the transfer kicked W by
-110 mV and +50 mV, and W was still 4.4 mV off its tap at the end of the
window (scratch run of the trim bench at tt with Cr = Cc/8). VCM holds W
during the transfer instead.

Cr is a small part of the input node so that the string's step can be
10 mV, and the charge drawn from a tap each conversion, Cr (Tk - VCM) plus the
switch junctions, is taken from the string while the block auto-zeroes. Cx and
Rx keep the node's total capacitance and add a zero near 120 MHz. With Cx
straight to VSS the spread over the input at tt rose from 1.3 mV to 2.8 mV,
and with 40 kOhm to 5.4 mV (scratch conversion runs at tt with the tap from an
ideal source, code 7). The fine loop is sensitive to this node, which is the
open finding R2-2 of the design review.

The code must change only while PHI2 is high, when the tree is cut from W.
The trim bench sets each code at the start of PHI2 of the conversion before
the one that reads it. With the string at 15 uA a code step settles inside one
conversion: in the sizing before the last one (Cr = Cc/62, the code changed at
the start of the period), the bench's offsets agreed with those of a code held
for four conversions to 0.03 mV at tt, against up to 0.3 mV with the string at
10 uA and a tree of 2/4 um gates (scratch runs). The final sizing was not compared
again. A code that changes just before PHI1E falls
kicks W by about one step (finding T-3 of the design review).

9.2 Step and range
------------------

A code moves W's tap by 10.34 mV, the null at VX by that times Cr/Cc =
18.51/867.8, and the output by that times (C1 + C2 + Cc + 0.04 pF)/C2 = 2.91,
because GX sits at the null at the end of the transfer and Cc loads VX whole
(section 8.3). By hand the step is 0.642 mV. ``tests/test_trim_table.py`` holds
the middle of the least and largest step at tt and -40 C in the committed
table to within 25 % of it, which catches a factor of two and a reversed code
order; the table gives 0.616 mV to 0.681 mV there.

The step was sized from the trim bench itself. A first sizing with Cr = Cc/62
gave 0.49 mV a code and a range of 7.3 mV, and the 30 samples at tt took codes
1 to 12 (``signoff sim signoff/zcbc_stage.toml trim``, scratch state of the
netlist), so a few samples more would have reached the ends. At 0.64 mV the 15
steps cover 9.6 mV, which holds the corners' spread of the untrimmed offset
(the seven corners take codes 7 to 9 at seed 0) and three sigma of the samples
at 85 C with room, and keeps the largest step under 0.85 mV at every corner at
seed 0. The half step, 0.32 mV, is above the plan's 0.25 mV line. The taps
were then placed so that seed 0 at every corner takes code 7, 8 or 9.

9.3 Trim figures
----------------

The table gives the trim bench at each process and temperature: the code of
seed 0 with the offset it leaves, the least and largest step over seed 0 and
the 30 seeds, and the spread of codes over the seeds. The -40 C and 85 C lines
come from ``make trim-codes`` at commit f474324 (``signoff/trim_codes.csv`` and
its run folders), the 27 C line from ``signoff sim signoff/zcbc_stage.toml trim
--samples 0`` on the same netlist and from the 30 samples of ``signoff run
signoff/zcbc_stage.toml`` at commit f474324.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 20 18 20

   * - Corner
     - Code, seed 0
     - Offset left
     - Steps, seed 0
     - Steps, 30 seeds
     - Codes, 30 seeds
   * - tt 27 C
     - 7
     - +0.24 mV
     - 0.567 to 0.705 mV
     - 0.541 to 0.717 mV
     - 4 to 12
   * - tt -40 C
     - 7
     - -0.20 mV
     - 0.616 to 0.681 mV
     - 0.511 to 0.839 mV
     - 2 to 13
   * - tt 85 C
     - 8
     - +0.18 mV
     - 0.619 to 0.632 mV
     - 0.570 to 0.680 mV
     - 7 to 10
   * - ff -40 C
     - 7
     - -0.19 mV
     - 0.533 to 0.754 mV
     - 0.528 to 0.774 mV
     - 2 to 14
   * - ff 85 C
     - 9
     - +0.30 mV
     - 0.592 to 0.696 mV
     - 0.554 to 0.721 mV
     - 8 to 10
   * - ss -40 C
     - 7
     - -0.24 mV
     - 0.712 to 0.794 mV
     - -0.557 to 1.332 mV
     - 0 to 14
   * - ss 85 C
     - 7
     - +0.31 mV
     - 0.618 to 0.646 mV
     - 0.540 to 0.681 mV
     - 4 to 9

The range, code 15 less code 0, is 9.1 mV to 10.1 mV everywhere but ss -40 C
(7.7 mV to 11.5 mV). The trim rows, which signoff runs on the 30 samples at
tt, are met on the schematic: the least step is 0.541 mV and the largest
0.717 mV. At ss -40 C some seeds do not settle by the end of the window, and
their steps are neither monotonic nor under 1 mV. Twelve seeds at ss -40 C
take code 0, which ``signoff/pending`` lists with the offset each leaves.

The random offset at -40 C is much wider than at 85 C: in the run folders of
``make trim-codes``, over the 30 seeds the offset at code 0 has a standard
deviation of 1.48 mV at tt and -40 C against
0.43 mV at tt and 85 C (1.46 mV against 0.35 mV in ff). At 85 C the codes of
every seed lie within 7 to 10, so the step and range would hold a larger
random offset; the cold spread is what reaches the ends.

The cause was traced with static-code runs of the trim deck on the corner
headers of ``make trim-codes`` (scratch runs, seeds 0 and 19 and then all 31
seeds). During the auto-zero GX equals GR, so the pair's mismatch becomes a
current at M that only the output diode M32 absorbs, and M32 stands at only
about 5.5 uA. The fine source, six times M32, and the sink copied from it
therefore carry from 5 uA to 59 uA over the seeds at -40 C (33.0 uA at seed 0,
15.3 uA at seed 19, whose pair is 2.04 mV apart in threshold). Less current
rings longer, and at -40 C the fine loop has not finished ringing at
24.6 ns: VX comes within 0.1 mV of its end value 28.4 ns into the period at
seed 0 and 36.5 ns at seed 19. Read at 24.6 ns the output of seed 19 is
3.17 mV above seed 0; settled, it is 0.26 mV. Over the seeds the spread is
1.53 mV sigma at 24.6 ns and 0.25 mV settled at -40 C, against 0.45 mV and
0.37 mV at 85 C. Removing the mismatch of the pair alone brings seed 19 to
within 0.07 mV of seed 0; removing any other group leaves 2.5 mV or more.

Doubling M32's standing current and halving the fine mirror's ratio (M0
4.3 um, M32 4 um, ratio 3) brings the spread at -40 C to 0.30 mV sigma and
settles ss -40 C, but it halves the fine loop's gain, and the spread of the
residue over the input then grows from 1.30 mV to 2.43 mV at tt and from
2.66 mV to 5.24 mV at ff and 85 C (conversion bench at code 7 on a scratch copy
of the netlist). It was not taken. The fix lies in the settling of the fine
loop (design review findings R2-1 and R2-2), which is open.

9.4 Residue error after trim
----------------------------

The conversion bench applies at each corner the code of its process and seed
found at the other end of the temperature range, and the code found at -40 C
at tt and 27 C. The table gives the largest residue error and its spread over
the input, from ``signoff run signoff/zcbc_stage.toml`` at commit f474324.

.. list-table::
   :header-rows: 1
   :widths: 18 16 20 22 24

   * - Corner
     - Code applied
     - Residue error (2 mV)
     - Spread over the input
     - Transfer settled (10.0 ns)
   * - tt 27 C
     - 7
     - 0.97 mV
     - 1.30 mV
     - 10.49 ns
   * - tt -40 C
     - 8
     - 0.99 mV
     - 0.87 mV
     - 10.52 ns
   * - tt 85 C
     - 7
     - 2.12 mV
     - 2.33 mV
     - 10.50 ns
   * - ff -40 C
     - 9
     - 1.47 mV
     - 1.27 mV
     - 10.52 ns
   * - ff 85 C
     - 7
     - 2.06 mV
     - 2.66 mV
     - 10.41 ns
   * - ss -40 C
     - 7
     - not settled
     - -
     - -
   * - ss 85 C
     - 7
     - 0.79 mV
     - 1.21 mV
     - 10.41 ns

The worst corner error is 2.12 mV at tt and 85 C, by the spread over the
input more than by the code. At ss and -40 C the fine loop hardly settles: in
a rerun of the voided run's first point (code 7, input -300 mV) VX swings
about 5.7 mV either side of its end value with a period near 5.5 ns and has
not decayed by 24.6 ns, so the bench's settling measure finds no end and the
run is voided. This is the open finding R2-2 of the design review (the output
diode's pole near the loop's crossover), at its worst corner. Over the 30 samples at tt the largest error is
0.81 mV to 5.44 mV (sample 12), and 16 samples exceed 2 mV: a sample at 27 C
runs with the code found at -40 C, and the cold random offset of section 9.3
moves that code by up to six steps from the one its own temperature would
pick. The drift report of ``make trim-codes`` gives the same figure from the
other side: at a code kept from one end of the range, the offset at the other
end reaches 3.6 mV at tt (seed 19) and 3.9 mV at ff (seed 27).

9.5 Open items of the trim
--------------------------

The items below are known and open. Each that bears on a row is also in
``signoff/pending``.

* The random offset at -40 C is about three times wider than at 85 C
  (section 9.3), and with the code kept from -40 C it is the main term of the
  samples' residue error. It is the unfinished ring of the fine loop at low
  fine-source currents; the fix that was tried costs more spread over the
  input than it saves.
* W is not settled to its tap when PHI1E falls: 1.8 mV to 9.9 mV short through
  the tree of four gates (review finding T-2). The shortfall is part of each
  code's offset, so the trim takes it out at the calibration temperature.
* The charge of W, 3.9 fC to 8.4 fC a conversion, returns into VCM, which the
  benches drive from an ideal source: 0.15 uA to 0.34 uA on average, so
  0.15 mV to 0.34 mV at VCM for each kOhm of its source (review finding T-4).
  The source resistance that VCM may have is not derived yet.
* The taps follow VDD and VCM is taken as VDD/2: W - VCM moves 0.15 V a volt
  of VDD, 0.4 mV at the output for 5 % of supply (review finding T-5). The
  specification has no supply corner.
* The calibration logic is not part of the stage. It must change the code only
  while PHI2 is high, start from a defined code, and average enough
  conversions a code to see through the noise (review findings T-3 and T-6).
* The string takes 18 uW, more than the plan's 15 uW line for the trim and the
  threshold string together.
* The selector makes the stage dearer to simulate: a conversion costs
  5.4 core-seconds, against 3.4 with the tap from an ideal source, and the
  tree's sixty transistors take about three quarters of the difference
  (scratch conversion runs at tt on one core). A tree of 2 um PMOS switches
  alone, whose NMOS halves are nearly off at these taps anyway, gave the
  least and largest step within 0.04 mV at tt, ss -40 C and ss 85 C and saved
  only 7 % of the time (scratch runs of the trim bench, not kept), so it was
  not taken.
