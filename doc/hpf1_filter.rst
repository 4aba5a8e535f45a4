.. ------------------------------------------------------------------------
.. hpf1_filter.rst    datasheet of the filter schematic and its benches
.. ------------------------------------------------------------------------

===========
hpf1 filter
===========

1 Function
==========

``hpf1`` is the first loop filter of the high-pass sigma-delta modulator, a
fully differential switched-capacitor integrator with the response
H(z) = 0.5 z^-1 / (1 + z^-1). In phase 1 each Cs samples its input and each
Cr samples the opposite output, with their summing-side plates at vcmi. In
phase 2 the input plate of Cs moves to refp or refn by the decision, the
output plate of Cr moves to vcm, and both summing-side plates join the OTA
input, where Ci integrates the charge. The crossing of Cr gives
v[n] = -v[n-1] + 0.5 u[n-1] with u = x - y Vref, x = v(inp) - v(inn) and
Vref = v(refp) - v(refn).

The sizes in the filter section of ``design/hpf1.yaml`` are a hand-chosen
starting point, and the sizer will replace them. The filter has a schematic,
written by ``make schematics`` and netlisted by xschem, and no layout yet, so
every figure below comes from the schematic netlist.

2 Ports
=======

The ports are listed in the following table, in the order of the subcircuit
and of the symbol ``xschem/hpf1.sym``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input x
   * - outp, outn
     - output
     - differential output
   * - refp, refn
     - input
     - DAC references, vcm plus and minus Vref/2
   * - vcm
     - input
     - signal and output common mode, 0.9 V
   * - vcmi
     - input
     - summing-node common mode, 0.35 V
   * - ibias
     - input
     - reference current of the OTA, 40 uA into the cell
   * - ck1, ck1d, ck2, ck2d
     - input
     - phase 1, delayed phase 1, phase 2, delayed phase 2
   * - ck1b, ck1db, ck2b, ck2db
     - input
     - their complements
   * - ck2p, ck2n, ck2pb, ck2nb
     - input
     - delayed phase 2 gated by the decision and by its inverse, with complements
   * - vdd, vss
     - supply
     - 1.8 V and ground

3 Circuit
=========

3.1 Capacitors
--------------

Every capacitor is a row of repeated cap_mim_m3_1 units of 20 by 20 um, one
instance each, 0.812 pF a unit at the typical corner. The units of each half
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 20 36

   * - Capacitor
     - Units
     - Value
     - Top plate
     - Bottom plate
   * - Cs
     - 5
     - 4.06 pF
     - topp (p half)
     - csp, switched to inp, refp or refn
   * - Ci
     - 10
     - 8.12 pF
     - sumn (p half)
     - outp
   * - Cr
     - 20
     - 16.24 pF
     - topp (p half)
     - crp, switched to outn or vcm

The p half takes inp and integrates onto outp through sumn, the OTA's inn.
The n half mirrors it with sump. Cs and Cr of a half share their top-plate
net, so one switch of each phase serves both.

3.2 Switches
------------

The switches of each half are given in the following table. A transmission
gate has its nfet gate on the clock and its pfet gate on the complement. The
plate switches carry vcmi alone and are nfets, and the signal switches are
LVT transmission gates, sized by hand against the worst Ron·W of the switch
tables at ss and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 20 24 18 38

   * - Switch
     - Connects
     - Clock
     - Devices (W by L in um)
   * - plate to vcmi
     - topp to vcmi
     - ck1
     - nfet_01v8, 80 by 0.15
   * - plate to OTA
     - topp to sumn
     - ck2
     - nfet_01v8, 80 by 0.15
   * - input
     - csp to inp
     - ck1d
     - nfet_01v8_lvt 50 by 0.15, pfet_01v8_lvt 50 by 0.35
   * - references
     - csp to refp, csp to refn
     - ck2p, ck2n
     - nfet_01v8_lvt 50 by 0.15, pfet_01v8_lvt 50 by 0.35
   * - cross
     - crp to outn
     - ck1d
     - nfet_01v8_lvt 200 by 0.15, pfet_01v8_lvt 200 by 0.35
   * - common
     - crp to vcm
     - ck2d
     - nfet_01v8_lvt 200 by 0.15, pfet_01v8_lvt 200 by 0.35

In the n half the reference gates are swapped, csn to refn on ck2p and to
refp on ck2n, so that the block forms u = x - y Vref.

3.3 Clocks
----------

Each phase lasts half a period, 17.5 ns at Fs = 28.57 MHz. The clock edges of
the design file are 0.2 ns, the non-overlap 0.5 ns and the delay of the
delayed copies 0.5 ns. The early clock opens the plate switches first, the
delayed clock opens the signal switches 0.5 ns later, and the other phase
begins 0.5 ns after that. The early clock of a phase begins to fall 1.2 ns
before the phase ends, which is the sample instant of every figure below.

4 Benches
=========

4.1 Sources and runs
--------------------

