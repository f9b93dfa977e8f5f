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
devices are the kit's own SG13_dev PCells (``nmos``, ``pmos``, ``cmim`` and
``rppd``), drawn in one batch KLayout run per build and cached by parameter set
under ``build/leaves/``. The library places and wires them with ``klayout.db``.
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
the ring kind it needs, for the ring rule check (section 5).

A capacitor array is a grid of equal cap_cmim units inside one ring of dummy
units. The capacitors are placed symmetric about the array's centre, so that
each has its centroid there. The top plates of all active units form one
TopMetal1 grid (port TOP, common to every capacitor, as at VX of the stage).
Each bottom plate is tied by Via4 to a Metal4 track of its own capacitor under
its row, and the tracks of a capacitor are joined by a Metal3 strap at the
left (ports B1, B2). The tracks of the first two capacitors lie either side of
the top-plate bar, so both see it alike. The dummies have both plates on VSS
and are tied to the guard ring. An array of even rows and even columns, with
each row and column ending on different capacitors, keeps C1 against C2 exact
(section 4). An rppd cell is the kit's PCell (straight, bent, or several
segments in series) inside a p-tap ring, with its ends as ports A and B.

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
   * - ``CapCmim``
     - ``w``, ``l`` (um)
     - The kit's 1.14 um to 1 mm a side on the 5 nm grid, with an area from
       the kit's 1.3 um2 (so 1.14 um by 1.14 um is refused) to 5625 um2.
   * - ``CapArray``
     - ``unit``, ``counts``, ``columns``
     - 1 to 4 capacitors of 1 to 64 units each, filling rows of ``columns``
       sites. At most one capacitor may have an odd count, and only where the
       grid has a centre site. Each capacitor needs a bottom-plate track in
       the unit's height (two for a 5.72 um unit).
   * - ``Rppd``
     - ``w``, ``l``, ``segments``, ``bends``, ``bend_space``,
       ``segment_pitch``
     - w and l from the kit's 0.5 um, 1 to 32 segments in series, 0 to 100
       bends with a bend space of 0.18 um to 9.99 um. An even bend count with
       a bend space of 0.4 um or more is refused (the PCell draws no body),
       as is a segment pitch under w + 0.18 um (the segments overlap) and a
       bent resistor of several segments.

3. Cells
========

Fifteen cells are signed off in ``signoff/primitives.toml``. The table lists
them with the area that sign-off measured (``signoff run
signoff/primitives.toml`` at commit 9627d8d).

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
   * - caparray_s
     - C1 = C2 = 2 units of 50 fF (5.72 um square), 2 by 2, 12 dummies
     - TOP, B1, B2, VSS
     - 1133.9
   * - caparray_m
     - C1 = C2 = 8 units, 4 by 4, 20 dummies
     - TOP, B1, B2, VSS
     - 2369.8
   * - caparray_l
     - C1 = C2 = 20 units (1.0 pF), 4 by 10, 32 dummies
     - TOP, B1, B2, VSS
     - 4506.8
   * - rppd_s
     - rppd 0.5/2 um, straight
     - A, B, VSS
     - 22.1
   * - rppd_m
     - rppd 1/4 um, 4 segments in series at a 2 um pitch
     - A, B, VSS
     - 81.4
   * - rppd_l
     - rppd 0.5/5 um with 2 bends at 0.18 um
     - A, B, VSS
     - 50.1

4. Characterisation
===================

Four benches run on the extracted netlists, with wire resistance, at the
seven corners of the stage's specification. The ``mirror`` bench feeds the
reference current into IN and reads the output current twice, once with OUT
held at the voltage of IN (ratio error) and once with OUT stepped by 0.1 V
about VCM (Early voltage). The ``pair`` bench sweeps the gate difference with
a fixed tail current and the drains held, and reads the difference at which
the drain currents are equal. The ``caparray`` bench holds TOP at AC ground
and drives B1, then B2, at 1 MHz, and reads each capacitance from the current.
The ``rppd`` bench holds B and VSS at ground, drives A to 0.1 V and reads the
resistance from the current (section 4.1). The table gives the figures of the
first three benches, from the same run.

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
   * - caparray_s, _m, _l C1 over C2 error
     - 1 MHz
     - 4e-9 %
     - +/-0.01 %
     - ss_hot
   * - caparray_l C1 over C2 error with mismatch, three sigma
     - 1 MHz
     - -0.172 %
     - +/-0.165 % (target, missed)
     - tt, 30 samples

