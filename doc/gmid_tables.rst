.. ------------------------------------------------------------------------
.. gmid_tables.rst    device and switch tables of the kit's models
.. ------------------------------------------------------------------------

========================
Device and switch tables
========================

1 Scope
=======

The sizer of ``hpf1`` reads its transistor data from tables built from the
kit's own models, sky130A's ``combined/sky130.lib.spice``. ``make tables``
builds them for the five process corners tt, ss, ff, sf and fs at -40, 27 and
125 C, 15 corners in all. Each corner is one ngspice run that loads the
library once, and the runs share the cores, one thread each. The tables are
written to ``build/gmid/CORNER.npz`` and are not committed. A corner at 27 C
takes the process name alone, and the suffixes ``_cold`` and ``_hot`` mark
-40 and 125 C, so the names match those of the specification.

2 Device tables
===============

Each corner holds a table of ``sky130_fd_pr__nfet_01v8`` and one of
``sky130_fd_pr__pfet_01v8``. Every table device is one finger 5 um wide, as
the OTA's core fingers are, with source and drain strips of 0.14 um on each
side (half of an inner strip of the layout). The pfet voltages are given as
magnitudes, VSG, VSD and VBS.

The grid is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Axis
     - Points
     - Swept by
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
     - one instance each
   * - VSB
     - 0 to 0.8 V in steps of 0.2 V
     - one instance each
   * - VDS
     - 0 to 1.8 V in steps of 50 mV
     - outer DC sweep
   * - VGS
     - 0 to 1.8 V in steps of 25 mV
     - inner DC sweep

The quantities of each table are listed in the following table. All but the
two voltages are per um of width.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Name
     - Unit
     - Definition
   * - id
     - A/um
     - drain current
   * - gm, gds, gmb
     - S/um
     - slopes of the drain current in VGS, VDS and VBS
   * - cgg
     - F/um
     - intrinsic gate capacitance with the overlaps cgso, cgdo and cgbo
   * - cgs, cgd
     - F/um
     - gate to source and gate to drain, each with its overlap
   * - cdb
     - F/um
     - drain to body, intrinsic part and junction of the drain strip
   * - cjd
     - F/um
     - the junction of the drain strip alone, which the schematic netlist
       leaves out because it gives its devices no drain area
   * - sth
     - A\ :sup:`2`/Hz/um
     - white drain-current noise density at 1 MHz, every noise generator of
       the device but flicker, with every terminal held by a source
   * - sfl
     - A\ :sup:`2`/Hz/um
     - flicker drain-current noise density at 1 MHz
   * - vth, vdsat
     - V
     - threshold and saturation voltages

The slopes and capacitances are those of the intrinsic device. The kit's
subcircuits add a source and a drain resistance of 0.14/w squares each, at
89.1/w + 443.5 Ohm a square on the nfet and 361/w + 1489 Ohm on the pfet,
with w the finger width in um. At w = 5 um that is about 65 Ohm·um on each
side of the nfet and 220 Ohm·um on each side of the pfet. The switch tables
include them.

3 Lookup
========

The lookup takes a channel, L, gm/ID, VDS and VSB and returns every quantity
and VGS. It is linear in L, VDS and VSB between grid points and along gm/ID
between VGS points, and it returns the stored values exactly at a grid point.
The gm/ID curve is followed from the highest VGS downwards for as long as
gm/ID rises. The pfet at ss and -40 C has a kink in moderate inversion, near
a VSG of 1 V, where one gm/ID would map to three values of VGS, so its range
there ends near 22 /V. A bias or a gm/ID outside the table's range is refused
with an error that names the range.

4 Switch tables
===============

Each corner also holds the on-resistance of six switches over the signal
range 0 to 1.8 V in steps of 10 mV, as Ron times the device width. Each
switch is closed with its gates at 1.8 V and 0 V and its bodies at the
rails. The resistance is a step of 1 mV across the switch over the current it
draws. The switches are an nfet, a pfet and a transmission gate of the two
with equal widths, in the regular and the LVT flavours. The regular devices
and the LVT nfet are 0.15 um long, and the LVT pfet is 0.35 um long, the
least length of that model.

