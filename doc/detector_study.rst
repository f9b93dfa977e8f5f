.. ===========================================================================
.. detector_study.rst             Detector study of the ZCBC stage
.. ===========================================================================

==============
Detector study
==============

1. Designs
==========

The DZCD ends the charge transfer, and its delay on the slow ramp near the
trip sets the overshoot at VX (the plan, section 3.4, effect 1). Four designs
were built in ``schematic/dzcd.spice``, each as one subcircuit with the
detector interface of the study (``dzcd_NAME VDD VSS VX W PHI1E PHI2I IBIAS
OFF``) and only sg13_lv_nmos, sg13_lv_pmos and cap_cmim inside. Every design
couples VX and W onto its input node through Cc and Cr, stores its own offset
on that node while PHI1E is high (input offset storage, the plan, section
3.2), clears OFF in PHI2I and holds OFF high from the trip to the next PHI2I.
The 10 uA of IBIAS flows into an NMOS diode of ten 1/1 um units, so a unit of
the same size carries 1 uA.

The parts that all four designs share are given in the table.

==========  ==========  =========  ==  =======================================
Device      Type        W/L (um)   m   Function
==========  ==========  =========  ==  =======================================
XCC         cap_cmim    5.72/5.72  1   Cc from VX, 50.0 fF (one caparray unit)
XCR         cap_cmim    1.99/1.99  1   Cr from W, 6.26 fF (Cc/8 within 0.2 %)
XMB1        nmos        1/1        10  IBIAS diode
XMC1, XMC3  pmos        0.6/0.13   1   local inverters of PHI1E and PHI2I
XMC2, XMC4  nmos        0.3/0.13   1
XMA1, XMA2  nmos, pmos  0.15/0.13  1   auto-zero switch of the input stage
XMO1        pmos        1/0.13     1   output inverter driving OFF
XMO2        nmos        0.5/0.13   1
==========  ==========  =========  ==  =======================================

1.1 Dynamic detector (dzcd_dyn)
-------------------------------

This is the plan's DZCD. In PHI1E the input device M1 is diode-connected and
carries 1 uA from a PMOS mirror, so its gate stores the voltage at which it
sinks 1 uA with VX at VCM. The mirror is switched off outside PHI1E, so the
detector draws no static current in PHI2. PHI2I precharges VP to VDD, M1
discharges it as VX rises, and VP drives OFF through an inverter. VP is
separated from M1 in PHI1E, so OFF stays high through the auto-zero, and a
weak NMOS on VP, gated by OFF, holds VP low after the trip. The devices are
given in the table.

==========  ==========  ========  =  ==================================
Device      Type        W/L (um)  m  Function
==========  ==========  ========  =  ==================================
XM1         nmos        1/0.13    1  input device, discharges VP
XMB2        nmos        1/1       1  1 uA branch
XMB3        nmos        0.3/0.13  1  enables the branch in PHI1E
XMB4, XMB6  pmos        1/1       2  mirror, 1 uA into M1 in PHI1E
XMB5        pmos        0.3/0.13  1  holds the mirror off outside PHI1E
XMV1, XMV2  nmos, pmos  0.5/0.13  1  join VP to M1 outside PHI1E
XMP         pmos        0.5/0.13  1  VP precharge in PHI2I
XMK         nmos        0.15/0.5  1  holds VP low while OFF is high
==========  ==========  ========  =  ==================================

1.2 Inverter chain (dzcd_inv4)
------------------------------

This is the chain of four inverters of the changed plan (NMOS 1/0.13 um, PMOS
2/0.13 um). The first inverter is AC-coupled and shorted from input to output
in PHI1E, and the other three follow it directly, so every stage sits at its
switching point during the auto-zero. The fourth output pulls down the set
node of a latch that PHI2I clears, and the latch drives OFF. The devices
besides those of the common table are given in the table.