The rows without mismatch hold each cell to the asymmetry of its own layout,
which with wire resistance is under 0.02 % and 0.02 mV. The smaller cells
are not held to a mismatch bound. Their spread is given in the table, from
``signoff sim signoff/primitives.toml mirror --samples 30`` and the same for
``pair``, at tt at commit 9627d8d.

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
   * - Capacitor ratio error
     - 0.218 % (caparray_s)
     - 0.094 % (caparray_m)

The kit's mismatch model gives each cap_cmim a sigma of 1 % over the square
root of its area in um2, so by hand sigma(C1/C2) = 1 % x sqrt(2 / (N A)) for N
units of A um2 a capacitor. For the 32.7 um2 unit that is 0.175 % (caparray_s),
0.087 % (caparray_m) and 0.055 % (caparray_l), against 0.218 %, 0.094 % and
0.057 % measured, each within the 13 % uncertainty of a sigma from 30 samples.

The C1 over C2 target of caparray_l is the 0.5 mV line of the stage's error
budget, 0.165 % at three sigma. It is missed by 0.007 %, which is 0.52 mV at
the output instead of 0.50 mV. By hand the model's own three sigma is 0.166 %,
so the spread is set by the capacitance and not by the layout, and a 1.0 pF
array cannot meet the target in this kit. It stays a stretch row, and the hand
model of the stage carries the measured figure.

An earlier draw of caparray_l, 5 rows of 8, showed -0.037 % of C1 over C2
from its wiring. The middle row of an odd row count is its own mirror image,
so its two ends lie on the same capacitor, and that capacitor's plates see
more of the top-plate bars. The array was redrawn as 4 rows of 10.

The capacitance of each extracted array is held within 10 % of the hand value
in ``tests/test_extracted.py``. The hand value is the unit count times the
area term (1.5 fF/um2) and the perimeter term (0.04 fF/um) of the PCells'
technology table, 49.99 fF for the 5.72 um unit. The measured value comes from
an AC run of the extracted netlist with the kit's cap_cmim model at cap_typ.
One bottom plate is driven with 1 V at 1 MHz, the other plate and VSS are
grounded, and the capacitance is read from the current into TOP as
C = Im(I) / (2 pi f V). That current carries the extracted wiring capacitance
between TOP and the plate as well as the MIM, which puts the measured value
above the hand value. The table gives the figures of ``python -m pytest -q -s
tests/test_extracted.py`` at commit 1c866a9, which are the same for B1 and B2.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Cell
     - AC run
     - Hand value
     - Difference
   * - caparray_s
     - 101.19 fF
     - 99.99 fF
     - +1.21 %
   * - caparray_m
     - 405.87 fF
     - 399.94 fF
     - +1.48 %
   * - caparray_l
     - 1013.73 fF
     - 999.86 fF
     - +1.39 %

The perimeter term is under 2 % of a unit, so an error in it cannot show in
this comparison. The same file therefore holds the unit capacitance to the
value worked by hand from the two terms.

4.1 Resistors
-------------

The hand value of an rppd cell is its segments in series, each with the body
and both ends of the kit's rppd subcircuit at zero bias::

    R = rsh Leff / (w + 0.012 um) (1 + dT tc1 + dT^2 tc2) + 2 (35 ohm um / w) (1 + dT tc1rc)

Here Leff = (b + 1) l + b (2 (w + 0.006 um) / 1.85 + ps) for b bends at a
bend space ps, and dT is the temperature above 27 C. The sheet resistance rsh
is 260, 234 and 286 ohm/sq at the res settings typ, bcs and wcs, and tc1 =
170 ppm/K, tc2 = 0.4 ppm/K2 and tc1rc = -950 ppm/K. The post script of the
bench (``python -m zapsampler.measure.rppd``) reads every one of these from
the kit's resistor corner library and rppd subcircuit at run time, for the
res setting and temperature of each corner, and fails when a value is missing
or the subcircuit's form differs from the one above. A bent cell is extracted
with the PCell's own l, b and ps, so its hand value uses the kit's Leff. On
the cell's own schematic, ngspice meets the hand value within 0.01 % at three
corners (``tests/test_rppd.py``).