The worst transmission gate over the signal swing of 0.5 to 1.3 V is given
in the following table for every corner. ``apuzel tables-summary --rst``
writes the table from the built tables. Its figures were first read from
``make tables-summary`` after the two-core run of section 6, and the command
writes the same table from a rebuild by ``taskset -c 6,7 make tables`` on
2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Regular gate, kOhm·um at V
     - LVT gate, kOhm·um at V
   * - tt_cold
     - 74.9 at 1.02
     - 7.6 at 1.10
   * - tt
     - 18.3 at 1.01
     - 7.4 at 1.15
   * - tt_hot
     - 8.8 at 1.05
     - 7.5 at 1.21
   * - ss_cold
     - 210.3 at 1.01
     - 11.2 at 1.05
   * - ss
     - 34.9 at 1.00
     - 9.7 at 1.10
   * - ss_hot
     - 12.3 at 1.02
     - 9.1 at 1.16
   * - ff_cold
     - 28.8 at 1.03
     - 5.8 at 1.15
   * - ff
     - 10.7 at 1.04
     - 6.0 at 1.20
   * - ff_hot
     - 6.8 at 1.07
     - 6.3 at 1.26
   * - sf_cold
     - 121.5 at 1.07
     - 9.0 at 1.16
   * - sf
     - 23.3 at 1.06
     - 8.3 at 1.20
   * - sf_hot
     - 9.6 at 1.09
     - 8.0 at 1.27
   * - fs_cold
     - 48.2 at 0.97
     - 6.9 at 1.05
   * - fs
     - 15.0 at 0.97
     - 7.0 at 1.09
   * - fs_hot
     - 8.2 at 1.02
     - 7.2 at 1.16

The dead zone of the regular gate shows at ss and -40 C, with
210.3 kOhm·um at 1.01 V against 24.0 kOhm·um at 0.90 V. "Design review of
the first filter plan", finding R2, gave 170 kOhm·um at 1.03 V and
17.8 kOhm·um at 0.9 V. The LVT gate reaches at most 11.2 kOhm·um, at ss and
-40 C. A single device is open over part of the swing, so the nfet and pfet
tables serve a switch whose signal stays near one rail.

5 Checks
========

``tests/test_gmid.py`` builds a small table of the same run at tt and 27 C,
with lengths 0.15, 0.5 and 4 um, VSB of 0, 0.2 and 0.4 V, VDS from 0 to 1 V in
steps of 0.1 V and VGS in steps of 50 mV, and a smaller one at ss and -40 C
for the switches. The checks of the figures are given in the following
table, and each passed in ``make test`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Compared with
     - Within
   * - every quantity at one point of each channel
     - a single-point ngspice run, an operating point and a noise analysis of
       that device alone
     - 1 %
   * - gm, gds and gmb
     - central differences of the table's current
     - 3, 5 and 10 %
   * - cgg, cgs and cgd of a 4 um device
     - Cox W L, half of it to each side at VDS = 0, two thirds to the source
       and only the overlap to the drain in saturation
     - 15 %, and cgd under 5 % of Cox W L
   * - sth at VDS = 0
     - 4kT gds, the noise of the channel as a resistor at rest, which the
       kit's model gives as 0.65 to 0.9 of it
     - 0.6 to 1.0 of it
   * - Ron·W of the nfet at 0 V and the pfet at 1.8 V
     - 1/gds of the device table plus the two series resistances of section 2
     - 2 %
   * - Ron·W of the regular gate at 1.0 V, ss and -40 C
     - a run that forces 0.1 uA through the switch
     - 1 %

The single-point runs agree with the table to within 1e-6, the rounding of
the tables' single-precision storage. The tests also refuse a bias or gm/ID
just outside the table, a missing, garbled or truncated table file, a table
with a missing entry, a wrong shape or a value that is not a number, a table
under another corner's name, the kit name nokit, a missing ngspice, an error
in an ngspice log and a missing or cut raw file. The worst switch level is
picked from unequal values in both orders and from windows that end just
before and at the worst level. The speed comparison of section 6 also runs on
four nfet points at tt and 27 C.

6 Build time and speed-up
=========================

The following build times were measured by ``make tables`` and by
``taskset -c 0,1 make tables`` on 2026-12-22, on a machine of 8 cores with
nothing else running. Each table file was then 14.3 MB, 214 MB for all 15
corners. The quantity cjd, added on 2026-12-23, brings a file to 15.5 MB and
all 15 to 232 MB, by ``make tables`` on eight cores in 302 s while another
run shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Wall time
     - Each corner
   * - all 8 cores
     - 162 s
     - 83 s
   * - 2 cores
     - 490 s
     - 58 to 64 s

A corner run alone takes 64 s. About 7 s of it is the library load and the
DC sweep, and the rest is one noise analysis at each of 2701 points of VDS
and VGS, about 21 ms each. With eight runs at once each corner slows to
83 s, so eight cores build the tables 3.0 times as fast as two.

``make tables-speed`` compares the two ways of running ngspice on 48 bias
points at tt and 27 C, two lengths, four values of VGS and three of VDS for
each channel, pinned to one core after the builds above. The results are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Method
     - Time
     - Per point
   * - one run, one library load
     - 3.20 s
     - 67 ms
   * - one run for each point
     - 157.58 s
     - 3.28 s

One library load is 49.3 times as fast on these points, and the two ways
agree to 2e-11. A run for each point spends most of its time loading the
library, so the full grid of 297110 points a corner would take about 11 days
that way.