============  ==========  ========  =  =====================================
Device        Type        W/L (um)  m  Function
============  ==========  ========  =  =====================================
XM1N to XM4N  nmos        1/0.13    1  inverters
XM1P to XM4P  pmos        2/0.13    1
XML1          nmos        1/0.13    1  sets the latch from the fourth output
XML2          pmos        0.5/0.13  1  clears the latch in PHI2I
XML3, XML4    pmos, nmos  0.15/0.5  1  latch feedback from OFF
============  ==========  ========  =  =====================================

The chain draws 47 uW to 161 uW over the corners, because each inverter
carries its crowbar current during the auto-zero, so it does not meet the 20
uW budget. It is kept as the reference for the plan's figure.

1.3 Starved inverter chain (dzcd_inv4s)
---------------------------------------

This is the same chain with a 4 uA NMOS tail (XM1T to XM4T, 1/1 um, m = 4)
under each inverter, which brings it within the budget. Nothing else is
changed.

1.4 Preamplified dynamic detector (dzcd_pre)
--------------------------------------------

Two shunt-loaded inverter preamplifiers drive a dynamic stage like that of
``dzcd_dyn``, with a 0.15/0.13 um input device (XM3) that stores its offset at
2 uA. Each preamplifier is four amplifier units (NMOS 0.15/0.13 um, PMOS
0.3/0.13 um) loaded by one unit of the same size with its gates on its drains,
and each is AC-coupled and auto-zeroed on its own. The tail of each
preamplifier is placed on the side that conducts while VX is far below VCM:
from VDD for the first stage, whose input is then low, and to VSS for the
second. The shunt load then holds each output near its balance during the 0.3
V step (the first output moves 0.14 V at tt), and the stage settles within
about 0.5 ns of the end of the 100 mV/ns approach. Near the crossing at tt and
2 mV/ns the first stage has a gain of about 1.7 and the second about 2.2, and
the coupling into XM3 loses almost half, so the input of the dynamic stage
moves about 1.2 times as fast as VX. The devices besides those of the common
table are given in the table.

============  ==========  ===================  =  ================================================
Device        Type        W/L (um)             m  Function
============  ==========  ===================  =  ================================================
XMB2          nmos        1/1                  1  1 uA into the PMOS bias diode
XMB3          pmos        1/1                  1  PMOS bias diode
XM1N, XM1P    nmos, pmos  0.15/0.13, 0.3/0.13  4  first preamplifier
XM1LN, XM1LP  nmos, pmos  0.15/0.13, 0.3/0.13  1  its shunt load
XM1T          pmos        1/1                  5  5 uA tail from VDD
XC2, XC3      cap_cmim    2.6/2.6              1  coupling to the next stage, 10.6 fF
XM2N, XM2P    nmos, pmos  0.15/0.13, 0.3/0.13  4  second preamplifier
XM2LN, XM2LP  nmos, pmos  0.15/0.13, 0.3/0.13  1  its shunt load
XM2T          nmos        1/1                  4  4 uA tail to VSS
XMA3 to XMA6  nmos, pmos  0.15/0.13            1  auto-zero switches of the later stages
XM3           nmos        0.15/0.13            1  dynamic input device, discharges VP
XMS1 to XMS3  pmos, nmos  0.3/0.13             1  source gate to the bias in PHI1E, to VDD outside
XMS4          pmos        1/1                  2  2 uA into XM3 in PHI1E
XMV1, XMV2    nmos, pmos  0.5/0.13             1  join VP to XM3 outside PHI1E
XMP           pmos        0.5/0.13             1  VP precharge in PHI2I
XMK           nmos        0.15/0.5             1  holds VP low while OFF is high
============  ==========  ===================  =  ================================================

The design came out of exploration runs of the same bench that are not kept.
Chains of three to five inverters starved from VSS, with and without shunt
loads, came 2.8 ns to 4.6 ns late at 2 mV/ns at tt, because a stage whose tail
sits on the side that must pull its output back recovers from the 0.3 V step
only at its tail current. With the tails placed as above and a 1 um input
device in the dynamic stage, the drift at 2 mV/ns at tt fell from the 1.5 mV
of ``dzcd_dyn`` to 0.4 mV, and a 0.15 um device brought it below 0.1 mV. The
other sizes (1 uA to 4 uA in the dynamic stage, three to five amplifier units
a load unit) were chosen in the same runs for the least drift at 2 mV/ns and 7
mV/ns.

