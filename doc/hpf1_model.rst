.. ------------------------------------------------------------------------
.. hpf1_model.rst    model of hpf1, hand method and their comparison
.. ------------------------------------------------------------------------

==========================
hpf1 model and hand method
==========================

1 Scope
=======

This document describes the model that predicts the rows of the
specification for a sizing of ``hpf1`` from the gm/ID and switch tables,
today's hand method coded beside it, and how both compare with the
project's benches on the schematic netlist. The model is the first half of
the sizer. Circuit and benches are those of "hpf1 filter", the noise method
that of "hpf1 noise", and the tables those of "Device and switch tables".

2 Model
=======

2.1 Inputs
----------

The model reads a design file in the form of ``design/hpf1.yaml``. Cs is a
count of units of the unit MIM capacitor, and Ci and Cr follow as 2 Cs and
4 Cs. Each device group of the OTA gives its finger width, finger count and
length, the reference current sets every mirror, and the switches give
width, finger count and model. The corner conditions vdd, temperature, Fs,
Vref, cload and rload come from the specification, one column a corner.
Each corner reads the tables of its own process and temperature.

2.2 Operating point
-------------------

``apuzel/sizing/bias.py`` solves the OTA's bias chain from the tables. The
diode-connected references give the gate voltages of the mirrors and
cascodes. The tail and the output sources mirror the reference at the
voltages across them, the pair's gates sit at vcmi and the outputs at vcm,
and the sinks carry half the tail plus the branch, as the CMFB sets them.
Each device then has its current, gm, gds, gmb and capacitances at its own
bias. The supply current is the tail, both output branches and the three
reference branches.

2.3 Small-signal network
------------------------

``apuzel/sizing/network.py`` builds one differential half of the filter in
each phase, with the nodes out, load, sum, top, the bottom plates of Cs and
Cr, the two CMFB plates, and the OTA's output current as a state. The OTA
is the pair's gm with one pole at the folding node and the output
conductance of both cascodes. The switches are conductances from the switch
tables at their signal level, their drain capacitance and gate overlap sit
on each terminal, and a closed switch adds half its channel to each side.
cload hangs behind rload on the node load.

The loop gain of each phase is the return ratio of the OTA current source,
which gives the unity frequency and phase margin of each phase. The GBW is
that of the OTA alone with its phase 2 load, as the loop bench reports it.
A0 is gm times the folding node's current share over the output
conductance.

2.4 Slew and settling
---------------------

The slew is 2 I_out / C_load, with I_out the branch current of one side and
C_load the capacitance that an output drives in phase 2: its drains, the
CMFB plates, cload, the switches' capacitance and Ci in series with everything
on the summing node.

The settling error repeats the step bench's transfers on the half circuit.
Each phase is advanced exactly by the matrix exponential of the linear
network over steps of 10 ps, and the OTA current is clipped at the branch
current in every step. Each measured transfer starts from a settled output
at its previous level and is run three times, as the bench runs it. The
first run has nominal phases, the second has that transfer's phase 1 and
phase 2 ten times longer, and the third has a long phase 1 and a nominal
phase 2. The switches take their least conductance
over the output swing. The figure is the largest difference over the
measured transfers, as a share of the 1 V full-scale step.

2.5 Noise, gain and pole
------------------------

The sampled noise, referred to the differential input, is the formula of
"hpf1 noise", section 2.2, with white switches:

::

    noise^2 = 20 kT/Cs + 25 s2 + 8 s1

Here s2 is the OTA noise held on Ci in phase 2 less the summing node's own
charge through qh, and s1 the noise of the load node in phase 1, each
integrated over the network's transfer from 1 kHz to 100 GHz. The OTA's
input-referred density holds the channel noise of the pair, the sinks and
the sources. The gain coefficient and the pole come from the charge balance
with A0 and the summing node's capacitance, and the pole error is taken
against the thesis pole (A0 - 0.99)/(A0 + 3.51).

2.6 Area
--------

The area is the footprint that the layout generators compute for the
floorplan, the OTA, the switch rows and the capacitor array with its
dummies side by side, with a routing channel between each pair. No
separate estimate is made. The array places every capacitor about a common
centre, which a single unit can't share, so every capacitor needs at least
two units.

2.7 Views
---------

