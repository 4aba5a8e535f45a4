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
     - nfet_01v8, 50 by 0.15
   * - plate to OTA
     - topp to sumn
     - ck2
     - nfet_01v8, 150 by 0.15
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
     - nfet_01v8_lvt 200 by 0.15, pfet_01v8_lvt 600 by 0.35
   * - common
     - crp to vcm
     - ck2d
     - nfet_01v8_lvt 200 by 0.15, pfet_01v8_lvt 200 by 0.35

In the n half the reference gates are swapped, csn to refn on ck2p and to
refp on ck2n, so that the block forms u = x - y Vref. The pfet of the cross
switch is three times the nfet's width, so that the gate has about the same
resistance at an output near 1.15 V as near 0.65 V. Section 6 gives the
reason, and section 7 the reason for the width of the plate switches.

3.3 Clocks
----------

Each phase lasts half a period, 17.5 ns at Fs = 28.57 MHz. The clock edges of
the design file are 0.5 ns, the non-overlap 0.5 ns and the delay of the
delayed copies 0.5 ns. The early clock opens the plate switches first, the
delayed clock opens the signal switches 0.5 ns later, and the other phase
begins 0.5 ns after that. The early clock of a phase begins to fall 1.5 ns
before the phase ends, which is the sample instant of every figure below.
The edges were 0.2 ns until the pole repair of section 7.

4 Benches
=========

4.1 Sources and runs
--------------------

The benches are command benches of ``signoff/hpf1.toml``, the scripts
``benches/loop.py``, ``benches/step.py``, ``benches/coef.py`` and
``benches/pole.py`` over the package ``apuzel.sim``, and
``benches/noise.py``, which "hpf1 noise" describes.
Each reads the corner from signoff's environment, includes signoff's header
and the netlist under test, and writes its decks, raw files and logs in its
run folder. Every ngspice run takes one thread and the options reltol = 1e-4
and method = gear, with a largest step of 0.35 ns. A failed ngspice run, a
missing vector or a failed check ends the script with a non-zero code and
prints no figure.

The sources are built from the schedule of cycles that a bench asks for, each
cycle with its input x, its decision y and the lengths of its two phases.
The supplies, the references and the reference current ramp up in 10 ns from
zero, the clocks begin at 20 ns, and the inputs change 0.5 ns into each phase
2, 1 ns after the input switches have opened. The operating values
vcm and vcmi, the reference current and the clock edges come from the design
file, and fs, Vref and cload from the corner. The figures assume ideal
sources at every port. A source resistance at the references, the common
modes, the clocks or the inputs lowers the pole p.

4.2 Held phases
---------------

The loop, coef, pole and noise benches hold a phase after their clocked
transient.
The nets that float in a static phase, the summing nodes sump and sumn and
the CMFB node cmc, are held through 1e9 H inductors, which are stiff at DC
and open in the transient and at 10 Hz and above. Each hold source follows
the output error with about unit gain, differential on the summing nodes and
common mode on cmc, and four operating points in a row bring the outputs to
their values at the end of that phase in the transient. The servo is then
frozen and one more operating point is taken. The servo hands each new value
to its hold source as an ngspice vector, because a value substituted as
text keeps six digits and resolves a summing node only to 1 uV. On the coef
bench's fixture of A0 = 4000 the held outputs then missed their target of
0.52 mV by all of it, and now miss it by 0.4 uV.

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

The step bench runs ngspice four times. The first run starts from power-up
with every capacitor discharged and runs 32 cycles of u = 0, one of u = -2
Vref, which leaves the output at -Vref, and then the seven measured cycles
at nominal phases, ending with the phase 1 of an eighth. The output common
mode at the end of phase 2 of the two cycles before the measured ones must
lie within 10 mV of vcm, where the next stage takes the output, or the bench
fails. The run writes the state of every node.

The measured cycles take the output of the ideal filter through the levels
of the following table, in units of Vref, each cycle's input and decision
chosen so that v[n] = -v[n-1] + 0.5 (x - y Vref). The first two transfers are
the full-scale steps that give the slew. Transfers 1 to 6 are settled. The
level that Cr captures in their phase 1 covers 0 to Vref and their steps 0.3
to 2 Vref.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Transfer
     - From
     - To
     - Level
     - Step
     - x
     - y
   * - 0
     - -1
     - 1
     - 1
     - 2
     - -1
     - -1
   * - 1
     - 1
     - -1
     - 1
     - 2
     - -1
     - -1
   * - 2
     - -1
     - 0
     - 1
     - 1
     - -1
     - 1
   * - 3
     - 0
     - 0.3
     - 0
     - 0.3
     - -0.4
     - -1
   * - 4
     - 0.3
     - -1
     - 0.3
     - 1.3
     - -0.4
     - 1
   * - 5
     - -1
     - 0.5
     - 1
     - 1.5
     - 0
     - 1
   * - 6
     - 0.5
     - 0.2
     - 0.5
     - 0.3
     - 0.4
     - -1