At ss and -40 C both tails lose their headroom (35 mV and 41 mV across them in
PHI1E), so the stages run below their set currents, 8.2 uA in all against 13.2
uA at tt. The design still trips at every slope there.

2. Testbench
============

``benches/detector.sp`` drives VX from an ideal source, holds W at VCM, feeds
each design's IBIAS from a 10 uA source and loads each OFF with 10 fF. Every
design has its own supply source. VX sits at VCM while PHI1E is high, steps to
VCM - 0.3 V at 12.5 ns, rises at 100 mV/ns to VCM - max(2 mV, slope x 2 ns),
and then crosses VCM at the slope under test, which it keeps up to VCM + 0.3 V
or to the end of PHI2 (24.7 ns). Two periods are run and the second is
measured, so the auto-zero starts from a tripped detector. The deck runs the
slopes 1, 2, 5, 7, 10, 20, 50 and 100 mV/ns in turn by ``alterparam``.

The figures that the deck prints for each design are given in the table.

=========================  ==================================================
Figure                     Definition
=========================  ==================================================
``NAME_s<slope>_mv``       VX where OFF rises through VDD/2, minus VCM (mV)
``NAME_s<slope>_ns``       time from VX crossing VCM to OFF crossing VDD/2 (ns)
``NAME_s<slope>_low_v``    largest OFF from 1 ns into PHI2I until VX is 30 mV below VCM (V)
``NAME_s<slope>_held_v``   least OFF from 0.5 ns after the trip through the next PHI1E (V)
``NAME_uw``                average supply power over the second period at 2 mV/ns (uW)
=========================  ==================================================

The trip is looked for only up to the end of PHI2. A design that has not
tripped by then gets no figure at that slope; the bench lists that measure as
one that may fail, so the other figures of the run still count. The deck's arithmetic and its failure cases are checked on
behavioural detectors of known trip, delay and power in
``tests/test_detector_bench.py``.

The figures of sections 3 to 5 come from one run of the bench at each of the
seven corners (ngspice 45, one thread), first by hand with the corner header
that signoff writes and the designs included, then as ``signoff sim
signoff/zcbc_stage.toml detector`` at commit 7b64b94, which gave the same
figures (for example 2.015 mV for ``dzcd_dyn`` at 2 mV/ns and tt, 3.713 mV at
ss and 85 C and 0.863 mV at ff and -40 C). One run of all
four designs at one corner costs 52 core seconds at tt (ngspice user and
system time). A run with a step of 5 ps in place of 20 ps, and one with
``reltol=1e-4``, moved no overshoot by more than 0.02 mV up to 10 mV/ns and
0.09 mV above.

Every design except ``dzcd_inv4s`` trips at every slope and corner. No design
trips during the 0.3 V step or PHI2I: the largest ``low_v`` is 5 mV, and the
least ``held_v`` is 1.19 V, so OFF stays high through the next auto-zero. The
same holds in the ten mismatch samples of section 6. ``dzcd_inv4s`` does not
trip at 1 mV/ns at any corner, because VX reaches only VCM + 7.2 mV by the end
of PHI2.

3. Overshoot and delay against slope
====================================

The overshoot at VX is the slope times the delay whenever the trip falls on
the slow part of the ramp. A negative figure is a trip ahead of the crossing.
The output moves by the overshoot over beta (0.465 at tt), so 7 mV at VX is 15
mV at the output.

3.1 dzcd_dyn
------------

The overshoot of ``dzcd_dyn`` in mV is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1         0.96      1.37     0.61      0.38    -0.14      3.24     1.82
2         2.02      2.82     1.32      0.86    -0.17      6.42     3.71
5         5.71      7.66     3.99      2.92     0.27     15.65     9.73
7         8.53     11.16     6.17      4.74     1.00     21.50    13.92
10       13.16     16.66     9.92      7.99     2.70     29.78    20.34
20       30.13     35.41    24.93     21.61    12.27     53.66    41.47
50       76.46     81.89    70.75     63.34    51.93    102.94    92.66
100     128.71    132.04   125.32    111.95   104.69    152.54   148.12
=====  =======  ========  =======  ========  =======  ========  =======

