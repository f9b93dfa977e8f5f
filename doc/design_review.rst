.. ===========================================================================
.. design_review.rst              Review findings and what covers them
.. ===========================================================================

=============
Design review
=============

1. First review of the plan
===========================

The plan was reviewed once before any design work, by three reviewers who had
only the specification and the plan. One worked normal operation at the
typical corner, one the limits and mode changes, one the budgets. The table
gives each finding with the fix that the plan took and the test or run that
covers it. Only the primitive library and the hand model of the stage are
built so far, so most rows still name a test that is not written yet.

.. list-table::
   :header-rows: 1
   :widths: 6 7 34 27 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Noise at tt and 85 C with a mirror ratio k of 10. The mirror raises
       the pair's noise current by k squared but the loop gain only by k, so
       the excess factor is 10 to 20 and the total 200 to 270 uV against the
       150 uV limit.
     - k = 2, pair gm 1.75 mA/V, C1 = C2 = 1.0 pF, excess factor
       n = 2 gamma (1 + r) k in the budget (107 uV), design target 115 uV.
     - ``tests/test_model.py`` (k = 10 exceeds 150 uV at tt and 85 C, the
       plan's k = 2 stays under 115 uV). Not written yet: the noise row at the
       seven corners.
   * - DR-2
     - high
     - Thirty mismatch samples at tt without auto-zero. A small detector
       gives 3.9 to 5.6 mV sigma at VX, so a quarter to a half of the samples
       fall outside the trim range, and in some the control-block null lies
       below the trip so the detector never fires.
     - The control-block pair and the detector are auto-zeroed by input
       offset storage in PHI1.
     - Not written yet: the trim bench at 30 samples (code never at an end)
       and the residue row at 30 samples. The pair_l row of the primitives
       measures the pair cell's own offset only (section 4).
   * - DR-3
     - high
     - Typical conversion. The output mirror's gate pole and the VX-side
       mirror's pole are slower than the loop near the trip, so MI still
       carries 20 to 104 uA there and the output offset is +38 to +50 mV,
       12 mV of it input dependent.
     - k = 2, a standing bias in the output mirror, both poles at least three
       times the loop bandwidth down to the trip current, MI Early voltage
       4 V or more, both poles in the hand model.
     - The hand model carries both poles and gives the current at the trip
       and the overshoot against the residue (``doc/zcbc_stage.rst``); it is
       held against the ideal-VCCS bench in ``tests/test_ideal_bench.py``.
       Not written yet: the comparison with the schematic stage, and the
       residue row. The mirror_l row of the primitives holds a 1:2 PMOS
       mirror cell to the 4 V Early voltage (section 4); it is not MI as the
       stage will size it.
   * - DR-4
     - high
     - ss at -40 C. The top-plate NMOS to VCM has 0.6 V of gate drive
       against a threshold near 0.63 V, so VX keeps 2.7 mV (output) of the
       previous sample, which a trim search at a repeated input never sees.
     - Top-plate switch gate bootstrapped to VCM + VDD, and residue points
       taken in an order that alternates between the ends.
     - Not written yet: the conversion bench at ss_cold with the alternating
       order, and the stage's gate_stress row.
   * - DR-5
     - high
     - Near-Nyquist tone. The 36 to 73 uA tracking current flows through the
       top-plate switch, which must stay near 70 ohm for -60 dBc, and a plain
       switch that size injects about 35 fC (-70 mV at the output).
     - Constant-gate-drive bootstrapped top-plate switch with a half-size
       antiphase dummy. The FFT bench samples into the stage's own sampling
       network.
     - Not written yet: the fft bench on the stage's sampling network, and
       the systematic offset seen by the trim bench.
   * - DR-6
     - high
     - Trim centred on VCM while the overshoot, the top-plate charge and MI's
       turn-off kick are one-sided. The positive side needs 9.3 mV against
       6.4 mV, and at ff a fixed-current string shrinks to +/-5.8 mV.
     - Trim centred on the computed systematic sum, every systematic term in
       the budget, trim step set by a resistor ratio.
     - ``tests/test_model.py`` holds the systematic sum and the trim's
       centre. Not written yet: the trim bench at ff and ss.
   * - DR-7
     - medium
     - Mirror fault (MI doubled in W) at tt. The shift is the same at every
       input, so a trim search on the faulted copy absorbs it.
     - Trim from a committed calibration table of the clean design, and the
       hand model predicts the faulted residue.
     - ``tests/test_model.py`` works the faulted stage with the clean trim:
       the offset moves by 5.4 mV to 10.8 mV, so the row will catch it. Not
       written yet: the fault entry on the seven-corner residue row.
   * - DR-8
     - medium
     - Noise row at 85 C. trnoise does not repeat and a 64-sample estimate
       spreads by 8.9 %, so a true 135 uV fails about 29 % of CI runs.
     - Design target of 115 uV at every corner.
     - ``tests/test_model.py`` holds the estimator's 8.9 % spread on
       synthetic data. Not written yet: the noise row.
   * - DR-9
     - medium
     - Noise method. The detector acts through a decision that a static
       ``.noise`` run never shows, and a 50 ps trnoise step passes only 49 %
       of kT/C through a 26 ps switch time constant.
     - A trnoise source at the detector input, every source sized to the
       integrated full-band ``.noise`` variance.
     - Not written yet: the noise_sizing row, and a test of the method
       against kT/C of a plain RC sampler.
   * - DR-10
     - medium
     - Budgets. Mirror lag spreads the overshoot by 2.4 mV between -40 C and
       85 C, and C1/C2 mismatch at 0.5 pF is 1.05 mV at three sigma.
     - k = 2, C1 = C2 = 1.0 pF, separate budget lines.
     - The caparray rows of the primitives measure C1 against C2 of the
       1.0 pF array (section 4), and the hand model carries the mismatch and
       the overshoot at every corner. Not written yet: the conversion bench at
       -40 C and 85 C.
   * - DR-11
     - medium
     - CI time. About 170 transistors give about 2.5 s a conversion, and a
       mirror fault over seven corners and 30 samples takes CI to 69 to 73
       minutes on 2 cores.
     - 2.5 s a conversion in the budget, the mirror fault aimed at a
       seven-corner project row, and the real cost measured on the first
       stage layout.
     - Not written yet: the stage layout's CI wall time. The primitives'
       whole run takes about 15 s (section 4).
   * - DR-12
     - low
     - The sub-ADC strobe 0.3 ns after the sampling instant takes 11 mV of
       the 25 mV redundancy at 19.4 MHz, and no bench drives a sine through
       the stage.
     - Comparator offset sigma of 4 mV or less.
     - Not written yet: a near-Nyquist sine bench through the stage
       (``make dynamic``, outside CI).
   * - DR-13
     - low
     - The long-channel PMOS threshold is 0.31 V to 0.41 V, so the pair's
       tail keeps only about 0.1 V at ss and -40 C.
     - Threshold corrected, ss_cold checked first.
     - Not written yet: a schematic-level ``signoff sim`` at ss_cold.
   * - DR-14
     - low
     - The sampled noise was written kT/Ctot.
     - Corrected to sqrt(kT Ctot)/(C1 + C2).
     - ``tests/test_model.py`` (sampled noise and capacitor sizing worked by
       hand).

The faults of the bootstrap capacitor cut to a quarter, of a C2 finger
removed and of the detector gate opened were worked through in that review and
held. None of them is planted yet.

2. Second review of the plan
============================

A second reading of the plan and the specification raised three cases. They
were checked here by calculation and with the hand model, because the stage
has no schematic yet. Each held for the plan. In the hand model the plan's
trim reaches a half-range of 0.89 mV against 2.72 mV needed (case 1), and the
output mirror's pole lies 1.64 times above the loop bandwidth at the trip
current, against 3 (case 3), as ``doc/zcbc_stage.rst`` gives. Each stands as a row under ``unbuilt:`` in
``signoff/pending`` until the stage and its benches are built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Case
     - Finding
     - Rule for the stage
     - State
   * - 1
     - The detector ends the transfer at its own trip point, so a trim of the
       control-block null alone moves the output by
       (delta/beta)(1 - exp(-td/tau)). At td = 0.2 ns and tau = 0.98 ns that
       is 0.18 of delta/beta, which gives a 2.3 mV range instead of 12.8 mV.
     - The trim shifts the detector reference and the control-block reference
       together, and delta between them stays fixed and small.
     - Fixed. VREFT enters both pair inputs of candidate C through a
       capacitor divider, and the output moved -0.36 mV to -0.38 mV a mV of
       VREFT (the study's ``make offsets``); with the trim, each code moves
       the output by a ratio-defined step (stage datasheet, section 9).
   * - 2
     - A calibration table keyed by corner loads a fresh code at each
       temperature, so the drift of a die calibrated cold and then warmed is
       never tested, and 0.6 mV of drift breaks the 2 mV limit.
     - Codes are keyed by process and mismatch seed, found at one temperature
       and used at every temperature of that process.
     - Fixed. The conversion bench applies the trim code of its process and
       seed found at the other end of the range, from the table that ``make
       trim-codes`` writes (the pairing rule is tested in
       ``tests/test_trim.py``).
   * - 3
     - The loop bandwidth G beta / C_out is 3.5 mA/V x 0.465 / 1.6 pF =
       1,020 Mrad/s (160 MHz). The plan's 160 Mrad/s had the wrong unit, so
       its three-times rule for the mirror poles was too low by 2 pi.
     - Both mirror poles at or above 3,060 Mrad/s down to the trip current,
       the standing bias in the power budget, and MI with its sink changing
       by less than 1.5 uA over the output range.
     - Still open: candidate C's fine loop has about 55 degrees at its end
       state, and the ring left at the end of the window is part of the
       spread row (``zcbc_stage:spec:residue_spread``).

3. Independent review of the changes
====================================

The three rules above change the plan, so the changed plan was given, with the
specification and nothing else, to one reviewer who worked concrete cases by
hand and with short ngspice runs on the kit's models outside the repository
(the decks were not kept). The device sizes in those runs were the reviewer's
own, since the plan gives none. The faults found are listed in the table.
Each is open until the stage is designed, and stands under ``unbuilt:`` in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - No.
     - Failing case
     - Suggested fix
     - State
   * - R-1
     - Headroom. A cascoded MI at 49 uA loses 7.2 uA (ss, -40 C) to 10.6 uA
       (ff, -40 C) as VOUT goes from 0.3 V to 0.95 V. The stack needs about
       0.45 V and has 0.25 V, so the 1.5 uA rule cannot be met this way.
     - Buffer MI's gate so that MI can be one long device, and repeat the
       sweep as its acceptance test.
     - Taken up by candidate C: its cascoded fine source and sink change by
       about 0.7 uA over VOUT 0.3 V to 0.9 V (study runs), part of the spread
       row (``zcbc_stage:spec:residue_spread``).
   * - R-2
     - With delta fixed at 2 mV at VX the net current at the trip is 6.0 uA
       at 85 C and 8.5 uA at -40 C. A sink that draws 7 uA more than MI at
       85 C stops every trip, and the random three-sigma gap between MI and
       its sink is about 6.6 uA. Auto-zero cannot remove it, because the
       standing bias is off in PHI1.
     - Set the sink from MI with a current copier in PHI1 and tighten the
       bound to 0.5 uA.
     - Fixed in candidate C: the sink is copied from the fine source in
       PHI1, and the copy settles to about 0.1 uA.
   * - R-3
     - With MI off after the trip, a 42 uA sink drains VOUT at 26 mV/ns,
       about 190 mV from the earliest trip to the end of PHI2.
     - Cut the sink on the same detector edge (10 ps of skew costs 0.26 mV).
     - Does not arise in candidate C, whose fine loop settles with the sink
       on and is never cut at a trip.
   * - R-4
     - At 21 uA, M32 gives 0.36 mS to 0.43 mS, not 0.46 mS, and the loop
       reaches 1,370 Mrad/s at ff and -40 C. With a 150 fF gate node the pole
       ratio is 2.37 to 2.80 instead of 3, and the overshoot term grows to
       1.4 mV to 2.0 mV against 0.8 mV.
     - Keep the gate node at 118 fF or less or run M32 at about 30 uA, apply
       the rule at every corner, and carry the real overshoot into the
       budget.
     - As case 3 of the second review: still open in the spread row.
   * - R-5
     - Referred to VX the trim shift is (Vtap - VCM) Cs/Cc, and Cpar cancels.
       Sizing Cs from the changed plan's formula gives a 1.1 mV to 1.3 mV
       step, which fails the trim_step row.
     - Size Cs from the corrected relation.
     - Open until the trim is drawn (``unbuilt:trim_bench``); the divider
       of candidate C is Cr = Cc/8 at both pair inputs.
   * - R-6
     - Calibrating at one temperature leaves 0.57 mV under the 2 mV limit for
       drift, against 0.6 mV to 0.8 mV of drift (overshoot 0.33 mV at ss).
       Mismatch runs only at tt and 27 C, so drift with mismatch is never
       run.
     - A drift line in the offset budget, and the worst seeds rerun at ss and
       85 C in ``make mc``.
     - The pairing rule runs in the conversion bench; the drift of
       candidate C at a fixed VREFT is 0.60 mV (tt), 1.69 mV (ff) and
       12.6 mV (ss), so the drift line holds in no process. The
       worst seeds at ss and ff are not rerun yet (``unbuilt:mismatch_characterisation``).
   * - R-7
     - At ff and 85 C the transfer term is 82 uV, and M32, MI and the sink
       add 18 % noise current, for 116 uV in all. The 150 uV limit holds,
       the 115 uV target does not, and the noise method has no source for
       the sink.
     - Give the sink and the standing bias trnoise sources of their own.
     - Open (``unbuilt:noise_bench``).
   * - R-8
     - With the warm-up conversions counted, one CI run is about 110 core
       minutes, 55 minutes on 2 cores, so a netlist 10 % slower breaks the
       60-minute limit.
     - Plan for 4 cores or a lighter trim bench.
     - Open (``unbuilt:ci_time_budget``).

The reviewer found that these held: phase margin of 56 degrees with both
poles at three times the loop bandwidth, the latest trip (ss, 85 C) at 7.9 ns
inside the 10.7 ns window, the PHI2I preset leaving VX between 0.16 V and
0.48 V, 0.8 % three-sigma mismatch between the two injection paths, the trim
range, and the worst power of 478 uW with these fixes against 500 uW.

4. Review of the changed plan
=============================

The plan was changed after the second reading and the project's own findings
R-1 to R-8, and the changed sections were reviewed again by one reviewer with
only the specification and the plan, who checked numbers with short runs on
the kit's models (not kept in the project). The findings are summarised in the
table in the project's words. SR rows came from the second reading, CR rows
from the reviewer of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 27 25

   * - ID
     - Severity
     - Finding
     - Change to the plan
     - Covered by
   * - SR-1
     - high
     - The detector ends the transfer at its own trip, so a trim of the
       control block's null alone reaches the output only through the part
       of the overshoot that it changes, 0.16 mV a step and 2.3 mV of range.
     - The trim moves VREFT, the one reference of the control block and the
       detector.
     - The study's ``make offsets`` measured the output against VREFT:
       -0.36 mV to -0.38 mV a mV for candidate C at six corners (-0.30 at
       ss -40 C) and -0.29 for candidate A, with no term of the detector's
       delay (stage datasheet, section 8.3). The trim bench now measures
       every code's output at every corner (section 9).
   * - SR-2
     - high
     - A code found at each temperature hides the drift of a die that is
       calibrated at one temperature and then runs at another.
     - Codes are keyed by process, temperature and seed, and each end of
       the temperature range runs with the code found at the other end.
     - The pairing rule of the code lookup, ``tests/test_trim.py``;
       the residue row at the cold and hot corners.
   * - SR-3
     - high
     - The loop bandwidth G beta / C_out is 1,020 Mrad/s, so the
       mirror-pole rule was 2 pi too low, and the standing bias it implied
       moves the current at the trip with the output.
     - Figure corrected; the pole rule is applied at the kit's gm and gate
       capacitance where the transfer ends.
     - The chosen candidate C settles on its fine loop with about
       55 degrees of phase margin at the frozen end state (study runs); the
       pole ratio is not yet a figure of a bench. The spread that is left
       at the end of the window is partly a ring of that loop.
   * - SR-4
     - high
     - A source that carries the 320 uA slew at 0.25 V has a 0.68 pF gate,
       five times the 150 fF that the hand model assumed.
     - The slew is carried at 0.5 V or more by a 16/0.5 um source, or by a
       coarse source beside a narrow fine one.
     - Candidate A's 20/0.5 um source has a 230 fF gate node and carries
       14 uA to 15 uA when its detector fires; candidate C carries the slew
       on a fixed coarse source beside a fine source of 2/0.13 um x6 (stage
       datasheet, section 8.2).
   * - CR-1
     - high
     - A detector needs an overdrive before its output moves, so at a slow
       ramp the overshoot is 12 mV to 22 mV at the output and drifts by
       1.4 mV to 2.9 mV over temperature.
     - The overshoot is measured against the slope first, and candidate C
       ends the transfer on a settled fine loop that the detector does not
       touch.
     - ``benches/detector.sp`` at the seven corners (stage datasheet,
       section 8.1): no design meets 0.5 mV of drift at 7 mV/ns, and
       candidate C, which the detector does not end, was chosen.
   * - CR-2
     - high
     - Near the trip the output mirror runs in moderate inversion (Id/gm
       about 80 mV), so the lag term is about 24 uA and the pole about equal
       to the loop bandwidth.
     - Relations written with the kit's Id/gm; the pole bound is 2 where the
       transfer ends.
     - The hand model takes the measured Id/gm (60.9 mV at 6.9 uA) and
       node (260 fF); ``tests/test_model_study.py`` compares it with
       candidate A and lists its two misses.
   * - CR-3
     - medium
     - The capacitor mismatch line took 0.3 V as the largest
       \|Vin - D Vref\|; it is 0.45 V just past a threshold, 0.78 mV.
     - Budget rewritten with 0.78 mV.
     - The conversion bench's points just past each threshold; the residue
       row at 30 samples.
   * - CR-4
     - medium
     - A code found at 27 C does not model a die powered up cold and run
       hot.
     - As SR-2.
     - As SR-2.
   * - CR-5
     - low
     - At 1.8 s a conversion the CI cuts leave 85 core minutes against the
       80 targeted.
     - Cuts start at 1.6 s a conversion; options relaxed only where a
       one-corner comparison shows no change above 0.05 mV.
     - One conversion costs 3.2 core-seconds for candidate C (stage
       datasheet, section 8.4) and 5.4 with the trim's selector (section
       9.5), above the 1.6 s that starts the cuts. A maximum time step of
       100 ps in place of 50 ps saved 33 % but moved two points by 0.09 mV
       and 0.10 mV at tt, so it was not taken. ``.ci/run`` took 49.9 minutes
       on two cores with the trim bench added (clean clone at f474324, other
       runs on the machine's other cores) and 35.4 minutes on two cores with
       nothing else running (clean clone at ec42daa).

5. Review of the charge-transfer study's plan
=============================================

The study changed the plan for the charge-transfer core: an NMOS pair with
AC-held inputs, VREFT through a capacitor divider at both inputs, candidate C
with a cascoded fine source, a sink copied on an isolated node, a fixed coarse
source cut by its own detector, and bootstrapped VCM switches. The changed
plan, with the specification's limits and nothing else, was given to one
reviewer, who worked the cases by hand and with short runs on the kit's
models outside the project (the decks were not kept). The reviewer's sizes
for parts the plan did not give, and the figures of a macro-model of the
loop, are estimates. The findings are given in the table, with what the
project did about each.

.. list-table::
   :header-rows: 1
   :widths: 7 7 40 24 22

   * - ID
     - Severity
     - Failing case
     - Suggested fix
     - State
   * - R2-1
     - high
     - The fine loop cannot settle to 0.05 mV in 10.0 ns. Its time constant
       is 1.39 ns at tt (1.64 ns at ss and 85 C), so settling from 8 mV at
       VX takes 7.0 ns, after about 5.7 ns of slew for a 0.9 V output: about
       12.7 ns in all.
     - A loop about 2.5 times faster, which needs R2-2 first; a shorter
       coarse phase, or a settling line in the budget.
     - Open: ``zcbc_stage:spec:transfer_end/schematic`` (10.44 ns to
       10.54 ns measured in the study, 10.41 ns to 10.52 ns with the trim).
   * - R2-2
     - high
     - The pole of the output diode's node lies close to the loop's
       crossover: 32 to 38 degrees of lag at the standing 5.3 uA, 46 to
       54 degrees at half that, so the margin is 36 to 52 degrees.
     - More standing current in the diode, less capacitance at DX.
     - Open: the ring it leaves is part of the spread row. With the trim, at
       ss and -40 C the loop rings about 5.7 mV either side of its end value
       at VX with a 5.5 ns period and has not decayed by the end of the
       window (stage datasheet, section 9.4).
   * - R2-3
     - high
     - The fine loop pulls down at most I_sink/gm, 5.2 mV to 9.1 mV at VX,
       while the coarse detector's delay (0.62 ns to 1.28 ns at 54 mV/ns)
       lets VX overshoot past the null when the anticipation is short, most
       at ss and -40 C.
     - State the anticipation at VX (at least 0.11 V plus margin) and raise
       the sink.
     - Open: ss -40 C does not settle
       (``zcbc_stage:spec:residue_error/schematic``); with the trim, seed 0
       of ss -40 C reaches the null at Vin = VCM (trim bench, code 7), and
       the conversion bench's points ring (R2-2).
   * - R2-4
     - medium
     - The output conductance of the fine source and the sink over VOUT
       0.3 V to 0.9 V gives 0.38 mV to 0.64 mV at the output, against the
       0.3 mV line; the cascode bias windows of the corners do not overlap
       for a 0.95 V output.
     - Longer fine source, regulated cascodes, tracking cascode biases.
     - Open: part of ``zcbc_stage:spec:residue_spread/schematic``.
   * - R2-5
     - medium
     - The static terms alone drift 0.40 mV to 0.45 mV at a 0.9 V output
       (0.68 mV with 30 ps of copy skew), before any settling error.
     - Settle first (R2-1, R2-3), then lower the current offsets and
       bootstrap the top-plate dummy.
     - Open: the drift at a fixed VREFT is 0.60 mV (tt), 1.69 mV (ff) and
       12.58 mV (ss), stage datasheet section 8.3; at a kept trim code the
       worst seed drifts 3.6 mV (tt) and 3.9 mV (ff) between -40 C and 85 C
       (section 9.4).
   * - R2-6
     - medium
     - The copy switch's dummy is not timed: switched 30 ps early it moves
       the copied current by 1.5 uA to 3.0 uA (1.1 mV to 2.1 mV).
     - Drive the dummy from the complement of the same delayed edge, 20 ps
       to 40 ps after the switch.
     - Open: to be taken with the stage's clock buffers
       (``unbuilt:stage_schematic``).
   * - R2-7
     - high
     - With 30 samples the largest error reaches 3.60 mV; the M32 to fine
       source ratio spreads 7.4 % (sigma), so the loop transconductance
       ranges 3.1 mA/V to 4.9 mA/V at three sigma, and the budget has no
       settling line.
     - Fix R2-1 and R2-2, add a settling line, lower the mirror's
       sensitivity.
     - Open: ``zcbc_stage:spec:residue_error/schematic``.
   * - R2-8
     - medium
     - 500 uW is not shown: the core draws 302 uW to 339 uW, and the rest of
       the stage is estimated at 134 uW to 182 uW.
     - Size the trim string and the comparator references; budget the
       detector current.
     - Open: ``zcbc_stage:spec:power/schematic``.
   * - R2-9
     - low
     - The pair's tail and the pair keep only 7 mV to 8 mV above saturation
       at ss -40 C and ff 85 C with the reviewer's bias.
     - Replica biases that keep 50 mV over every corner.
     - Open: not measured yet on the stage's own bias.
   * - R2-10
     - low
     - The boosted node reaches 1.60 V to 1.72 V, so a booster device with
       its gate at 0 V and a terminal there would see more than 1.65 V.
     - A series protection NMOS in each discharge path.
     - Checked: no booster device has that connection (the discharge path
       already has its NMOS with the gate at VDD), and the conversion bench's
       stress figure, over every pair of the booster's boosted nodes, is
       1.32 V to 1.33 V.
   * - R2-11
     - low
     - Start-up is not tested: the benches start from an operating point
       with two warm-up conversions.
     - A power-up test from all nodes at zero.
     - Open: ``unbuilt:startup_bench``.
   * - R2-12
     - low
     - The VREFT range and step are not stated: 0.5 mV at the output needs
       a VREFT step of 1.35 mV or less, and +/-5 mV needs +/-13.5 mV.
     - State them against the trim rows.
     - Answered by the trim (stage datasheet, section 9): about 10.3 mV a
       code at W through Cr/Cc = 1/47, 0.64 mV at the output, and 15 steps
       of range. The two figures of the finding cannot both hold with 16
       codes; the range was given the priority.
   * - R2-13
     - low
     - The plan's figures are not consistent (7 uA x 6 is not 32 uA), the
       nodes of the loop transconductance and of the anticipation are not
       given, and a 64 um cascode exceeds the kit's 10 um a finger.
     - Correct the numbers.
     - Partly fixed: no finger over 10 um (commit b6c30fe); the standing
       current is 5.3 uA in the diode and 32 uA in the fine source.

The reviewer found that these held: the copy settles from any previous
residue to within 0.1 nA; copy injection with a dummy switched at the same
instant is 0.09 mV to 0.30 mV, with a mismatch sigma of 0.04 mV; VX never
forward-biases a junction at the start of PHI2; beta, the capacitor values
and the loop transconductance agree with the plan; the coarse source stays
saturated at 200 uA.

6. Primitive figures that bear on the review
============================================

The primitives' sign-off run (``signoff run signoff/primitives.toml`` at commit
9627d8d, extracted netlists with wire resistance) gives
the figures in the table. They describe the library cells, not the stage's
own devices.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Figure
     - Cell
     - Value
     - Limit
   * - Ratio error with mismatch, three sigma of 30 samples
     - mirror_l (PMOS 1:2, 4/1 um units)
     - 2.43 %
     - within +/-5 %
   * - Early voltage at VCM, worst corner (ff_cold)
     - mirror_l
     - 14.7 V
     - at least 4 V
   * - Input offset with mismatch, three sigma of 30 samples
     - pair_l (PMOS ABBA, 4 units of 5/0.5 um a side)
     - 3.04 mV
     - within +/-5 mV
   * - C1 over C2 error from the wiring, worst corner
     - caparray_l (C1 = C2 = 1.0 pF)
     - 4e-9 %
     - within +/-0.01 %
   * - C1 over C2 error with mismatch, three sigma of 30 samples
     - caparray_l
     - 0.172 % (0.52 mV at the output)
     - 0.165 % (the 0.5 mV budget line), a stretch row, missed

The last row bears on DR-10. The kit's mismatch model gives 0.166 % at three
sigma by hand for 20 units of 50 fF a side, so the 0.5 mV line of the budget
cannot be met at 1.0 pF. The excess of 0.02 mV is carried into the hand
model's budget, whose total of 1.43 mV leaves room for it under 2 mV.

7. Review of the trim change
============================

The trim moved away from the plan in two ways: the pair's reference node W
takes the trim tap while the block auto-zeroes and VCM during the transfer
(the plan has them the other way round), and Cr became a small part of Cc so
that a resistor string with a 10 mV tap step sets the code step. The change
was written up with its figures, and the write-up and the specification's
limits, and nothing else, were given to one reviewer. By its report, the
reviewer simulated the W path alone (the string, the selector, both W switches, Cr and a pair
input with an assumed swing) on the kit's models, outside the project, with
its decks kept in a scratch folder that the project does not keep. The
untrimmed offsets came from the study's figures before the change, so the
reviewer's residue figures are estimates.

The reviewed write-up had Cr = Cc/62 and taps from 703 mV to 859 mV. After
the review the project widened the step for the mismatch spread that the trim
bench showed (Cr = Cc/47, taps from 662 mV to 817 mV), added a capacitor with a
series resistor on the pair's input node for the fine loop's settling, and
widened the VCM switch (T-8). The step and the switch are sizing changes
inside the reviewed arrangement; the capacitor and resistor on the input node
are an addition to it. None of the three was reviewed again. The findings are
given in the table with the state of each.

.. list-table::
   :header-rows: 1
   :widths: 7 9 42 42

   * - Finding
     - Severity
     - Case and figures
     - State
   * - T-1
     - high
     - Drift of the offset at a kept code: the study's nulling shifts move by
       4.5 mV (ff) and 1.6 mV (tt) of VREFT between -40 C and 85 C, 1.65 mV
       and 0.59 mV at the output, and tt 85 C and ff 85 C already missed
       2 mV with an ideal null.
     - Measured on the new network by ``make trim-codes`` (drift report) and
       the residue row; the figures are in the stage datasheet, section 9.
   * - T-2
     - medium
     - W does not settle before PHI1E falls: 3.2 ns to 3.7 ns at tt and up to
       4.8 ns at ss -40 C through the four-level tree, leaving W 1.8 mV to
       9.9 mV short of its tap (up to 0.46 mV at the output).
     - Open. The shortfall is part of every code's offset, so the trim takes
       it out at the calibration temperature; its change with temperature is
       in the drift. A one-level selector is the suggested fix.
   * - T-3
     - medium
     - TRIM edges 1.9 ns before PHI1E falls kick W by 10 mV to 12 mV; below
       0.04 mV when the code changes in PHI2.
     - Fixed in the bench: the trim bench changes the code at the start of
       PHI2 of the conversion before, as a register clocked by PHI2 would.
       The calibration logic must keep that timing (datasheet, section 9).
   * - T-4
     - medium
     - W returns 3.9 fC to 8.4 fC a conversion into VCM, 0.15 uA to 0.34 uA;
       behind 25 kOhm VCM would move 0.3 mV a code.
     - Open. The benches drive VCM from an ideal source; the datasheet gives
       the current into VCM, and the source resistance that VCM may have is
       not derived yet.
   * - T-5
     - medium
     - The taps follow VDD: with VCM = VDD/2, W - VCM moves 0.150 V a volt
       of VDD, +/-0.42 mV at the output for +/-5 %; 0.647 V/V if VCM does
       not follow VDD.
     - Open. The specification has no supply corner; stated in the
       datasheet.
   * - T-6
     - medium
     - Reset code, start of calibration and noise: one conversion a code
       sees up to 0.3 mV rms at the noise limit, above half a step.
     - Open, for the calibration logic, which is not part of the stage. The
       trim bench is noise-free.
   * - T-7
     - medium
     - ss -40 C gave an offset above every code and so code 0, which the
       pairing rule then applies at ss 85 C.
     - The VCM switch of T-8 and the input network brought ss -40 C inside
       the range at seed 0; the codes at an end of the range are listed in
       ``signoff/pending`` with their seeds.
   * - T-8
     - low
     - The 1/1 um VCM switch has 33 kOhm at ss -40 C.
     - Fixed: 2/4 um.
   * - T-9
     - low
     - The string takes 18.4 uW to 20.4 uW against a 15 uW line for both
       strings.
     - Accepted; the power line of the plan is exceeded by this string and
       the threshold string is not built (datasheet, section 9).