Each settled transfer has four runs, all resumed by initial conditions from
the state of the first run at the start of that transfer's phase 1, so that
they are alike up to there. They differ in their phase lengths, given in
nominal phases in the following table, and stop after the last phase given.
The short, alone and phase1 runs go three transfers to an ngspice run, since
the solver's time grows faster than the number of copies, and the both runs
of all six transfers share one more, because their long phases would hold
every other copy to the small time step for three times as long.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Run
     - Transfer, phases 1 and 2
     - Following phase 1
     - Read at the end of
   * - short
     - 1 and 1
     - 1
     - the transfer and the following phase 1
   * - both
     - 10 and 10
     - 10
     - the same
   * - alone
     - 10 and 1
     - none
     - the transfer
   * - phase1
     - 1 and 10
     - none
     - the transfer

Every run is read against the both run at the same phase end, and the error
is given as a share of 2 Vref. The bench prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - slew_v_us
     - the lower of transfers 0 and 1, each the slope of the output fitted
       from 20 % to 80 % of its change after the last crossing of 20 %
       before 80 %, signed in the direction of the transfer
   * - settle_pct
     - the largest of settle_both_pct and settle_alone_pct
   * - settle_both_pct
     - largest error of the short run over both its phase ends and every
       transfer
   * - settle_alone_pct
     - largest error of the alone run, the transfer phase short with
       phase 1 long in both runs
   * - settle_phase1_pct
     - largest error of the phase1 run, printed only
   * - settle_worst_transfer
     - the transfer of settle_pct
   * - t<n>_both_pct, t<n>_alone_pct, t<n>_phase1_pct
     - the signed errors of transfer n
   * - t<n>_level_v, t<n>_step_v
     - its captured level and its step, from the first run
   * - supply_ua
     - mean current from vdd over the seven whole measured cycles of the
       first run
   * - out<n>_v
     - the output at the end of transfer n in the first run
   * - cm1_mv, cm2_mv, cm_phase1_mv
     - output common mode from vcm at the end of phase 2 of the last two
       cycles before the measured ones, and at the end of the next phase 1

The largest time step of every run is 0.35 ns. Runs at tt on the sizing
before the repair of section 6, with all transfer runs in one ngspice run,
read settle_pct as 0.0671, 0.0648 and 0.0641 % with largest steps of 0.35,
0.175 and 0.0875 ns in the transfer runs, and 0.117 % with 1.75 ns. The step
of 0.35 ns reads about 0.003 % high, on the safe side. Splitting the
copies over several ngspice runs, which then take different time steps,
moved no reading at tt by more than 0.0006 %.

4.5 coef
--------

The coef bench measures the coefficients as the modulator uses them, at the
specified clock. One ngspice run starts from power-up with 16 cycles of
u = 0 and then runs the 40 recorded cycles and three closing cycles. Twice
as many power-up cycles, as the step bench runs, moved no coefficient by
more than 3e-6 at tt and ss_cold. The
recorded inputs are 40 evenly spaced levels from -Vref to +Vref in an order
shuffled with the fixed seed 1103, so that every record reaches both ends of
the range. The decisions come from a first-order loop around the ideal
filter, computed before the run. Its comparator sees the previous output and
takes the polarity that shrinks it, so the ideal output stays within Vref
while x stays independent of it. Independent random decisions would walk the
output out of its swing, since the filter is an integrator at Fs/2. The
closing cycles bring the ideal output to zero and keep it there.

The output at the end of each phase 2 is fitted by least squares to the
following form, where n counts the recorded cycles and y[0] is the decision
of the last power-up cycle.

.. code-block:: text

   v[n] = -p v[n-1] + gx x[n] - gy Vref y[n] + k y[n-1] + c

The term k y[n-1] is a charge that the plate switch of phase 2 leaves on the
summing node when it opens. It follows the decision, because the charge
splits by the resistance of the reference switch still closed on the other
plate of Cs, which differs at refp and refn. The charge stays on the summing
node into the next transfer. Since the decisions follow the output, a fit
without the term gives a biased p. The regressors, each scaled to unit
length, must have a condition number of at most 100, and the fit needs three
cycles for each coefficient, or the run fails.

At the end of the last closing cycle the bench holds phase 2 as section 4.2
describes and drives the references with a differential AC source of 1 V.
A0 is the differential output over the differential summing node at 10 Hz.
A phase of that ratio more than 45 degrees from zero, which is no negative
feedback, fails the run. The bench prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - a0_db
     - A0 at the held end of the record, judged by the row dc_gain
   * - gain
     - gx and gy, printed twice under one name, so that the row
       gain_coefficient judges each with its sign
   * - gain_x, gain_y
     - the input gain and the decision gain
   * - pole, carry_mv, offset_mv
     - p, k and c of the fit
   * - residual_mv
     - rms residual of the fit
   * - swing_v
     - largest differential output of the record and the closing cycles
   * - end_mv
     - the output at the held end
   * - hold_mv
     - largest distance of the hold check