Its delay in ns is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1         0.96      1.37     0.61      0.38    -0.14      3.24     1.82
2         1.01      1.41     0.66      0.43    -0.09      3.21     1.86
5         1.14      1.53     0.80      0.58     0.05      3.13     1.95
7         1.22      1.59     0.88      0.68     0.14      3.07     1.99
10        1.32      1.67     0.99      0.80     0.27      2.98     2.03
20        1.51      1.77     1.25      1.08     0.61      2.68     2.07
50        1.53      1.64     1.42      1.27     1.04      2.06     1.85
100       1.29      1.32     1.25      1.12     1.05      1.53     1.48
=====  =======  ========  =======  ========  =======  ========  =======

The precharge of VP lifts the gate of M1 through its gate-drain capacitance
(by about 10 mV at tt), so M1 starts to discharge VP before VX reaches VCM,
and OFF rises when VP reaches the threshold of the output inverter. The delay
at 2 mV/ns falls by 0.5 ns to 1.4 ns from -40 C to 85 C.

3.2 dzcd_inv4
-------------

The overshoot of ``dzcd_inv4`` in mV is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1         2.37      2.69     2.16      2.15     1.84      3.75     2.77
2         3.63      4.12     3.29      3.20     2.70      5.75     4.29
5         6.64      7.47     6.06      5.73     4.88     10.47     7.92
7         8.33      9.34     7.63      7.16     6.12     13.07     9.97
10       10.61     11.87     9.76      9.08     7.82     16.56    12.74
20       17.07     18.96    15.84     14.52    12.72     26.43    20.61
50       32.59     36.02    30.52     27.55    24.43     50.22    39.68
100      53.96     59.33    50.74     45.13    40.83     82.42    65.78
=====  =======  ========  =======  ========  =======  ========  =======

Its delay in ns is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1         2.37      2.69     2.16      2.15     1.84      3.75     2.77
2         1.81      2.06     1.65      1.60     1.35      2.87     2.15
5         1.33      1.49     1.21      1.15     0.97      2.09     1.58
7         1.19      1.33     1.09      1.02     0.87      1.87     1.42
10        1.06      1.19     0.98      0.91     0.78      1.66     1.27
20        0.85      0.95     0.79      0.73     0.64      1.32     1.03
50        0.65      0.72     0.61      0.55     0.49      1.00     0.79
100       0.54      0.59     0.51      0.45     0.41      0.82     0.66
=====  =======  ========  =======  ========  =======  ========  =======

At 7 mV/ns and tt the delay is 1.19 ns, against the 1.0 ns at 7.3 mV/ns of the
plan, section 3.4.

3.3 dzcd_inv4s
--------------

The overshoot of ``dzcd_inv4s`` in mV is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1      no trip   no trip  no trip   no trip  no trip   no trip  no trip
2        12.74     12.32    13.06     11.79    12.89     12.98    13.62
5        23.71     22.74    24.49     22.00    24.03     22.37    25.14
7        29.92     28.73    30.97     27.81    30.35     28.21    32.26
10       38.57     37.44    39.89     35.84    39.00     36.63    39.13
20       64.50     61.89    66.51     59.78    64.19     63.15    67.00
50      131.08    129.17   132.67    122.18   127.31    137.44   136.79
100     235.90    234.51   234.92    220.88   223.58    255.51   242.49
=====  =======  ========  =======  ========  =======  ========  =======

Its delay in ns is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1      no trip   no trip  no trip   no trip  no trip   no trip  no trip
2         6.37      6.16     6.53      5.89     6.45      6.49     6.81
5         4.74      4.55     4.90      4.40     4.81      4.47     5.03
7         4.27      4.10     4.42      3.97     4.34      4.03     4.61
10        3.86      3.74     3.99      3.58     3.90      3.66     3.91
20        3.22      3.09     3.33      2.99     3.21      3.16     3.35
50        2.62      2.58     2.65      2.44     2.55      2.75     2.74
100       2.36      2.35     2.35      2.21     2.24      2.56     2.42
=====  =======  ========  =======  ========  =======  ========  =======

