.. ===========================================================================
.. primitives.rst                 Primitive library datasheet
.. ===========================================================================

=================
Primitive library
=================

1. Design
=========

Every primitive is a frozen dataclass that checks its parameters against the
kit when it is made, and writes its SPICE subcircuit, its GDS and its LEF. The
transistors are the kit's own SG13_dev PCells (``nmos`` and ``pmos``), drawn
in one batch KLayout run per build and cached by parameter set under
``build/leaves/``. The library places and wires them with ``klayout.db``.
Layer numbers are read from the kit's layer properties and rule values from
the PCells' technology table, at run time.

A mirror or a pair is one row of equal unit devices with separate active
areas. Each unit's sources and drains run down in Metal1 to horizontal Metal2
tracks below the row, one track a net, and its gates are joined by a poly bar
with contacts above the row and run up to Metal2 gate tracks. A net that has
both a drain and a gate track (the diode of a mirror) is joined by a Metal1
strap at the right of the row. The rail tracks run out to the guard ring and
are tied to it. Dummies have gate, source and drain on the rail. Every matched
unit carries a GDS property (attribute 1) that names its cell, its role and
the ring kind it needs, for the ring rule check.

2. Parameters
=============

The table gives the parameters and the limits that the dataclasses enforce.
A value outside them raises a ``ValueError`` that starts with the parameter's
name, before any PCell runs.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Primitive
     - Parameter
     - Limits
   * - ``Nmos``, ``Pmos``
     - ``w`` (um)
     - Finger width w / fingers from the kit's minimum (0.15 um) to its
       maximum (10 um), on the 5 nm grid. A finger under 0.3 um must be a
       multiple of 10 nm, because the PCell leaves other narrow fingers
       without contacts.
   * -
     - ``l`` (um)
     - The kit's minimum (0.13 um) to its maximum (10 um), on the 5 nm grid.
   * -
     - ``fingers``
     - 1 to the kit's maximum of 100.
   * -
     - ``multiplier``
     - 1 to 100 copies side by side.
   * - ``CurrentMirror``
     - ``unit``, ``ratio``, ``dummies``
     - A single device (multiplier 1). Reference and output counts of 1 to 16
       units each, interleaved. 1 to 4 dummies at each end.
   * - ``MatchedPair``
     - ``unit``, ``units``, ``dummies``
     - An even count of 2 to 16 units a side, placed ABBA. 1 to 4 dummies at
       each end.
   * - ``GuardRing``
     - ``width``, ``height``, ``kind``, ``content``
     - Inner box of 1 um to 500 um a side on the 5 nm grid. ``ptap`` (tied to
       VSS) round NMOS, ``ntap`` in an n-well (tied to VDD) round PMOS. An
       optional device is centred in the box, which must leave 1 um round it.

3. Cells
========

Nine cells are signed off in ``signoff/primitives.toml``. The table lists
them with the area that sign-off measured (``signoff run
signoff/primitives.toml`` on the commit that adds this document).

.. list-table::
   :header-rows: 1
   :widths: 14 46 22 18

   * - Cell
     - Content
     - Ports
     - Area (um2)
   * - mirror_s
     - NMOS 1:1, units 1/0.5 um in 2 fingers, 1 dummy a side
     - IN, OUT, VSS
     - 83.9
   * - mirror_m
     - NMOS 1:2, units 2/1 um in 2 fingers, 1 dummy a side
     - IN, OUT, VSS
     - 141.2
   * - mirror_l
     - PMOS 1:2, units 4/1 um in 4 fingers, 2 dummies a side
     - IN, OUT, VDD
     - 349.7
   * - pair_s
     - NMOS ABBA, 2 units of 1/0.5 um a side
     - DA, DB, GA, GB, S, VSS
     - 129.7
   * - pair_m
     - PMOS ABBA, 2 units of 2/1 um a side
     - DA, DB, GA, GB, S, VDD
     - 203.4
   * - pair_l
     - PMOS ABBA, 4 units of 5/0.5 um a side, 2 dummies a side
     - DA, DB, GA, GB, S, VDD
     - 466.9
   * - ring_s
     - p-tap ring, 6 um by 6 um, round one NMOS 1/0.13 um
     - D, G, S, VSS
     - 46.0
   * - ring_m
     - n-tap ring, 12 um by 10 um, round two PMOS 2/0.5 um
     - D, G, S, VDD
     - 151.3
   * - ring_l
     - p-tap ring, 25 um by 25 um, round two NMOS 4/1 um
     - D, G, S, VSS
     - 664.6

4. Characterisation
===================

Two benches run on the extracted netlists, with wire resistance, at the
seven corners of the stage's specification. The ``mirror`` bench feeds the
reference current into IN and reads the output current twice, once with OUT
held at the voltage of IN (ratio error) and once with OUT stepped by 0.1 V
about VCM (Early voltage). The ``pair`` bench sweeps the gate difference with
a fixed tail current and the drains held, and reads the difference at which
the drain currents are equal. The table gives the figures of the same run.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row
     - Bias
     - Worst
     - Limit
     - Where
   * - mirror_s ratio error
     - 5 uA
     - -0.0001 %
     - +/-0.5 %
     - ff_hot
   * - mirror_m ratio error
     - 10 uA
     - 0.008 %
     - +/-0.5 %
     - ff_cold
   * - mirror_l ratio error
     - 20 uA
     - 0.016 %
     - +/-0.5 %
     - ss_cold
   * - pair_s offset
     - 10 uA tail
     - 0.0025 mV
     - +/-0.5 mV
     - tt_hot
   * - pair_m offset
     - 20 uA tail
     - -0.0070 mV
     - +/-0.5 mV
     - ss_hot
   * - pair_l offset
     - 80 uA tail
     - 0.017 mV
     - +/-0.5 mV
     - ss_hot
   * - mirror_l ratio error with mismatch, three sigma
     - 20 uA
     - 2.43 %
     - +/-5 %
     - tt, 30 samples
   * - mirror_l Early voltage
     - 40 uA out
     - 14.7 V
     - at least 4 V
     - ff_cold
   * - pair_l offset with mismatch, three sigma
     - 80 uA tail
     - -3.04 mV
     - +/-5 mV
     - tt, 30 samples

The rows without mismatch hold each cell to the asymmetry of its own layout,
which with wire resistance is under 0.02 % and 0.02 mV. The smaller cells
are not held to a mismatch bound. Their spread is given in the table, from
``signoff sim signoff/primitives.toml mirror --samples 30`` and the same for
``pair``, at tt on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, one sigma of 30 samples
     - Small cell
     - Medium cell
   * - Mirror ratio error
     - 10.4 % (mirror_s)
     - 2.65 % (mirror_m)
   * - Pair offset
     - 5.07 mV (pair_s)
     - 1.48 mV (pair_m)