4.6 pole
--------

The pole bench runs the coef bench's method with phases ten times longer
and outputs of a few tens of millivolts, so that settling and the gain drop
at large outputs do not enter p. After the same power-up it records 20
cycles and three closing cycles, all with phases of 175 ns. The decisions
are drawn at random with the fixed seed 2207, and each input is the
decision's reference plus a step u drawn from -80 to +80 mV. The sign of u
turns where the ideal output would otherwise leave 40 mV. The largest time
step stays at 0.35 ns. On the sizing before the pole repair of section 7,
the bench read p at tt 2.3e-4 higher with a largest step of 3.5 ns than
with 0.35 and 0.175 ns, which agreed within 6e-6.

pole.error is the fitted p minus the thesis pole (A0 - 0.99)/(A0 + 3.51)
for the A0 that the same run measures at its held end. As diagnostics the
bench reads the capacitors of the netlist. b, r, qh and qs are the ratios
to Ci of Cs, Cr, the capacitance on the OTA input and that on the plates of
Cs and Cr that join it in phase 2, each the mean of the two halves. A
cap_mim_m3_1 unit counts as 2 fF/um2 over its sides grown by 0.15 um, the
kit's typical parameters. Device capacitances, the input pair's gates and
the switch junctions, are no capacitors of the netlist, so qh and qs miss
them. The bench prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - error
     - fitted p minus the thesis pole, judged by the row pole_match at tt
   * - pole, thesis_pole
     - the fitted p and the thesis pole
   * - a0_db
     - A0 at the held end
   * - gain_x, gain_y, carry_uv
     - gx, gy and k of the fit
   * - b, r, qh, qs
     - the netlist's ratios
   * - ratio_pole
     - the pole of the charge balance for those ratios and A0, which
       "hpf1 design review", section 4, derives
   * - qh_fit
     - the qh for which that pole equals the fitted p
   * - residual_uv, swing_mv, hold_mv
     - rms residual, largest output and the hold check

5 Results
=========

The figures of ``signoff run signoff/hpf1.toml`` on 2026-12-24 on the
schematic netlist, with the sizing of ``design/hpf1.yaml``, are given in the
following table for tt, ss_hot and ff_hot, with the worst of all thirteen
corners last. These are the eleven corners of the specification and two
crossings of ``signoff/hpf1.toml`` at 125 C, ss_hot_rc_high with the kit's
resistors and MIM capacitors at their high corner and ff_hot_rc_low with
both at their low corner. cap_mim_m3_1 has 2.23 fF/um2 at the high corner
against 2.00 at the typical one.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - Worst
   * - loop unity frequency, phase 1 (MHz)
     - 244.9
     - 231.6
     - 202.5
     - 202.5 at ff_hot
   * - loop unity frequency, phase 2 (MHz)
     - 232.4
     - 211.1
     - 181.7
     - 181.7 at ff_hot
   * - phase margin, phase 1 (deg)
     - 107.5
     - 110.3
     - 107.2
     - 103.7 at ff_cold
   * - phase margin, phase 2 (deg)
     - 105.5
     - 109.4
     - 103.8
     - 101.6 at ff_cold
   * - OTA GBW with the phase 2 load (MHz)
     - 889
     - 786
     - 710
     - 710 at ff_hot
   * - slew (V/us)
     - 205.7
     - 212.1
     - 208.4
     - 191.1 at ss_hot_rc_high
   * - settling, short run (%)
     - 0.030
     - 0.011
     - 0.007
     - 0.069 at sf_cold
   * - settling, transfer phase alone (%)
     - 0.012
     - 0.010
     - 0.005
     - 0.022 at sf_cold
   * - supply current (mA)
     - 9.13
     - 9.34
     - 9.33
     - 9.38 at sf_hot
   * - output common mode before the steps (mV from vcm)
     - 2.1
     - 2.3
     - 7.2
     - 8.6 at fs_cold
   * - A0 at the held end of the coef record (dB)
     - 63.25
     - 61.71
     - 59.46
     - 59.46 at ff_hot
   * - input gain gx
     - 0.49821
     - 0.49794
     - 0.49748
     - 0.49742 at ff_hot_rc_low
   * - decision gain gy
     - 0.49862
     - 0.49825
     - 0.49778
     - 0.49774 at ff_hot_rc_low
   * - pole p at the specified clock
     - 0.996661
     - 0.995305
     - 0.993939
     - 0.993870 at ff_hot_rc_low
   * - carry k (mV)
     - -0.724
     - -0.698
     - -0.507
     - -1.026 at ss_cold

The rows dc_gain (at least 50 dB), loop_ugf (at least 143 MHz), phase_margin
(at least 55 degrees), slew (at least 57 V/us) and settling (at most 0.1 %)
are met on the schematic at every corner, settling with 31 % to spare at
sf_cold. The worst transfer is the full-scale one at every corner but
ss_hot, ff_hot and fs_hot, where it is transfer 4. The row noise (at most
250 uV) is missed at tt, the hot corners and both crossings, up to 319.4 uV
at ff_hot_rc_low, as "hpf1 noise", section 5, explains for the eleven
corners. The supply current is about 23 times the stretch row of 400 uA. The
A0 of the coef bench and the loop bench's A0, read in its own run from the
loop gain over the feedback network, agree within 0.001 dB at every corner.