3.4 dzcd_pre
------------

The overshoot of ``dzcd_pre`` in mV is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1         0.66      0.59     0.59      0.12     0.00      1.19     1.00
2         1.55      1.43     1.39      0.47     0.17      2.66     2.22
5         5.24      5.11     4.71      2.67     1.63      7.87     6.84
7         8.21      8.10     7.48      4.81     3.25     11.47    10.32
10       12.95     12.72    12.05      8.57     6.37     16.60    15.62
20       26.86     25.74    26.52     20.94    18.75     31.16    30.64
50       54.29     51.10    56.30     46.73    49.27     60.23    60.27
100      86.67     81.45    91.13     76.64    84.60     94.83    96.07
=====  =======  ========  =======  ========  =======  ========  =======

Its delay in ns is given in the table.

=====  =======  ========  =======  ========  =======  ========  =======
mV/ns  tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
=====  =======  ========  =======  ========  =======  ========  =======
1         0.66      0.59     0.59      0.12     0.00      1.19     1.00
2         0.78      0.72     0.69      0.24     0.08      1.33     1.11
5         1.05      1.02     0.94      0.53     0.33      1.57     1.37
7         1.17      1.16     1.07      0.69     0.46      1.64     1.47
10        1.29      1.27     1.20      0.86     0.64      1.66     1.56
20        1.34      1.29     1.33      1.05     0.94      1.56     1.53
50        1.09      1.02     1.13      0.93     0.99      1.20     1.21
100       0.87      0.81     0.91      0.77     0.85      0.95     0.96
=====  =======  ========  =======  ========  =======  ========  =======

4. Power
========

The average supply power of each design in uW, over one period of the 2 mV/ns
run, is given in the table. The 10 uA that IBIAS carries into the diode comes
from the stage's reference and is not counted.

==============  =======  ========  =======  ========  =======  ========  =======
Design          tt 27 C  tt -40 C  tt 85 C  ff -40 C  ff 85 C  ss -40 C  ss 85 C
==============  =======  ========  =======  ========  =======  ========  =======
``dzcd_dyn``        3.2       3.0      3.3       3.4      3.7       2.7      3.0
``dzcd_inv4``      69.7      47.4     93.4      99.9    161.0      17.1     46.4
``dzcd_inv4s``     15.2      14.0     16.5      16.7     19.9      11.4     13.8
``dzcd_pre``       14.8      13.8     15.7      15.8     17.3       9.9     13.5
==============  =======  ========  =======  ========  =======  ========  =======

Only ``dzcd_inv4`` exceeds the 20 uW budget. ``dzcd_inv4s`` reaches 19.9 uW at
ff and 85 C. The power of ``dzcd_pre`` is set by its tails (9 uA), its 1 uA
bias branch and the 2 uA of the dynamic stage in PHI1E. In the stage VX stays
near VCM from the trip to the end of PHI2, as it does within 20 mV in this
run, so the figures apply there.

5. Drift over temperature
=========================

The trim is set once and kept while the temperature changes (the plan, section
3.5), so the overshoot at 85 C minus that at -40 C counts in full. The drift
line of the plan, section 3.6, allows 0.5 mV at the output, which is 0.23 mV
at VX. The drift in mV at VX, for each process, is given in the table.

==============  =====  =======  =======  =======
Design          mV/ns       tt       ff       ss
==============  =====  =======  =======  =======
``dzcd_dyn``        1    -0.76    -0.51    -1.42
``dzcd_dyn``        2    -1.51    -1.04    -2.71
``dzcd_dyn``        7    -4.99    -3.74    -7.58
``dzcd_inv4``       1    -0.53    -0.31    -0.98
``dzcd_inv4``       2    -0.83    -0.49    -1.45
``dzcd_inv4``       7    -1.71    -1.03    -3.10
``dzcd_inv4s``      1  no trip  no trip  no trip
``dzcd_inv4s``      2    +0.73    +1.10    +0.64
``dzcd_inv4s``      7    +2.24    +2.54    +4.05
``dzcd_pre``        1    +0.01    -0.13    -0.20
``dzcd_pre``        2    -0.05    -0.31    -0.44
``dzcd_pre``        7    -0.61    -1.56    -1.15
==============  =====  =======  =======  =======