The schematic netlist gives its devices no drain and source areas, so it
simulates without junction capacitance. The model has a view of each kind,
set by ``--view``: the layout view, the default, counts the drawn
junctions, and the schematic view leaves them out. Every comparison with
the schematic benches in this document uses the schematic view.

3 Use
=====

``python -m apuzel.cli predict`` prints the predicted figures of
``design/hpf1.yaml``, one column a corner, and marks with * the corner of
each row that lies nearest to its limit. ``--design`` before the command
names another design file, and ``--tables`` and ``--limits`` other tables
and specifications. On 2026-12-23 the command printed a time of 4.6 and
5.2 s in two runs on eight idle cores, and 3.8 s held to two cores.

The printed figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Figure
     - Unit
     - Meaning
   * - a0_db
     - dB
     - OTA DC gain, row dc_gain
   * - ugf_mhz, ugf1_mhz, ugf2_mhz
     - MHz
     - loop unity frequency, the lower and that of each phase, row loop_ugf
   * - pm_deg, pm1_deg, pm2_deg
     - deg
     - phase margin, the worse and that of each phase, row phase_margin
   * - gbw_mhz, gm_ms
     - MHz, mS
     - OTA GBW with its phase 2 load, and the pair's gm
   * - slew_v_us
     - V/us
     - differential slew, row slew
   * - settle_pct
     - %
     - settling error, row settling
   * - noise_uv, switch_uv, ota_uv
     - uV
     - sampled noise and its switch and OTA parts, row noise
   * - supply_ua
     - uA
     - supply current, row supply_current
   * - gain, pole_error, qh
     -
     - gain coefficient, pole error and qh, rows gain_coefficient and
       pole_match
   * - area_um2
     - um2
     - footprint of the floorplan, row area

4 Hand method
=============

4.1 Rules
---------

``python -m apuzel.cli size --method hand --out design/hpf1_hand.yaml``
sizes the filter by today's hand method, which ``make hand`` runs. It
starts from ``design/hpf1.yaml`` and the tables at tt and keeps every
device group's current density, so its gm/ID, and its length. The rules
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Quantity
     - Rule
   * - Cs
     - 4kT/Cs at the hottest corner equal to the square of the noise row,
       rounded up to whole units and at least two
   * - GBW
     - the larger of 5 Fs and the GBW whose tau = (3 + b)/(2 pi GBW) settles
       to the settling row in the phase less its dead time, into a phase 2
       load of cload, the CMFB plates and Ci in series with Cs, Cr and the
       pair's gates
   * - pair and tail
     - the pair's gm for that GBW, at the template's gm/ID, in an even
       number of fingers, and twice its current in the tail
   * - output branch
     - slew of 4 Fs Vref into the same load
   * - mirrors
     - whole fingers of the reference current, and source fingers added
       until the sinks carry a whole number of fingers
   * - cascodes
     - fingers for the branch current at the template's density, and
       longer if A0 at tt falls short of 45 dB plus 6 dB of margin
   * - switches
     - finger counts scaled with Cs

The generated file records the method's own figures at tt, which the
following table gives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Unit
   * - Cs
     - 2
     - units of 0.812 pF
   * - GBW target, set by the settling rule
     - 248.2
     - MHz
   * - slew target
     - 57.1
     - V/us
   * - phase 2 load
     - 3.665
     - pF
   * - pair gm
     - 5.716
     - mS
   * - tail current, target
     - 0.904
     - mA
   * - branch current, target
     - 0.105
     - mA
   * - A0 at tt
     - 62.44
     - dB

Whole fingers give a tail of 12 fingers at 1.009 mA and a branch of four
source fingers at 162.5 uA in the operating point of section 2.2.

4.2 Area
--------

The hand design's footprint is 392.51 um by 197.29 um, 77438 um2, against
594.725 um by 283.525 um, 168619 um2, for ``design/hpf1.yaml``. Its array
of 28 units and 28 dummies alone takes 205.84 um by 180.425 um, so both
miss the area row of 15000 um2 with the present unit of 0.812 pF.

5 Prediction comparison
=======================