The row gain_coefficient (0.485 to 0.505) holds over its 30 mismatch
samples at tt, and the row pole_match (-0.001 to 0.001) at tt, as the
following table gives. Each gain spreads over the samples by 5.3e-5 to
5.4e-5 in standard deviation, near the 6.4e-5 that the kit's MIM mismatch of
4.7e-3 um over the square root of a unit's area gives for 5 units of Cs
against 10 of Ci.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - gx over the 30 samples
     - 0.49810 to 0.49830
   * - gy over the 30 samples
     - 0.49851 to 0.49870
   * - A0 over the 30 samples (dB)
     - 63.03 to 63.46
   * - pole bench at tt, fitted p
     - 0.996223
   * - thesis pole for the A0 of 63.25 dB
     - 0.996912
   * - pole.error
     - -6.90e-4
   * - pole bench gx, gy and k
     - 0.49850, 0.49883 and -721 uV
   * - qh_fit, with b = 0.5, r = 2 and qh = qs = 0 from the netlist
     - 0.504

The input gain lies 4e-4 under the decision gain at the specified clock and
3.3e-4 under it with long phases, where settling does not enter. The charge
balance gives b A0/(A0 + 1 + r + b + q) = 0.4987 at tt with q = 0.3,
against gy = 0.4986. The pole row holds with 31 % to spare on the
schematic, but with the extracted OTA in the filter it reads -9.53e-4
(section 5.2), so 4.7e-5 is left for the filter's layout. Its error is
about 1.6 times what the input pair alone would give, as section 7 explains.

The margin exceeds 90 degrees, and the unity frequencies lie above the OTA's
own loop row, because the resistance of the plate and cross switches in
series with Cs, Cr and the phase 1 load adds a zero near the unity frequency.
A loop run at tt on the sizing of 2026-12-22 with every switch of the filter
ten times wider gave 128.6 and 163.2 MHz and 86.7 and 86.9 degrees in phases
1 and 2, where the wider switches' junctions also add to the loads. The loop
row therefore rests on the switch resistance as drawn, and a sizer that
widens the switches must keep it.

5.1 Crossings
-------------

The plan's crossings at 1.8 V set the kit's resistors and MIM capacitors
against the transistors, high against ss and low against ff. Two of them
are corners of ``signoff/hpf1.toml`` and appear in the table above. The
other two were run once outside CI, with ``signoff sim`` on the loop, step,
coef and noise benches from a configuration that adds them to
``signoff/hpf1.toml``, on 2026-12-24. They meet every row that they judge
but the stretch row of supply current, as the following table gives, and
stay out of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_cold_rc_high
     - ff_cold_rc_low
   * - A0 (dB)
     - 65.39
     - 63.17
   * - loop unity frequency (MHz)
     - 313.2
     - 267.8
   * - phase margin (deg)
     - 114.9
     - 100.0
   * - slew (V/us)
     - 181.7
     - 226.6
   * - settling (%)
     - 0.064
     - 0.036
   * - noise (uV rms)
     - 229.3
     - 235.5

5.2 With the extracted OTA
--------------------------

``make sim-mixed`` runs benches on the filter's schematic netlist with the
extracted ``hpf1_ota`` in place of its schematic, which adds the OTA's
junctions and wiring. The step bench's figures of such runs on 2026-12-24,
at the corners where the schematic binds, are given in the following table.
The run at ss_cold_rc_high came from the configuration of section 5.1. The
pole bench at tt, run by ``make sim-mixed MIXED_BENCHES=pole
MIXED_CORNERS=tt`` in 4 min 1 s, read pole.error = -9.53e-4 with
qh_fit = 0.695, inside the row by 4.7e-5.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - sf_cold
     - ss_cold
     - ss_cold_rc_high
     - ss_hot_rc_high
   * - settling, short run (%)
     - 0.019
     - 0.055
     - stopped
     - stopped
     - 0.058
   * - settling, transfer phase alone (%)
     - 0.014
     - 0.024
     - stopped
     - stopped
     - 0.031
   * - slew (V/us)
     - 193.3
     - 194.3
     - stopped
     - stopped
     - 178.2
   * - output common mode before the steps (mV from vcm)
     - 6.4
     - 9.6
     - 12.4
     - 11.6
     - 1.0

The settling row holds where the bench runs through. At ss_cold and at the
crossing ss_cold_rc_high, with the MIM capacitors high at -40 C, the output
common mode ends phase 2 of the cycle before the steps more than 10 mV from
vcm, so the bench stops there without a figure. The same stop comes with
the plate switch to the summing node at 50 um, 12.3 mV at ss_cold. A probe
on a copy of the tree with that limit raised to 30 mV read 0.045 % at
ss_cold and 0.044 % at ss_cold_rc_high, so the common mode, not the
differential transfer, stops these runs. The extracted OTA slows the common
mode's recovery after the full-scale transfer, which ends 1.4 mV from vcm at
tt on the schematic and 6.4 mV with the extracted OTA.