At 7 mV/ns no design comes near 0.23 mV. At 2 mV/ns only ``dzcd_pre`` at tt
stays within it, and at 1 mV/ns ``dzcd_pre`` stays within it in all three
processes. ``dzcd_pre`` drifts least of the four in every process at 1 mV/ns
and 2 mV/ns, and in tt and ss up to 10 mV/ns. In ff from 5 mV/ns up,
``dzcd_inv4`` drifts less (0.86 mV against 1.04 mV at 5 mV/ns).

6. Mismatch
===========

The kit switches its mismatch on by section: with a seed, the header loads
``mos_tt_mismatch``, ``cap_typ_mismatch``, ``res_typ_mismatch`` and
``hbt_typ_mismatch`` in place of the typical sections, with ``.option
seed=N``. These include ``sg13g2_moslv_mismatch.lib``, whose devices draw
``delvto`` and ``factuo`` by ``agauss`` with sigmas over the square root of
the device area, and ``w`` and ``l`` with fixed sigmas, while the instance
parameter ``mm_ok`` is 1, which is its default. Each cap_cmim of the capacitor
section draws its own area factor, with a sigma of 1 % over the square root of
its area in um2. signoff loads the same sections for a sample. A single device
showed the same draw after three ``alterparam`` and ``reset`` cycles and a
different one for each seed, so one run of the bench is one sample at every
slope.

The bench was run by hand at tt and 27 C with seeds 1 to 10, as in section 2
but with the kit's mismatch sections; these runs were not repeated through
signoff, whose samples run only the stage's rows. The overshoot of ``dzcd_pre`` at 5
mV/ns in mV is given in the table.

====  ==============
Seed  Overshoot (mV)
====  ==============
1               5.64
2               6.24
3               4.21
4               2.86
5               4.26
6               7.04
7               0.85
8               3.92
9               3.67
10              5.47
====  ==============

The spread of every design is given in the table, in mV.

==============  =====  ===========  =====  =====  =====  =======
Design          mV/ns  No mismatch   Mean  Sigma  Least  Largest
==============  =====  ===========  =====  =====  =====  =======
``dzcd_pre``        2         1.55   1.26   0.70  -0.11     2.31
``dzcd_pre``        5         5.24   4.42   1.79   0.85     7.04
``dzcd_pre``        7         8.21   7.06   2.41   2.14    10.43
``dzcd_inv4``       2         3.63   3.51   0.90   2.40     5.55
``dzcd_inv4``       5         6.64   6.50   0.92   5.34     8.58
``dzcd_inv4``       7         8.33   8.19   0.92   7.02    10.29
``dzcd_inv4s``      2        12.74  12.94   0.72  12.09    14.30
``dzcd_inv4s``      5        23.71  23.81   0.87  22.77    25.63
``dzcd_inv4s``      7        29.92  29.80   0.93  28.52    31.85
``dzcd_dyn``        2         2.02   2.12   1.04   0.55     3.62
``dzcd_dyn``        5         5.71   5.94   2.49   2.11     9.49
``dzcd_dyn``        7         8.53   8.81   3.37   3.60    13.57
==============  =====  ===========  =====  =====  =====  =======

Auto-zero removes the input offsets, but not the spread of the delay. The
spread of ``dzcd_pre`` is twice that of ``dzcd_inv4`` from 5 mV/ns up. Its
cause has not been isolated, but it is not the bias mirrors: with mismatch
switched off in the six bias mirror devices (``mm_ok=0`` on XMB1 to XMB3,
XM1T, XM2T and XMS4, the bench cut to ``dzcd_pre`` and 2, 5 and 7 mV/ns, the
same seeds) the sigma was 0.70 mV, 1.67 mV and 2.11 mV. Three sigma at 5 mV/ns
is 5.4 mV at VX, or 11.5 mV at the output, which is far more than the 2.0 mV
of random offset that the plan, section 3.6, leaves to the trim.