``python -m apuzel.checks.prediction design/hpf1.yaml design/hpf1_hand.yaml``,
which ``make check-prediction`` runs, simulates both designs on the
schematic netlist at tt and at each compared figure's worst predicted
corner. The deck ``benches/ota_devices.sp`` gives the pair's gm, the loop
bench the GBW and the step bench the slew. A figure is within when the
prediction lies within 20 % of the simulation. The run of 2026-12-24 on six
parallel runs took 133 s and gave the figures of the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 13 13

   * - Design
     - Corner
     - gm model (mS)
     - gm bench (mS)
     - GBW model (MHz)
     - GBW bench (MHz)
     - slew model (V/us)
     - slew bench (V/us)
   * - hpf1
     - tt
     - 46.35
     - 44.91
     - 922.2
     - 889.1
     - 245.5
     - 205.7
   * - hpf1
     - ss_hot
     - 38.69
     - 38.05
     - 818.1
     - 786.4
     - 246.3
     - 212.1
   * - hpf1
     - sf_hot
     - 38.89
     - 38.19
     - 754.9
     - 732.2
     - 246.1
     - 213.3
   * - hpf1
     - ff_cold
     - 54.74
     - 52.44
     - 1025
     - 984.1
     - 245.0
     - 199.2
   * - hand
     - tt
     - 6.213
     - 6.049
     - 240.0
     - 233.8
     - 86.80
     - 79.47
   * - hand
     - ss_hot
     - 5.203
     - 5.126
     - 204.6
     - 201.4
     - 87.02
     - 79.86
   * - hand
     - sf_hot
     - 5.242
     - 5.149
     - 200.6
     - 195.3
     - 86.97
     - 79.66
   * - hand
     - ff_cold
     - 7.373
     - 7.056
     - 277.9
     - 265.6
     - 86.67
     - 79.24

The worst predicted corner of both designs is ss_hot for gm, sf_hot for
GBW and ff_cold for slew. 23 of the 24 compared figures lie within 20 %.
The slew of ``design/hpf1.yaml`` at ff_cold is predicted 23.0 % high and
misses. It stands as a listed miss of ``tests/test_prediction.py`` and
section 8 gives its cause. Every prediction of the table lies above its
simulation, gm by 1.5 to 4.5 %, GBW by 1.6 to 4.6 % and slew by 9.0 to
23.0 %.

6 Hand design on the benches
============================

The hand design was signed off on its schematic netlist with
``signoff run signoff/hpf1.toml --only spec`` on a copy of the tree whose
``design/hpf1.yaml`` was ``design/hpf1_hand.yaml``, on 2026-12-24 in 672 s
on two cores. The following table gives its figures at tt and at the worst
of the eleven corners of the specification beside the model's schematic
view, which covers those corners alone. The gain coefficient was simulated
on 30 mismatch samples at tt only, so its worst entry is the least of the 60
fitted gains, and the model has no mismatch. The area is the model's
footprint, since the filter has no layout to measure.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 20 12 20 4

   * - Row
     - Limit
     - bench tt
     - bench worst
     - model tt
     - model worst
     - Met
   * - dc_gain (dB)
     - at least 50
     - 62.45
     - 58.73 ff_hot
     - 62.44
     - 59.87 ff_hot
     - yes
   * - loop_ugf (MHz)
     - at least 143
     - 61.79
     - 50.64 ff_hot
     - 63.8
     - 53.8 sf_hot
     - no
   * - phase_margin (deg)
     - at least 55
     - 96.50
     - 94.92 ff_cold
     - 96.9
     - 95.4 ff_cold
     - yes
   * - slew (V/us)
     - at least 57
     - 79.47
     - 78.36 ff_hot
     - 86.8
     - 86.7 ff_cold
     - yes
   * - settling (%)
     - at most 0.1
     - 6.04
     - 11.71 fs_hot
     - 5.33
     - 7.42 ss_hot
     - no
   * - noise (uV rms)
     - at most 250
     - 414.8
     - 480.1 ss_hot
     - 407.2
     - 467.0 ff_hot
     - no
   * - supply_current (uA)
     - at most 400
     - 1427
     - 1461 sf_hot
     - 1454
     - 1488 fs_hot
     - no
   * - gain_coefficient
     - 0.485 to 0.505
     - 0.4853 to 0.4939
     - 0.4853 sample 14
     - 0.49863
     - 0.49882 ss_cold
     - yes
   * - pole_match
     - -0.001 to 0.001
     - 1.39e-4
     - tt only
     - -2.21e-4
     - tt only
     - yes
   * - area (um2)
     - at most 15000
     - no layout
     - no layout
     - 77438
     - 77438
     - no