6 Settling
==========

6.1 Mechanism
-------------

On the corrected bench the error lies in the phase 1 before a transfer, and
it grows with the level that Cr captures. When the cross switches close, Cr
of each half, held at vcm through phase 2, shares its charge with the output
that it samples, and the differential output falls by about half. The OTA
restores it, the rising output pulled up by its branch current alone and the
falling one pulled down by its sink less its branch, several times more, so
that the output common mode drops by tens of millivolts and recovers more
slowly than the differential. While it recovers at the end of phase 1,
common-mode current still flows into Cr through the cross switches. Their
transmission gates pass one output near 1.15 V on their pfet and the other
near 0.65 V on their nfet, with different resistances, so that the current
leaves a differential error on Cr, which phase 2 then transfers. A long
phase 1 lets the common mode settle and removes it.

A run at sf_cold of the full-scale transfer's reference, with every node
written, showed the common mode 1.9 mV above its final value at the end of
the nominal phase 1 and the voltages across the two Cr 0.2 mV apart from
the output, on the sizing with 1.24 mA branches and LVT CMFB switches.
On the sizing of 2026-12-22, the refresh plates of the CMFB ended phase 1 at
ss_cold 52 mV away from their final charge, because the regular switches of
2 um pass vcm and the bias reference near 0.85 V in the dead zone of their
gate.

The review's figures came from the bench that added the errors of two
transfers, and at the hot corners the two errors partly added. On the
corrected bench the sizing of 2026-12-22 read 0.059 % at ss_hot and missed
the row at tt_cold, ss_cold, ff_cold and sf_cold, 0.206 % at ss_cold the
worst.

6.2 Sizings tried
-----------------

The sizings tried are given in the following table, as settle_pct at the
three cold corners where the row was missed. Each was run with
``apuzel.sim.step.measure`` on the schematic netlist on 2026-12-23, at all
six transfers for the rows marked "all" and at transfers 1, 2 and 5, the
largest levels, for the others. Every row changes the sizing of 2026-12-22:
branch currents of 0.6 mA, CMFB switches of regular devices 2 um wide,
plates of 16 and 12 um and a cross pfet of 200 um.

.. list-table::
   :header-rows: 1
   :widths: 46 9 9 9 9 18

   * - Change
     - Runs
     - ss_cold
     - tt_cold
     - sf_cold
     - Supply at tt_cold
   * - none
     - all
     - 0.206
     - 0.173
     - 0.174
     - 8.33 mA
   * - branch current 0.76 mA, sinks of 53 fingers
     - all
     - 0.212
     - 0.164
     - 0.155
     - 8.66 mA
   * - branch current 0.92 mA, sinks of 55 fingers
     - all
     - 0.196
     - 0.148
     - 0.129
     - 8.98 mA
   * - branch current 1.08 mA, sinks of 57 fingers
     - all
     - 0.182
     - 0.134
     - 0.110
     - 9.30 mA
   * - branch current 1.24 mA, sinks of 59 fingers
     - all
     - 0.170
     - 0.123
     - 0.095
     - 9.63 mA
   * - CMFB switches 4 um
     - all
     - 0.196
     - 0.128
     - 0.156
     - 8.33 mA
   * - CMFB switches 8 um
     - all
     - 0.129
     - 0.125
     - 0.166
     - 8.33 mA
   * - CMFB switches 8 um, 0.92 mA
     - all
     - 0.099
     - 0.096
     - 0.122
     - 8.97 mA
   * - CMFB switches LVT, 2 um
     - 1, 2, 5
     - 0.111
     - 0.119
     - 0.154
     - 8.33 mA
   * - CMFB switches LVT, 4 um
     - 1, 2, 5
     - 0.112
     - 0.120
     - 0.154
     - 8.33 mA
   * - LVT CMFB switches, sense plates 24 um
     - 1, 2, 5
     - 0.125
     - 0.129
     - 0.163
     - 8.31 mA
   * - LVT CMFB switches, cross pfet 400 um
     - 1, 2, 5
     - 0.096
     - 0.088
     - 0.121
     - 8.33 mA
   * - LVT CMFB switches, cross pfet 600 um
     - 1, 2, 5
     - 0.083
     - 0.074
     - 0.106
     - 8.33 mA
   * - cross pfet 400 um
     - 1, 2, 5
     - 0.150
     - 0.115
     - 0.134
     - 8.34 mA
   * - LVT CMFB switches, 0.92 mA
     - 1, 2, 5
     - 0.091
     - 0.092
     - 0.115
     - 8.97 mA
   * - LVT CMFB switches, 1.24 mA
     - 1, 2, 5
     - 0.064
     - 0.066
     - 0.083
     - 9.62 mA
   * - LVT CMFB switches, 1.24 mA, refresh plates 8 um
     - 1, 2, 5
     - 0.066
     - 0.070
     - 0.088
     - 9.62 mA
   * - CMFB switches 8 um, 1.24 mA
     - 1, 2, 5
     - 0.071
     - 0.070
     - 0.090
     - 9.62 mA
   * - LVT CMFB switches, 0.92 mA, cross pfet 400 um
     - 1, 2, 5
     - 0.070
     - 0.062
     - 0.081
     - 8.97 mA
   * - LVT CMFB switches, 1.24 mA, cross pfet 400 um
     - all
     - 0.049
     - 0.043
     - 0.057
     - 9.62 mA
   * - LVT CMFB switches, 0.92 mA, cross pfet 600 um, chosen
     - all
     - 0.059
     - 0.052
     - 0.068
     - 8.97 mA
   * - LVT CMFB switches, 1.24 mA, cross pfet 600 um
     - all
     - 0.041
     - 0.036
     - 0.047
     - 9.62 mA
   * - plates 8 and 6 um
     - 1, 2, 5
     - 0.242
     - 0.200
     - 0.232
     - 8.34 mA
   * - plates 24 and 18 um
     - 1, 2, 5
     - failed
     - 0.183
     - failed
     - 8.44 mA
   * - every filter switch four times wider
     - 1, 2, 5
     - 0.088
     - 0.067
     - 0.065
     - 8.34 mA
   * - an ideal 50 mS pull of the output common mode to vcm
     - 1, 2, 5
     - failed
     - 0.023
     - 0.030
     - 8.31 mA

