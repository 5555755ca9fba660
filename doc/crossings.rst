Crossings
=========

The corners of the specification pair slow transistors with cold, low supply and worst-case
passives, and fast transistors with hot, high supply and best-case passives. The runs below cross
those pairings within the specified ranges, once each and outside CI, with each block's shortest
bench: the startup bench for rp_bias (with rp_mirror as its load) and the spread bench for the
mirror and one ring of the array (nominal chip, middle ring running, low range). Two corners that
the locked limits do not name are defined in signoff/crossings/rhoprint_crossings.toml, which
CI never runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors
     - Supply
     - Temperature
   * - ff_wcs
     - ff
     - wcs
     - 1.32 V
     - 70 C
   * - ss_bcs
     - ss
     - bcs
     - 1.08 V
     - 0 C

Every figure comes from the schematic, with the commands given, for example
``signoff sim signoff/crossings/rhoprint_crossings.toml startup --corner fast --at vdd=1.08 --schematic``.
Every figure here was measured on an earlier reference and ring (163.3 nA at the typical corner,
against 120.0 nA now) and has not been rerun on the present design.

Reference and start-up
----------------------

The startup bench reports the settled reference current, the start-up time from the enable edge
and from a 1 us supply ramp (the startup row, at most 2 us), and the recovery from a dip of VDDA
to 0.6 V for 1 us with the enable held high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - Reference
     - Start-up (ramp, enable)
     - Dip recovery
   * - typ
     - ``--at temp=0``
     - 149.7 nA
     - 0.31, 0.69 us
     - 0.09 us
   * - typ
     - (27 C)
     - 163.3 nA
     - 0.30, 0.66 us
     - 0.07 us
   * - typ
     - ``--at temp=70``
     - 185.6 nA
     - 0.25, 0.60 us
     - 0.14 us
   * - slow
     - (0 C)
     - 134.0 nA
     - 0.41, 1.00 us
     - 0.38 us
   * - slow
     - ``--at temp=70``
     - 166.0 nA
     - 0.35, 0.70 us
     - 0.58 us
   * - fast
     - ``--at temp=0``
     - 168.4 nA
     - 0.26, 0.59 us
     - 0.36 us
   * - fast
     - (70 C)
     - 210.5 nA
     - 0.21, 0.52 us
     - 0.35 us
   * - fast
     - ``--at vdd=1.08``
     - 208.1 nA
     - 0.21, 0.52 us
     - 0.29 us
   * - ff_wcs
     -
     - 171.2 nA
     - 0.25, 0.59 us
     - 0.41 us
   * - ss_bcs
     -
     - 164.9 nA
     - 0.36, 1.00 us
     - 0.44 us

The reference moves with temperature at every corner, as a PTAT reference must. From 0 C to
70 C it rises by 24% at typ, 24% at slow and 25% at fast, close to the 26% rise of absolute
temperature. The reference starts
within 1 us everywhere, and it came back from every dip within 0.6 us of the supply's return, so
the start-up re-arms by itself. The dip is below the specified supply and is reported only.

Ring frequency
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - Middle ring, low range
   * - slow
     - (1.08 V, 0 C)
     - 18.06 MHz
   * - fast
     - ``--at vdd=1.08 --at vddd=1.08``
     - 30.49 MHz
   * - ff_wcs
     -
     - 19.50 MHz
   * - ss_bcs
     -
     - 24.81 MHz

A starved ring runs at about I / (3 C VDD), so at a fixed current it runs faster at a lower
supply, and fast transistors at 1.08 V and 70 C give the fastest low range.

High-to-low ratio
-----------------

The ratio bench was run on the schematic at the crossings (``signoff sim
signoff/crossings/rhoprint_crossings.toml ratio --corner CORNER --schematic``). Each range
starts from its own operating point, and the nominal rings of the schematic run in step, so one
figure holds for every ring.

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - hl_ratio, every ring
   * - fast
     - (1.32 V, 70 C)
     - 12.47
   * - fast
     - ``--at vdd=1.08 --at vddd=1.08``
     - 11.74
   * - ff_wcs
     -
     - 12.25
   * - ss_bcs
     -
     - 8.06

Every crossing stays inside the 6 to 14 of the hl_ratio row.

An earlier form of the ratio bench, which restarted the high range after the low-range window and
used gear integration, stopped with 'timestep too small' at the fast corner on the schematic, at a
node of the enable drivers. The present bench ran through there.