The trim is found for each die, so what counts against the drift line is the
drift of each sample. The bench with its design loop cut to ``dzcd_pre`` and
its slope loop to 1, 2, 5 and 7 mV/ns was run at tt and at -40 C and 85 C for
seeds 1 to 10 (the same draws at both temperatures). The overshoot at 85 C
minus that at -40 C, in mV at VX, is given in the table.

====  =======  =======  =======  =======
Seed  1 mV/ns  2 mV/ns  5 mV/ns  7 mV/ns
====  =======  =======  =======  =======
1       -0.15    -0.34    -1.03    -1.43
2       -0.07    -0.20    -0.70    -0.93
3       -0.07    -0.19    -0.68    -1.04
4       +0.05    +0.06    -0.17    -0.42
5       +0.25    +0.42    +0.67    +0.77
6       +0.03    -0.02    -0.25    -0.22
7       +0.06    +0.09     0.00    -0.17
8       -0.17    -0.36    -1.05    -1.55
9       -0.02    -0.08    -0.43    -0.72
10      -0.07    -0.19    -0.73    -1.05
====  =======  =======  =======  =======

At 1 mV/ns the largest drift is 0.25 mV, at 2 mV/ns 0.42 mV.

7. Sensitivity to IBIAS
=======================

Every current of the designs is mirrored from IBIAS, which the bench holds at
10 uA at every temperature. With the IBIAS of ``dzcd_pre`` at 9 uA and at 11
uA (the bench at tt, its slope loop cut to 2, 5 and 7 mV/ns) the overshoot was
2.46 mV and 0.85 mV at 2 mV/ns, 7.28 mV and 3.59 mV at 5 mV/ns, and 10.82 mV
and 6.05 mV at 7 mV/ns. That is 0.08 mV, 0.18 mV and 0.24 mV at VX for each
percent of IBIAS. In exploration runs on earlier sizes of this design, an
IBIAS proportional to absolute temperature in place of a constant one raised
the drift at tt and 2 mV/ns from 0.17 mV to 3.3 mV and from 0.40 mV to 2.7 mV.
The drift figures above therefore hold only for a reference whose temperature
coefficient is near zero, and that coefficient must be set with the stage's
bias.

8. Choice
=========

``dzcd_pre`` is the detector the study goes on with. Of the designs within the
budget it has the smallest overshoot at 1 mV/ns and 2 mV/ns at tt (0.66 mV and
1.55 mV) and the least drift at every slope and process, and it drifts less
than ``dzcd_inv4`` at a fifth of its power at tt, except in ff from 5 mV/ns
up. ``dzcd_dyn`` draws only 3 uW but drifts 1.0 mV to 2.7 mV at 2 mV/ns,
``dzcd_inv4s`` is three to eight times later from 2 mV/ns to 7 mV/ns, and
``dzcd_inv4`` is over the budget.

No design holds the drift line at the 7.3 mV/ns of candidate A: ``dzcd_pre``
drifts 0.6 mV to 1.6 mV at VX at 7 mV/ns, 1.3 mV to 3.4 mV at the output. At 1
mV/ns, which a fine source of about 3.4 uA at the trip gives (the slope times
C_out over beta), it holds the line in the nominal corners and misses it by
0.02 mV in the worst of ten samples at tt. At 2 mV/ns it misses it in ff and
ss. The detector therefore suits candidate B only with the fine slope near 1
mV/ns, and candidate C, whose end the detector delay does not set, does not
depend on these figures.

Two points stay open. The spread with mismatch, 0.70 mV sigma at 2 mV/ns
(4.5 mV at the output at three sigma), is larger than the random offset that
the trim range allows for, and its cause within the preamplifiers and the
dynamic stage has not been isolated. The drift figures assume an IBIAS that
does not change with temperature (section 7).