The rows of the ideal pull and of the 24 and 18 um plates that read
"failed" missed the bench's check of the output common mode before the
steps, by 12.1 mV and by 16.2 and 16.7 mV. The ideal pull, which fights the
CMFB's own level, brought the phase 1 part of the error to 0.007 % at
tt_cold and confirms the mechanism. Four times wider switches were not
run on the loop bench, and the review's run with ten times wider ones
missed the loop row.

A phase 2 ten times longer is the phase1 run of every transfer, whose
reading the bench prints. On the sizing of 2026-12-22 it was 0.173 % at
ss_cold, 0.149 % at tt_cold and 0.133 % at sf_cold. Ideal bias lines, which
the review tried on the bench before its correction, were not run again.

The branch current and the LVT CMFB switches each help, and neither is
enough alone. Wider regular CMFB switches help at ss_cold and not at
sf_cold, where the pfet is slow, while LVT devices of 2 um settle the
refresh at every cold corner, and 4 um gain nothing more. A wider cross
pfet balances the gate and removes most of what remains. Larger sense plates
make the error worse. Of the sizings that meet the row at every corner, the
one chosen costs 0.64 mA, half the supply of the 1.24 mA branches, and
leaves 32 % of the row at its worst corner. The OTA's own rows stay met with
the 0.92 mA branches (section 5 of "hpf1_ota OTA"), its area grows from
26434 to 30127 um2, and the CMFB switches become a row of LVT devices under
one lvtn shape.

The output common mode before the steps keeps its margin. It lies 8.60 mV
from vcm at fs_cold with the chosen sizing, against 8.57 mV before.

7 Pole
======

7.1 Mechanism
-------------

With the plate switches of 80 um and clock edges of 0.2 ns, the pole bench
read pole.error = -1.10e-3 at tt, outside the row, with qh_fit = 0.80. The
input pair's gate capacitance of 2.49 pF, read from ngspice at the held
phase 2 at tt, gives q = 0.31 against Ci, and that alone would leave
-4.2e-4. The rest comes from the plate switches. A run at tt
with the fixture OTA of A0 = 4000 and 1 pF of input capacitance in place of
``hpf1_ota`` read qh_fit = 1.01 against its 0.125. The same run with the
plate switches replaced by ideal conductances read 0.100, the ideal
filter's figure, and the carry k fell from -223 uV to 0.2 uV. With the
cross switches ideal instead it read 0.138, and with the reference switches
ideal k vanished while qh_fit stayed at 0.90.

When a plate switch opens, its channel charge splits between its two sides
by their impedances during the edge. On the plate side these are Cs and Cr
in series with the signal switches that are still closed, and their
resistance moves with the signal. At the end of phase 1 the cross switch
carries the opposite output, so the charge left on the top plates follows
the output and shifts the pole. At the end of phase 2 the reference switch
carries refp or refn, so the charge left on the summing node follows the
decision, which is k. A smaller plate switch carries less charge, and a
slower edge lets more of it flow out to vcmi and the summing node while the
channel still conducts.

7.2 Sizings tried
-----------------