The benches are command benches of ``signoff/hpf1.toml``, the scripts
``benches/loop.py`` and ``benches/step.py`` over the package ``apuzel.sim``.
Each reads the corner from signoff's environment, includes signoff's header
and the netlist under test, and writes its decks, raw files and logs in its
run folder. Every ngspice run takes one thread and the options reltol = 1e-4
and method = gear, with a largest step of 0.35 ns. A failed ngspice run, a
missing vector or a failed check ends the script with a non-zero code and
prints no figure. A step run at ss_cold with reltol = 1e-5 gave settle_pct
within 0.001 % of the figure of section 5, while a largest step of 0.875 ns
moved it by 0.015 %.

The sources are built from the schedule of cycles that a bench asks for, each
cycle with its input x, its decision y and the lengths of its two phases.
The supplies, the references and the reference current ramp up in 10 ns from
zero, the clocks begin at 20 ns, and the inputs change 0.5 ns into each phase
2, 1 ns after the input switches have opened. The operating values
vcm and vcmi, the reference current and the clock edges come from the design
file, and fs, Vref and cload from the corner.

4.2 Held phases
---------------

The loop bench holds a phase after its clocked transient. The nets that
float in a static phase, the summing nodes sump and sumn and the CMFB node
cmc, are held through 1e9 H inductors, which are stiff at DC and open in the
transient and at 10 Hz and above. Each hold source follows the output error
with about unit gain, differential on the summing nodes and common mode on
cmc, and four operating points in a row bring the outputs to their values at
the end of that phase in the transient. The servo is then frozen and one
more operating point is taken.

The hold check compares that frozen point with the transient. The outputs
count in differential and in common mode, and each hold source against its
net's transient value, so that a hold that leaks shows as a source that the
servo had to move. The bench fails beyond 5 mV on any of them.

4.3 loop
--------

The netlist is edited so that each output is broken twice: the output plates
of Ci move to a net of their own, and so do the output terminals of the OTA.
Zero sources in both breaks leave the transient unchanged. Tian's method
injects a differential voltage and then a differential current at one break.
In phase 2 the break lies between the OTA output and the output plates of Ci,
and in phase 1 between the OTA output and everything that it drives. The
edit finds the OTA as the instance of ``hpf1_ota`` in the schematic netlist,
and as the transistors with their gates on the cascode bias in a flat
netlist. Capacitors between an output and its summing node move with Ci.

A loop gain whose phase at 10 Hz lies more than 45 degrees from zero, which
is no negative feedback, or which rises above unity again after its first
crossing fails the run.

The transient runs 34 cycles from power-up with u = 0, x = +Vref and y = +1,
so that the output stays at zero. Phase 2 is held at the end of cycle 33 and
phase 1 at the end of cycle 34. The bench prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - ugf_mhz, pm_deg
     - lower unity frequency and worse phase margin of the two phases
   * - ugf1_mhz, pm1_deg, ugf2_mhz, pm2_deg
     - the same in each phase
   * - gbw_mhz, a0_db
     - OTA gain in phase 2, the loop gain over the feedback network's transfer
       to the summing node, at its unity crossing and at 10 Hz
   * - hold1_mv, hold2_mv
     - largest distance of the hold check in each phase

4.4 step
--------

The step bench runs twice. The first run starts from power-up with every
capacitor discharged and runs 32 cycles of u = 0, then one of u = -2 Vref,
which leaves the output at -Vref. The output common mode at the end of
phase 2 of the last two cycles must lie within 10 mV of vcm, where the next
stage takes the output, or the bench fails. The run ends with all clocks low
and writes the state of every node.

The second run holds four copies of the filter, each started from that state
by initial conditions, and runs three cycles with u = 0: x = -Vref and y = -1,
then x = +Vref and y = +1, then x = -Vref and y = -1. Each transfer is a
full-scale step of 2 Vref, -Vref to +Vref and back, and each input plate of Cs
moves by Vref in phase 1. The copies differ only in their phase lengths,
given in nominal phases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Copy
     - Cycle 1, phases 1 and 2
     - Cycle 2, phases 1 and 2
     - Cycle 3, phase 1
   * - short
     - 1 and 1
     - 1 and 1
     - 1
   * - long
     - 10 and 10
     - 10 and 10
     - 10
   * - long2
     - 1 and 10
     - 1 and 10
     - 1
   * - long1
     - 10 and 1
     - 10 and 1
     - 10

The output of the short copy is compared with each other copy at the end of
both transfers and of the phase 1 after each. The bench prints the following
figures.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - slew_v_us
     - the lower of the two transfers, each the slope of the output fitted from
       20 % to 80 % of its change after the last crossing of 20 % before 80 %,
       signed in the direction of the transfer
   * - settle_pct
     - largest error of the short copy against the long copy, as a share of
       2 Vref
   * - settle_phase2_pct, settle_phase1_pct
     - the same against long2 and long1, printed only
   * - supply_ua
     - mean current from vdd over the two whole cycles of the short copy
   * - cm1_mv, cm2_mv, cm_phase1_mv
     - output common mode from vcm at the end of phase 2 of the last two
       cycles before the steps, and at the end of the last phase 1

5 Results
=========