The two crossings of ``signoff/hpf1.toml`` read worse still, loop_ugf
48.20 MHz and settling 13.92 % at ss_hot_rc_high and noise 496.0 uV at
ff_hot_rc_low. The OTA's own rows of the same run, on the bench
``benches/ota_op.sp``, met every limit but ota_loop_ugf, which read 26.6 to
38.1 MHz against 143 MHz. That bench drives the OTA into a fixed network
with Cs of 4 pF, not the hand design's 1.62 pF.

7 Where the hand method misses
==============================

The rows that the hand method misses, meets at their edge or oversizes are
given with their causes in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Row
     - Outcome
     - Cause
   * - loop_ugf
     - missed
     - The rule sets the OTA's GBW, and the row holds the loop. The
       feedback factor in phase 2 is about 1/(1 + b + r), so the loop
       reaches 61.8 MHz at tt from a GBW of 234 MHz. At that ratio,
       143 MHz in the loop needs about 540 MHz of GBW
   * - settling
     - missed
     - The slew rule of 4 Fs Vref gives 57 V/us, at which the step bench's
       1 V full-scale transfer takes the whole 17.5 ns phase. The tau rule
       counts linear settling over the whole phase
   * - noise
     - missed
     - 4kT/Cs counts one switch. The switches of both halves and both
       phases give 20 kT/Cs at the differential input, 260 uV at 125 C
       with two units, before the OTA's 25 s2 + 8 s1
   * - gain_coefficient
     - met at its edge
     - The method has no rule for it. The fitted gains lie 0.9 to 2.7 %
       under the model's 0.4986, which has neither mismatch nor the
       settling error of 6.0 % that the same design shows at tt, and the
       least clears the row by 3e-4. No run separates the two causes
   * - supply_current
     - missed
     - The GBW of 248 MHz into 3.665 pF needs 5.7 mS of pair gm, about
       0.9 mA of tail at the template's gm/ID
   * - area
     - missed
     - The array of the unit capacitor of the template already exceeds the
       row, and the method has no rule for area
   * - slew
     - oversized
     - The sink rule adds a fourth source finger, which makes the branch
       162.5 uA where the rule asks for 104.7 uA, so 78 V/us where 57
       would do
   * - phase_margin
     - oversized
     - 94.9 degrees at worst. The loop crosses unity far below the folding
       node's pole, which a loop at 143 MHz would come nearer to
   * - dc_gain
     - oversized
     - The template's cascode lengths give 62.4 dB at tt, so the 51 dB of
       the rule never lengthens them. The margin is 8.7 dB at ff_hot

8 Limits of the model
=====================

The model's known gaps against the schematic benches are listed in the
following table. They come from the comparison run of section 5, the run of
section 6 and the full sign-off run of ``design/hpf1.yaml`` on 2026-12-24
that "hpf1 filter", section 5, reports, each against the model's schematic
view at the eleven corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Gap
   * - slew
     - 9.0 to 23.0 % high. In the step bench of the full sign-off run, at
       tt and at ff_cold, the falling output passes 80 % of its change
       about 2 ns before the rising one, and the common mode dips to
       0.78 and 0.75 V. The rising output then slews on alone, so the
       fitted differential slope is lower than 2 I_out / C_load. The model
       has no common mode
   * - ugf1
     - 3.9 to 24.1 % high, the phase 1 loop, whose load is the output's
       own capacitance and Cr behind the cross switch. ugf2 reads from
       1.7 % low to 8.6 % high
   * - settling
     - The linear network with a clipped current has no common-mode kick
       of unequal slewing. On the hand design, where slewing takes most
       of the phase, it reads from 39 % under to 18 % over the bench. On
       ``design/hpf1.yaml`` the bench reads from 0.55 times the model at
       ss_hot to 213 times at ff_cold, 12 times at tt, and the model puts
       the worst corner at ss_hot where the bench has sf_cold
   * - noise
     - 0.1 to 2.8 % under the bench on the hand design and 10.5 to 14.4 %
       under it on ``design/hpf1.yaml``, 232.5 against 264.7 uV at tt. The
       model refers the OTA's noise to its input, so its output noise
       falls with the OTA's gain above the loop's unity frequency. There
       the channel noise of the output sinks and sources reaches the
       sampled output directly ("Apuzel architecture", section 3.3), and
       the model leaves that part out