The following table gives the pole.error at tt and the settling figure at
sf_cold and ss_hot of each sizing tried, all runs of the benches on the
schematic netlist on 2026-12-23, the pole bench with its largest step of
0.35 ns. Each row changes the sizing before the repair, whose plate
switches had 16 fingers of 5 um and whose edges were 0.2 ns. A dash marks a
run not made.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change
     - pole.error
     - sf_cold (%)
     - ss_hot (%)
   * - none
     - -1.102e-3
     - 0.068
     - 0.013
   * - plate switches of 50 um
     - -
     - -
     - 0.018
   * - plate switches of 40 um
     - -8.67e-4
     - 0.063
     - 0.043
   * - plate switches of 30 um
     - -8.26e-4
     - 0.057
     - 0.119
   * - plate switches of 20 um
     - -7.94e-4
     - 0.039
     - 0.443
   * - plate switches of 15 um
     - -7.84e-4
     - 0.020
     - -
   * - plate switches of 10 um
     - -7.73e-4
     - 0.215
     - -
   * - LVT plate switches
     - -1.097e-3
     - -
     - -
   * - LVT plate switches of 30 um
     - -8.21e-4
     - -
     - 0.099
   * - LVT plate switches of 20 um
     - -7.95e-4
     - -
     - 0.369
   * - cross switches twice as wide
     - -9.38e-4
     - -
     - -
   * - delay of 1.0 ns
     - -1.059e-3
     - -
     - -
   * - edges of 0.5 ns
     - -8.28e-4
     - 0.072
     - -
   * - edges of 0.75 ns
     - -7.42e-4
     - -
     - -
   * - edges of 1.0 ns
     - -7.31e-4
     - 0.079
     - -
   * - edges of 0.5 ns, plate switches of 60 um
     - -8.28e-4
     - 0.070
     - -
   * - edges of 0.5 ns, plate switches of 40 um
     - -7.64e-4
     - 0.065
     - 0.064
   * - edges of 0.5 ns, plate switches of 30 um
     - -7.67e-4
     - -
     - -
   * - edges of 0.5 ns, plate switches of 20 um
     - -7.55e-4
     - -
     - -
   * - edges of 1.0 ns, plate switches of 60 um
     - -7.18e-4
     - -
     - -
   * - edges of 0.5 ns, plate switches of 50 um, chosen
     - -7.88e-4
     - 0.068
     - 0.029

These runs used 32 power-up cycles in the pole bench. With the bench's 16,
a sign-off run of 2026-12-23 read -7.86e-4 for the chosen sizing.

Narrow plate switches settle better in the cold, where the summing node
carries less of their capacitance, and fail at ss_hot, where their
resistance in series with Cs and Cr sets the transfer. Slower edges cost
settling at sf_cold. The plate switch to vcmi keeps the 50 um of the row
marked chosen, and the clock keeps its edges of 0.5 ns.

7.3 Plate switch to the summing node
------------------------------------

The two plate switches of a half have widths of their own. The switch to
vcmi opens at the end of phase 1, and the charge that it leaves on the top
plates follows the output, so its width sets the pole error of section 7.1.
The switch to the summing node carries the charge of Cs and Cr in phase 2,
in series with about 20 pF, and what it leaves when it opens goes into k.
Its resistance sets the transfer at ss and 125 C, most of all with the MIM
capacitors at the kit's high corner, 11.5 % above typical, which the corner
ss_hot_rc_high holds. It is 150 um wide, three times the switch to vcmi. The
following table gives what that width sets, from the sign-off run of
section 5 and, for the filter with the extracted OTA, from section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - settling at ss_hot_rc_high, schematic (%)
     - 0.033
   * - settling at ss_hot_rc_high, extracted OTA (%)
     - 0.058
   * - pole.error at tt
     - -6.90e-4
   * - carry k at tt and at its worst corner, ss_cold (mV)
     - -0.72 and -1.03
   * - loop unity frequency, phase 2, at its worst corner, ff_hot (MHz)
     - 181.7

8 Checks
========

The tests of the benches are listed in the following table. The fixtures are
``tests/cases/ideal_filter.spice``, the filter with ideal capacitors and
clocked conductances in place of the switches, whose input and references
reach the switches scaled about vcm by kx and ky, and
``tests/cases/filter_ota.spice``, a single-pole OTA of 40 mS, 100 kOhm and
0.5 pF with 1 pF on each input, an output current limited to imax and an
ideal common mode. Its A0 is 4000 and its q against the fixture's Ci is
0.125. The fixture cases run with edges of 0.2 ns, the clock they were
written for, whatever the design file holds.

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
   * - partial errors add
     - the fixture with gm = 12.5 mS and 12 Ohm in the phase 1 switches reads,
       at its full-scale transfer, within 5 % of the sum of its two partial
       errors
   * - second transfer alone
     - the fixture with imax = 200 uA leaves over 5 % at a first transfer
       from a full-scale level and under 0.01 % at the second
   * - errors that cancel
     - the fixture with gm = 10 mS and 12 Ohm in the phase 1 switches reads
       its partial errors with opposite signs from 0.3 to 0.7 Vref and with
       the same sign from 0.7 to 0.2 Vref, where the figure lies over 0.1 %
   * - missing reference
     - a reference run whose outputs are missing must fail
   * - ideal filter
     - the fixture with the ideal OTA reaches every level of section 4.4
       within 5 mV and settles within 0.01 %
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
       taken, and on garbled data, the settling figure just past 0.1 %, the
       levels and steps that the transfers cover, the netlist edits on a
       hierarchical and a flat netlist, and the mixed view's OTA taken from
       another netlist, refused with other ports, without the OTA or from a
       garbled or missing file