The extracted cell differs from the hand value in its ends only. Magic
extracts the contacts and Metal1 of each end as a wire (15.0 ohm at w =
0.5 um, 5.0 ohm at 1 um, and 10.7 ohm for each link between segments), and
the extracted device drops 4.5 ohm um / w of the kit's end term in exchange.
This is +12 ohm for rppd_s, +1.0 % of its 1156 ohm, and under +0.2 % for the
larger cells. The wire resistance has no temperature coefficient, which
brings rppd_s to +1.2 % at ff_hot. The rows hold every cell within +/-2 %,
which leaves 0.8 % above this term. A hand value taken at another res
setting than the one simulated fails by a wide margin. Worked out from the
bench output of the run named below at all seven corners, the figure nearest
the window would be -7.1 % (rppd_s at tt_hot against the wcs sheet
resistance). A factor of 2 moves the figure by
100 % or -50 %.

The table gives the measured resistance against the hand value at each
corner (``signoff run signoff/primitives.toml`` at commit 1c866a9). Every row
is met at every corner, at worst by +1.23 % (rppd_s), +0.20 % (rppd_m) and
+0.17 % (rppd_l), each at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - rppd_s (ohm)
     - Hand (ohm)
     - rppd_m (ohm)
     - Hand (ohm)
     - rppd_l (ohm)
     - Hand (ohm)
   * - tt
     - 1167.6
     - 1155.6
     - 4396.9
     - 4390.7
     - 8507.6
     - 8495.6
   * - tt_cold
     - 1165.7
     - 1154.8
     - 4373.0
     - 4369.1
     - 8435.2
     - 8424.3
   * - tt_hot
     - 1172.3
     - 1159.3
     - 4429.5
     - 4421.3
     - 8594.5
     - 8581.5
   * - ff_cold
     - 1065.1
     - 1054.2
     - 3965.8
     - 3961.9
     - 7607.6
     - 7596.8
   * - ff_hot
     - 1069.6
     - 1056.6
     - 4013.8
     - 4005.6
     - 7749.6
     - 7736.6
   * - ss_cold
     - 1266.2
     - 1255.4
     - 4780.1
     - 4776.2
     - 9262.7
     - 9251.9
   * - ss_hot
     - 1275.0
     - 1262.0
     - 4845.2
     - 4837.0
     - 9439.4
     - 9426.4

5. Ring rule check
==================

``python -m zapsampler.checks.rings FILE.gds ...`` finds every marked instance
at any depth and fails each one whose bounding box does not lie inside the
hole of a closed guard ring of its kind. A ring counts where its tap
diffusion is covered by Metal1 and contacted, and merges into one loop. Tap
diffusion is derived as in the tap derivations of the kit's LVS deck: active
not under poly, in pSD and outside every n-well for ``ptap``, and active not
under poly, in the n-well and outside pSD and nSD.block for ``ntap``. The part of a p-tap ring under a neighbour's
n-well is therefore not a tap, and the ring counts only if the rest still
closes. Widths and spacings of what remains are left to DRC. Each offender is
printed with its cell, role and place, and the check exits non-zero.

Only GDSII is read. KLayout also reads CIF and OASIS under any name and LEF
by its name, and CIF and LEF carry no markers, so such a file would pass with
nothing checked. A file that does not begin with a GDSII HEADER record (CIF,
LEF, OASIS, GDSII text or a compressed stream) fails with a message naming
what it holds. A missing file, a GDS that cannot be read and a marker that
does not follow the form also fail. ``make test`` runs it on every built GDS.
At commit b7f0535 (``make rings``) it checks 87 marked devices in the 15 cells
and passes. The kit's LVS also takes diode and ntap1 markers, PWell.block and
digisub gaps out of the taps, which this check does not.