The figures of ``signoff run signoff/hpf1.toml`` on 2026-12-22 on the
schematic netlist, at the commit that adds this datasheet, are given in the
following table for tt, ss_cold and ff_hot, with the worst of all eleven
corners last.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Worst
   * - loop unity frequency, phase 1 (MHz)
     - 226.5
     - 322.7
     - 180.7
     - 180.7 at ff_hot
   * - loop unity frequency, phase 2 (MHz)
     - 246.1
     - 381.1
     - 187.2
     - 187.2 at ff_hot
   * - phase margin, phase 1 (deg)
     - 105.3
     - 112.4
     - 104.2
     - 100.8 at ff_cold
   * - phase margin, phase 2 (deg)
     - 110.0
     - 114.8
     - 109.7
     - 105.4 at ff_cold
   * - OTA GBW with the phase 2 load (MHz)
     - 886
     - 1151
     - 710
     - 710 at ff_hot
   * - slew (V/us)
     - 134.0
     - 130.0
     - 136.3
     - 127.9 at fs_cold
   * - settling (%)
     - 0.038
     - 0.053
     - 0.116
     - 0.258 at ss_hot
   * - supply current (mA)
     - 8.48
     - 8.44
     - 8.67
     - 8.72 at sf_hot

The rows loop_ugf (at least 143 MHz), phase_margin (at least 55 degrees) and
slew (at least 57 V/us) are met on the schematic at every corner. The
settling row (at most 0.1 %) is missed at seven corners, and the supply
current is about 22 times the stretch row of 400 uA.

The margin exceeds 90 degrees, and the unity frequencies lie above the OTA's
own loop row, because the resistance of the plate and cross switches in
series with Cs, Cr and the phase 1 load adds a zero near the unity frequency.
A loop run at tt with every switch of the filter ten times wider gave 128.6
and 163.2 MHz and 86.7 and 86.9 degrees in phases 1 and 2, where the wider
switches' junctions also add to the loads. The loop row therefore rests on
the switch resistance as drawn, and a sizer that widens the switches must
keep it.

The settling error is the sum of errors of both signs. At ss_cold the short
copy lies 0.053 % from the long one, while phase 2 alone leaves 0.39 % and
phase 1 alone 0.32 %. Three sizings were run at tt, ss_cold and ss_hot. The
first hand sizing, with CMFB plates of 8 and 6 um and a 6.16 mA tail, left
0.38 to 0.63 %, almost all of it in the phase 1 that follows a transfer,
where the output common mode recovers slowly from the charge that Cr draws.
Plates of 16 and 12 um, with the tail raised to 6.96 mA to keep the OTA's
own loop row, give the figures above. Plates of 24 and 18 um gave 0.15 % at
tt and 0.43 % at ss_hot, and the common mode missed its 10 mV at ss_cold.

6 Checks
========

The tests of the benches are listed in the following table. The fixtures are
``tests/cases/ideal_filter.spice``, the filter with ideal capacitors and
clocked conductances in place of the switches, and
``tests/cases/filter_ota.spice``, a single-pole OTA of 40 mS, 100 kOhm and
0.5 pF with an output current limited to imax and an ideal common mode.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - What it checks
   * - loop against hand
     - the fixture filter in both phases, unity frequency and margin within
       2 % of gm beta over the output's admittance, and the GBW and A0 of
       phase 2
   * - held source off by 1 mV
     - 1 mV added to the phase 2 summing-node source after the servo is
       frozen must fail the hold check
   * - leaky node at 125 C
     - an off nfet of 20 um on a summing node at tt_hot passes on the
       inductor and fails when the hold is a 1 TOhm resistor
   * - clipped output current
     - the fixture with imax = 300 uA slews within 10 % of 2 imax over the
       phase 2 load
   * - combined settling
     - the fixture with gm = 12.5 mS and 12 Ohm in the phase 1 switches fails
       0.1 % against the long copy, while long2 and long1 alone each pass
   * - filter sign
     - the schematic netlist with the fixture OTA and u = 0 changes the sign
       of its output every cycle, and with Cr wired to its own half it does
       not
   * - command scripts
     - the loop script prints its figures on the fixture, and both scripts
       fail on a missing and on a garbled netlist
   * - checks and edits
     - the hold, common-mode, loop, slew, settling, supply and sign checks
       just either side of their limits, in both orders where a worst is
       taken, and on garbled data, and the netlist edits on a hierarchical
       and a flat netlist

``tests/test_benches.py`` holds the simulated cases and ``tests/test_sim.py``
the rest.

7 Run times
===========

On one core of its own, taken by taskset while tests ran on other cores, a
run on the schematic netlist took the times in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - loop
     - 11.8 s
     - 11.8 s
     - 11.5 s
   * - step
     - 26.7 s
     - 27.4 s
     - 28.3 s

The six runs average 19.6 s. About 4 s of each ngspice run is the loading of
the kit's models, which the step bench pays twice.

8 Open points
=============

The settling row is missed on the schematic. The output common mode ends
phase 1 up to 11 mV above vcm at the hot corners, because the CMFB refreshes
in that phase, and the step bench prints it without judging it. No figure of
the filter is taken on an extracted netlist yet, since the filter has no
layout.