The tests of the coef and pole benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - What it checks
   * - ideal filter's coefficients
     - the coef bench on the fixture fits gx, gy and p within 1e-4 of the
       charge balance, k within 1 uV of zero, A0 within 0.01 dB of gm rout,
       and a held point within 0.01 mV of outputs 0.52 mV apart
   * - crossed input
     - inp and inn swapped inside the fixture block give gx near -0.4995,
       outside the gain row, while gy stays inside
   * - gains just past the row
     - kx and ky put one gain 0.0005 under the row and the other 0.0005
       over it, in both orders
   * - held source off by 1 mV
     - as for the loop bench, on the coef bench
   * - pole against the charge balance
     - at A0 = 4000 and r = 2 pole.error lies within 1e-4 of the charge
       balance's pole minus the thesis pole, and at A0 = 1000 the fitted p
       within 1e-4 of the charge balance at r = 1.98, 2.00, 2.02 and with Ci
       doubled
   * - wrong ratio
     - r = 2.02 and r = 1.875 fail the pole row, while ratio_pole follows
       the fitted p within 2e-4
   * - pole just past the row
     - r set for pole.error of +1.1e-3 and -1.1e-3, both outside the row
   * - sequences and fit
     - the ideal output within Vref over the record, random decisions
       leaving it, inputs over the whole range, the pole bench's outputs
       within 40 mV, a known filter recovered within 1e-6, and non-finite,
       short, collinear or garbled data and condition numbers of 99 and 101
   * - capacitors and A0
     - ratios of the fixture, a capacitor on each summing node and on each
       top plate counted in qh and in qs, a missing Ci, MIM units without
       size, garbled numbers, and AC files of the wrong phase, frequency or
       vectors
   * - command scripts
     - the coef script prints gain twice, and both scripts fail on a
       netlist without the filter and without a netlist

``tests/test_benches.py`` holds the simulated cases of the loop and step
benches, ``tests/test_sim.py`` the rest of theirs, and
``tests/test_coef.py`` every case of the coef and pole benches.

9 Run times
===========

Each run on the schematic netlist took the time of the following table on
2026-12-23, with four runs at a time on cores of their own, taken by
taskset, and nothing else running.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - loop
     - 13.9 s
     - 13.8 s
     - 15.0 s
   * - step
     - 61.4 s
     - 58.5 s
     - 64.4 s
   * - coef
     - 20.6 s
     - 19.4 s
     - 18.7 s
   * - pole
     - 19.5 s
     - 18.1 s
     - 22.2 s

Earlier on the same day, with one run on its own core while the tests ran on
another, the loop bench took 11.2 s and the step bench 57.9 s at tt, on the
sizing before the pole repair, whose clock edges were faster. About 3 to 4 s
of each ngspice run is the loading of the kit's models, which the step bench
pays four times. The same runs took up to 1.7 times as long at other times
of the day on this machine, so these figures compare benches and are no
budget. A sign-off run makes 13 runs each of the loop and step benches, 43
of the coef bench with its 30 samples, and one of the pole bench, which
average about 26 s a run at these times, over the 20 s of "Apuzel
architecture", section 6.

The step bench on the filter with the extracted OTA of section 5.2 is far
slower. ``make sim-mixed`` ran it at four corners, four runs at a time, in
16 min 15 s on 2026-12-24, while a sign-off run took three more of the
eight cores. Its OTA holds 603 device lines and 263
capacitors, against 39 device lines in the schematic's ``hpf1_ota``.

10 Open points
==============

The filter has no layout, so its figures come from the schematic netlist,
and those of section 5.2 from the schematic with the extracted OTA. The
noise row is out of reach for the present OTA, switches and cload ("hpf1
noise", section 8). The area row is missed already, since the OTA alone
takes 30127 um2. The pole row holds at tt with 31 % to spare on the
schematic, but with the extracted OTA in the filter it reads -9.53e-4,
which leaves 4.7e-5 for the filter's own layout. With the extracted OTA the
step bench stops at ss_cold and ss_cold_rc_high on its common-mode check, as
section 5.2 gives. The output common mode ends phase 1 up to 17.8 mV from
vcm at the hot corners, because the CMFB refreshes in that phase, and the
step bench prints it without judging it. The benches average over the 20 s
a run of the time budget, so the time of ``.ci/run`` on two cores is the
figure to watch as benches are added, and the extracted OTA alone makes a
step run about 15 times slower (section 9). The carry k of up to 1.03 mV is a decision term of
the filter that the behavioural model of the modulator, not built yet, will
have to carry.
