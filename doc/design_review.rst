.. ------------------------------------------------------------------------
.. design_review.rst    review findings of hpf1 and their tests
.. ------------------------------------------------------------------------

==================
hpf1 design review
==================

1 Scope
=======

This document lists the findings raised against the plan of the loop filter
``hpf1`` in "Apuzel architecture", the fix that the project adopted for each,
and the test or run that covers it. Section 2 holds the nine findings of
"Design review of the first filter plan", section 3 the cases of the second
review, section 4 the finite-gain pole that the pole bench compares against,
and section 5 the cases of the review of the fixed bench methods and of the
held-out noise checks.

Steps are those of "Apuzel architecture", section 10. Step 1 builds the OTA
``hpf1_ota`` from ``design/hpf1.yaml`` as a schematic and a layout, the
guard-ring check with its tests in ``tests/test_guard_ring.py``, and the OTA
bench ``benches/ota_op.sp``, which ``signoff/hpf1.toml`` names as the bench
ota_op. No row of the specification reads its figures. The project's own rows
of ``hpf1_ota`` do, at every corner on the extracted OTA, as "hpf1_ota OTA"
describes. Step 2 builds the device and switch tables of every corner, which
"Device and switch tables" describes. Step 3 has so far built the schematic
of ``hpf1`` and its loop, step, coef and pole benches, which "hpf1 filter"
describes. Step 4 builds the noise bench, which "hpf1 noise" describes with
its tests in ``tests/test_noise.py``. The simulated tests of the loop and
step benches are in ``tests/test_benches.py``, the tests of their checks and
netlist edits in ``tests/test_sim.py``, and every test of the coef and pole
benches in ``tests/test_coef.py``. A row whose test is not built yet says so
and names the step that builds it.

2 Findings of the first review
==============================

The following table gives each finding of "Design review of the first filter
plan" (sections R1 to R9) with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cr wired like Cs puts the pole at z = +3, so 10 mV at the output
       grows to 810 mV in four cycles with u = 0.
     - high
     - Cr is crossed between the halves, which gives
       v[n] = -v[n-1] + 0.5 u[n-1].
     - ``test_crossed_cr_makes_the_output_change_sign_every_cycle`` runs the
       schematic netlist of ``hpf1`` with the fixture OTA in place of
       ``hpf1_ota``, one cycle of u = -Vref/2 and then six of u = 0, and the
       output must change sign every cycle by more than 0.1 V.
       ``test_uncrossed_cr_fails_the_sign_check`` wires Cr to its own half in
       a copy, which must fail. On the fixture filter the coef bench fits
       p = +0.9988, the pole at z = -p
       (``test_coef_of_the_ideal_filter_against_the_charge_balance``).
   * - R2
     - An nfet_01v8 pair with its gates at 0.9 V leaves its tail in triode
       at ss and -40 C. A higher common mode puts the summing-node switches
       in the dead zone of a regular transmission gate, where Ron·W rises
       from 17.8 kOhm·um at 0.9 V to 170 kOhm·um at 1.03 V.
     - high
     - A PMOS input pair in its own n-well with the summing nodes at vcmi
       near 0.35 V and NMOS summing-node switches. The signal switches are
       sized at ss and -40 C over their whole swing, LVT devices are
       allowed, and the sizer reads Ron tables.
     - The OTA of step 1 ties the body of its PMOS pair to the tail node, so
       that the pair has an n-well of its own. ``tests/test_design.py``
       checks those bodies in the device list, and ``tests/test_schematic.py``
       checks the netlist against that list. The OTA deck prints the least
       saturation margin of the core, the tail included, as sat_margin_mv,
       which no row judges yet. Step 2 (gm/ID tables and switch Ron tables)
       builds the Ron tables of the nfet, pfet and transmission-gate switches
       in the regular and LVT flavours at all 15 table corners.
       ``tests/test_gmid.py`` checks the regular gate at 1.0 V at ss and
       -40 C against a direct ngspice run that forces a current through it,
       checks both devices at the rails against the device tables, and
       checks that the dead zone shows at ss and -40 C. "Device and switch
       tables", section 4, gives it as 210.3 kOhm·um at 1.01 V.
       The settling row at ss_cold on the extracted netlist comes with the
       step bench of step 3 and the extracted sign-off of step 7, with the
       extensions of section 3, cases 1 and 2.
   * - R3
     - The switch feedthrough edge reads 601 V/us on an OTA whose true slew
       is 49 V/us, and a weaker OTA reads higher.
     - high
     - The slope is fitted between 20 % and 80 % of the output change, in
       the direction of the transfer, after the edge, in a step that forces
       slewing. The tail-at-double-L fault names loop_ugf as the row that
       breaks, since the 143 MHz loop leaves slew about four times above
       its limit.
     - ``test_clipped_output_current_slews_at_i_over_c``, a fixture OTA whose
       output current is limited to 300 uA, against 2 imax over the phase 2
       load within 10 %. ``tests/test_sim.py`` checks the fit on a ramp with
       and without a feedthrough dip, in both directions. The fault
       tail_double_l doubles the tail length and must fail
       loop_ugf/schematic, which it does in the sign-off run.
   * - R4
     - Phase 2 OTA noise read at the output weighs e2 by 49 in power where
       the held charge gives 25, and adding the phases as powers loses the
       correlation of low-frequency noise. At Cs = 4.5 pF and 125 C the two
       rules give 282 uV and 247 uV, on either side of the limit.
     - high
     - The held quantities are the voltages across Cs, Cr and Ci, and each
       source's contributions to both phases combine through their transfer
       functions.
     - The noise bench holds the voltages across Cs and Cr at the end of phase
       1 and across Ci, less the summing node's own charge, at the end of phase
       2, and combines each source's three terms with their phases ("hpf1
       noise", section 2). ``test_white_ota_noise_against_25_s2_plus_8_s1``
       holds a white OTA noise within 3 % of the single-pole hand value,
       ``test_white_and_flicker_against_a_transient_noise_run`` holds white and
       1/f noise within 30 % in power of the variance of a clocked transient
       that plays the same noise,
       ``test_low_frequency_noise_keeps_its_correlation`` gives correlated
       noise the weight of 25 where powers would give 33, and
       ``test_resistor_switches_give_20_kt_over_cs`` holds resistor switches
       within 5 % of 20 kT/Cs.
   * - R5
     - One transmission gate leaks 42 pA at 125 C, and a node held through
       1 TOhm settled at 1.56 V or 0.097 V, which leaves the OTA off.
     - high
     - Floating nodes are held through 1e9 H inductors from sources at
       their transient values.
     - The loop bench holds sump, sumn and cmc through 1e9 H inductors at
       every corner and fails its run beyond 5 mV (section 3, case 4).
       ``test_leaky_node_at_125c_holds_on_the_inductor`` puts an off nfet of
       20 um on a summing node of the fixture filter at tt_hot, which passes,
       and ``test_leaky_node_at_125c_fails_on_a_resistor`` holds the same node
       through 1 TOhm, which must fail. The OTA deck of step 1 holds the CMFB
       node in the same way, judged by the row ota_hold, and fails its run
       where a step of that hold moves no output common mode
       (``test_cell_without_the_cmfb_node_fails``).
   * - R6
     - A capacitor-ratio error d and an incomplete transfer e each move
       1 - p by about 2d and 2e whatever A0 is, so the leak-ratio window
       failed good filters at high A0.
     - high
     - A pole bench with phases ten times longer and outputs of a few tens
       of millivolts compares p with the thesis pole for the measured A0, at
       tt, within 0.001. Section 5, case 6, replaced the finite-gain pole for
       the extracted ratios by the thesis pole, and that pole, the one of
       section 4, is printed as a diagnostic.
     - The pole bench at tt on the schematic.
       ``test_pole_error_at_r_of_two_against_the_charge_balance`` runs the
       fixture filter with an OTA of A0 = 4000 and q = 0.125, whose
       pole.error must lie within 1e-4 of the pole of section 4 minus the
       thesis pole. ``test_fitted_pole_against_the_charge_balance_at_a0_of_1000``
       holds the fitted p within 1e-4 of that pole at r = 1.98, 2.00 and 2.02
       and with Ci doubled, and ``test_pole_just_past_the_row_fails`` sets r
       for pole.error of +1.1e-3 and -1.1e-3, which the row must refuse.
   * - R7
     - Eleven corners of four benches with 30 samples on two rows and the
       fault runs take 52 to over 100 minutes at one minute a run, against
       the 60 minutes that "Apuzel architecture", section 6, allows the
       whole of CI.
     - high
     - dc_gain is read from the coef bench, only gain_coefficient carries
       samples, a bench run averages under 20 s, and ``.ci/run`` is timed on
       two cores before the corners and faults are fixed.
     - A timed run of ``.ci/run`` under taskset on two cores, reported in
       the closing note of each step that adds runs. On one thread the
       loop, step, coef and pole benches take the times of "hpf1 filter",
       section 9, on the schematic netlist. The step bench, with six
       transfers of four runs each, takes three times the 20 s, and with the
       41 runs of the coef bench the sign-off's bench runs average about
       26 s, over the budget.
   * - R8
     - At Cs = 3.5 pF the capacitor array with separate bottom plates and a
       ring of dummies takes 41600 to 51600 um2, 2.8 to 3.4 times the
       15000 um2 limit, and stacking cap_mim_m3_2 does not close it.
     - medium
     - Area is predicted from the generator's footprint with dummies and
       routing channels, Cs is checked at the capacitor-low crossing, and
       the stacked rival is dropped. The area row is expected to stay out of
       reach, shown by the noise-area front and three recorded attempts.
     - Not built yet. Step 5 (sizer and hand method, prediction comparison)
       predicts the area and step 6 (capacitor array, switches and the
       whole filter layout, clean in DRC and LVS) draws it. The comparison
       of the two closes the finding.
   * - R9
     - In phase 1 only Ci feeds back (beta 0.92), so the unity frequency is
       1.2 times that of phase 2, and 55 degrees in phase 2 leaves 48.6 to
       50.4 degrees in phase 1. 143 MHz needs 18.8 mS, not 10 to 15 mS.
     - medium
     - The loop bench probes both phases, and the rows hold the lower unity
       frequency and the worse margin.
     - The loop bench probes phase 1 and phase 2 and prints the lower unity
       frequency and the worse margin, which the rows judge on the schematic
       at every corner. ``test_phase_one_loop_against_hand`` and
       ``test_phase_two_loop_against_hand`` run the fixture filter with a
       single-pole OTA of 40 mS and hold each phase's unity frequency and
       margin within 2 % of gm beta over the output's admittance.

3 Cases of the second review
============================

The second review raised four cases against the plan, and all four hold.
Case 5 is the first measurement of the drawn OTA, which the same review
reported.
Each was worked from the circuit values that it states, and case 3 from the
charge balance of section 4. The following table gives each case with the
rule that the project adopts and the bench that covers it. Every bench named
here is built in step 3 and exists, and the noise bench in step 4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - 1
     - The settling figure reads only the output, so it misses charge that
       Cr and Cs fail to capture in phase 1. With Cs = 4 pF, Cr = 16 pF,
       62 Ohm of closed-loop OTA output resistance and 150 Ohm in Cr's
       phase 1 switches, Cr charges with a time constant of 3.39 ns and ends
       a 17.5 ns phase short by 0.57 % of a 0.4 V level (2.3 mV). The output
       is off by 0.67 mV, 0.084 % of a 0.8 V step, and passes. The next
       phase 2 carries 4.6 mV (0.57 %), and lengthening that phase 2 does
       not show it. The error scales with the output, so it also lowers p by
       0.0115, close to the whole leak of 0.0141 that 50 dB of gain gives.
       No row limits p at the specified clock.
     - high
     - The step bench compares its run with one reference in which the
       phase 1 before each transfer, the transfer and the phase 1 after it
       are all ten times longer, at the end of each transfer and of the
       phase 1 after it (case 7 replaced the greatest of separate runs). Each
       transfer swings one output between 0.65 and 1.15 V, and each input
       plate of Cs moves by Vref in its phase 1.
     - Step bench, at every corner on the schematic.
       ``test_combined_settling_error_fails_where_each_partial_passes`` runs
       the fixture filter with 12 Ohm in its phase 1 switches, whose capture
       error shows only against a reference with a long phase 1.
   * - 2
     - No bench drives x. A crossing of inp and inn inside ``hpf1`` forms
       u = -x - y Vref. The coef bench varies only the decisions and still
       fits g = +0.495, the step bench uses a reference step, noise has no
       sign, and LVS agrees because the schematic holds the same crossing.
       The input switches also only see 0.9 V, where Ron·W at ss and -40 C
       is 17.8 kOhm·um against 170 kOhm·um at 1.03 V.
     - high
     - ``hpf1`` forms u = x - y Vref with x = v(inp) - v(inn), and the
       modulator makes its inversion in its own wiring outside ``hpf1``. The
       coef bench drives x with a sequence of its own, 40 evenly spaced
       levels over plus and minus 0.5 V differential (0.65 to 1.15 V on each
       input) in an order shuffled with a fixed seed, fits
       v[n] = -p v[n-1] + gx x[n-1] - gy y[n-1] Vref + k y[n-2] + c, and
       prints gx and gy both as coef.gain, so the row judges each with its
       sign. The term k carries the charge that the plate switch leaves on
       the summing node by the decision ("hpf1 filter", section 7). gain_coefficient runs at tt only, so the phase 1 comparison of
       case 1 is also run with one input near 1.0 V at every corner.
     - Coef bench, with gain_coefficient at its 30 samples at tt on the
       schematic. ``test_input_crossed_inside_the_block_fails_the_gain_row``
       swaps inp and inn inside the fixture block, which prints gx within
       1e-3 of -0.4995 and fails the row while gy passes.
       ``test_each_gain_just_past_its_limit_fails_the_gain_row`` puts one
       gain 0.0005 under the row and the other 0.0005 over it, in both
       orders, and both are printed under the name gain. The phase 1
       comparison with one input near 1.0 V is the step bench's, whose
       input plates of Cs move by Vref in their phase 1 at every corner.
   * - 3
     - The plan's pole (A0 + 1 - r + q)/(A0 + 1 + r + b + q) hardly depends
       on r, while the charge balance gives p near r - 1. At A0 = 1000,
       b = 0.5, q = 0.01 and r = 2.004 the pole is 0.999478 and the formula
       gives 0.995508, so a correct filter reads +0.00397 and fails, and a
       filter whose own pole is 0.004 low reads near zero and passes. At
       r = 1 the pole is -0.001007 and the formula gives 0.997506. The sign
       of q in the numerator is also reversed, an error of 2q/A0. At r = 2
       the two differ by that 2q/A0 alone (0.00002), so a fixture at r = 2
       shows neither fault.
     - high
     - The pole bench prints p0 of section 4 for the netlist's own ratios as
       ratio_pole beside the fitted p, and judges the fitted p against the
       thesis pole (section 5, case 6). qh holds every capacitance that
       stays on the OTA input in both phases and qs the parasitics of the
       summing-node plates of Cs and Cr. b, r, qh and qs are read from the
       netlist's capacitors, extracted ones included, so the input pair's
       gates and the switch junctions are missing from qh and qs, and
       qh_fit gives the qh for which p0 equals the fitted p.
     - Pole bench. ``test_fitted_pole_against_the_charge_balance_at_a0_of_1000``
       runs the ideal-OTA fixture at A0 = 1000 with r = 1.98, 2.00 and 2.02
       and with the doubled-Ci ratios, and the fitted p must lie within 1e-4
       of p0 of section 4 at each. The bench prints p0 for the netlist's own
       ratios as ratio_pole, and the thesis pole beside it.
   * - 4
     - The 5 mV held-node check cannot fail. At DC the 1e9 H inductor is a
       short, so a held node always equals its source. The OTA is open loop
       at DC in the held phase, and its outputs move by A0 times any error
       in the held summing-node values, 63 mV for 0.2 mV at 50 dB and 0.2 V
       at 60 dB. The held CMFB control node moves the output common mode the
       same way. ngspice at its default reltol of 1e-3 resolves a 0.35 V node
       only to about 0.35 mV, so the captured values alone cannot place the
       outputs. A0, loop gain, margin and noise would then be taken at a
       bias that the clocked filter never has.
     - high
     - Each hold source follows the output error with about unit gain,
       differential on the summing nodes and common mode on the CMFB node,
       through four operating points, and is then frozen. At the frozen
       point the outputs, differential and common mode, are compared with
       their transient values at the end of the phase, and each hold source
       with its net's transient value. The bench fails beyond 5 mV on any of
       them.
     - The loop bench at every corner on the schematic. ``tests/test_sim.py``
       holds the check at 4.99 and 5.01 mV, with unequal moves in both
       orders and a garbled value.
       ``test_millivolt_on_a_held_source_fails_the_hold_check`` adds 1 mV to
       the phase 2 summing-node source after the servo is frozen, which must
       fail, and the 1 TOhm case of R5 must fail too. The coef and pole
       benches use the same hold, and
       ``test_millivolt_on_a_held_source_fails_the_coef_hold_check`` repeats
       the 1 mV case on the coef bench, and
       ``test_millivolt_on_a_held_source_fails_the_noise_bench`` on the noise
       bench.

   * - 5
     - The first drawn OTA mirrors 0.6 mA into each sink where half of the
       1.25 mA tail plus the 0.4 mA branch is needed. Its outputs sit at
       1.745 V with the PMOS sources and cascodes in triode and A0 of 9 dB,
       and the bench printed empty figures instead of failing.
     - high
     - Each sink mirrors half the tail plus its branch (3.68 mA from 40 uA),
       with every core and bias device saturated at every corner. ota_op
       reads only node voltages and analyses, and a failed measure voids the
       run, as do an edge servo more than 1 mV short of its edge and a CMFB
       node that moves no output common mode. The project's own rows of
       hpf1_ota judge A0, loop unity frequency, phase margin, output common
       mode, gain at the swing edges and the hold error at every corner.
     - The own rows in ``signoff/hpf1.toml`` on the extracted OTA. The sink
       rule in ``tests/test_ota.py``, where the first cell's sizing must
       fail, the hand calculation against ota_devices and ota_op at tt, a
       dead OTA whose ota_op run must fail, and fixtures just past and just
       inside the edge limit and without the CMFB node.

4 Finite-gain pole
==================

The pole follows from the charge on the summing node in the single-ended
equivalent, with voltages taken from vcm and vcmi. The OTA input is
e = -v/A0 at the end of each phase. Ch is the capacitance that stays on the
OTA input in both phases, and Cps the parasitic of the summing-node plates of
Cs and Cr, which return to vcmi in phase 1. At the end of phase 1, Cs holds x
and Cr holds the opposite output -v[n-1]. In phase 2 the input plate of Cs
moves to y Vref and the output plate of Cr to vcm.

The charge at the end of phase 1 equals the charge at the end of phase 2.

.. code-block:: text

   Ci (e1 - v[n-1]) + Ch e1 - Cs x[n-1] + Cr v[n-1]
       = Ci (e2 - v[n]) + (Ch + Cps) e2 + Cs (e2 - y[n-1] Vref) + Cr e2

With b = Cs/Ci, r = Cr/Ci, qh = Ch/Ci and qs = Cps/Ci it gives
v[n] = -p0 v[n-1] + g0 u[n-1] with the following coefficients.

.. code-block:: text

   p0 = (A0 (r - 1) - 1 - qh) / (A0 + 1 + r + b + qh + qs)
   g0 = A0 b / (A0 + 1 + r + b + qh + qs)

A parasitic that returns to vcmi in every phase 1 adds to the denominator
only. With qs = 0 and qh = q, p0 is the form proposed in case 3, and at r = 2
it reduces to the pole in the following block.

.. code-block:: text

   p0 (r = 2) = (A0 - 1 - q) / (A0 + 3 + b + q)

"High-pass sigma-delta modulator and application in multistandard
reception", appendix B, solves the same balance without Cp, and its result at
C3 = 2 C2 is p0 at r = 2 and q = 0. Section 5.3.2.1 of that thesis adds Cp
with a positive sign in the numerator, which gives its (A0 - 0.99)/(A0 + 3.51).
The two differ by 2q/A0, which is 0.00002 at A0 = 1000.

The following table gives p0 and the plan's formula at A0 = 1000, b = 0.5,
qh = 0.01 and qs = 0. The doubled-Ci ratios are b = 0.25, r = 1 and
qh = 0.005.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Ratios
     - p0
     - Plan's formula
     - Plan minus p0
   * - r = 1.98
     - 0.975585
     - 0.995556
     - +0.019970
   * - r = 2.00
     - 0.995496
     - 0.995516
     - +0.000020
   * - r = 2.004
     - 0.999478
     - 0.995508
     - -0.003970
   * - r = 2.02
     - 1.015406
     - 0.995476
     - -0.019930
   * - r = 1
     - -0.001007
     - 0.997506
     - +0.998514
   * - doubled Ci
     - -0.001003
     - 0.997755
     - +0.998758

5 Cases of the later reviews
============================

The review of the fixed bench methods and the held-out checks of the noise
basis raised six more cases, numbered on from the second review, and the
third review and the review of its changes eight more, cases 12 to 19. The
following table gives each with the rule that the project adopts and its
cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - 6
     - A pole computed from the netlist's own ratios carries a drawn ratio
       error on both sides. Cr of 15 units against Ci's 8 reads
       pole.error = 0 and passes the gain row.
     - high
     - pole.error is the fitted p minus the thesis pole for the measured A0,
       and the pole of section 4 is printed only as a diagnostic.
     - ``test_wrong_ratio_fails_the_pole_row`` runs the ideal-OTA fixture at
       r = 2.02 and r = 1.875, and each must fail the row, while the pole of
       the netlist's own ratios, printed as ratio_pole, lies within 2e-4 of
       the fitted p and would have hidden the error.
   * - 7
     - Against a long phase 2 alone the error of a 1.238 V reversal is
       0.087 %, against a long phase 1 alone 0.039 %, and against one run
       with both long 0.126 %, their sum, which fails.
     - high
     - Each measured transfer has a reference run with its phase 1 and its
       transfer ten times longer, and the short run is read against it. The
       run with phase 1 alone short is printed as t<n>_phase1_pct and
       judges nothing.
     - ``test_partial_errors_add_on_the_full_scale_transfer``: the fixture
       filter with a 12.5 mS OTA and 12 Ohm in its phase 1 switches reads,
       at its full-scale transfer, within 5 % of the sum of its two partial
       errors. Case 12 gives the rest of the rule.
   * - 8
     - Random decisions walk the output of the coef bench out of its swing
       within 4 to 10 cycles, and the fit of the clipped record fails the
       gain row.
     - high
     - The decisions come from a first-order loop around the ideal filter,
       and the record ends near zero.
     - ``test_ideal_output_stays_inside_the_swing_over_the_record`` holds
       the ideal output of the coef bench's sequence within Vref over the
       record and the closing cycles, which end at zero, and
       ``test_independent_decisions_leave_the_swing`` shows that random
       decisions with the same inputs leave it. On the fixture filter the
       measured record stays within Vref
       (``test_measured_record_stays_inside_the_swing``), and
       ``test_fit_recovers_a_known_filter`` recovers p, gx, gy, k and c of a
       known filter within 1e-6.
   * - 9
     - The locked pending list was read as refusing the project's own rows.
     - checked
     - No change. The list holds hpf1:spec:*, the unbuilt faults and the
       project's own keys, release:* and until the next review brief:*, and
       refuses only items once met. signoff/pending uses release:* alone.
     - ``signoff lock`` in every sign-off run.
   * - 10
     - The crossed Cr leaves the common mode a pole at 1 + r = 3 that only
       the CMFB holds, and a slow CMFB or a start far from vcm runs away.
     - medium
     - The step bench starts from power-up with every capacitor discharged,
       and fails unless the output common mode lies within 10 mV of vcm at
       the end of phase 2 of the two cycles before the steps.
     - The step bench at every corner on the schematic, after 33 cycles.
       ``tests/test_sim.py`` holds the check at 9.99 and 10.01 mV and on a
       garbled value. Its first runs found the bias of the OTA stuck with no
       current from power-up, which a start-up device MST now lifts. A first
       MST, from vbp to vbnc, left the bias stuck at ss_cold, where the
       output common mode had moved 277 mV from vcm after 32 cycles.
   * - 11
     - trnoise gives a new waveform in every run, whatever the seed.
     - medium
     - Noise fixtures use trrandom or a fixed-seed sequence played as a PWL
       source.
     - ``test_played_noise_repeats_from_run_to_run`` plays one fixed-seed
       sequence as a PWL source in two transients, whose outputs must be
       equal, and ``test_played_noise_follows_its_seed`` shows that the
       sequence follows its seed.
   * - 12
     - A reference run that lengthened both measured transfers carried the
       first transfer's error through Cr into the second reading, and read
       0.26 % at ss_hot from errors of about 0.15 and 0.11 %.
     - high
     - Every run of a transfer resumes from the short sequence's state at
       the start of that transfer's phase 1, so that the reference equals
       the short run up to there.
     - ``test_second_transfer_does_not_carry_the_first``: the fixture OTA
       clipped at 200 uA leaves over 5 % at its first transfer and under
       0.01 % at the second. ``test_missing_reference_run_fails`` removes
       one reference's outputs, which must fail.
   * - 13
     - Unequal slewing of the two outputs kicks the output common mode, and
       its recovery sets the settling error.
     - high
     - The branch current, the CMFB switches and the cross switches are
       sized for settling, at every corner on the corrected bench.
     - The settling row at every corner on the schematic. "hpf1 filter",
       section 6, gives the mechanism and every sizing tried.
   * - 14
     - ota_op printed the swing-edge gain with its servo 250 mV short of the
       edge, passed the hold check on a cell without the CMFB node, and read
       beta 0.9 % high at 10 Hz.
     - medium
     - The edge servo's error past 1 mV and a CMFB node that a 10 mV step
       does not reach fail the run, and beta is read at 1 kHz.
     - ``test_edge_servo_just_past_its_limit_fails`` and its twin just
       inside, ``test_cell_without_the_cmfb_node_fails`` and
       ``test_beta_is_read_above_the_hold_resonance`` in
       ``tests/test_ota.py``.
   * - 15
     - cap_mim_m3_1 may not lie over devices, which the sign-off deck does
       not check.
     - high
     - Capacitor arrays stay off the devices, held by an own capm.10 check.
     - Not built yet. It comes with the filter layout of step 6.
   * - 16
     - A pattern with u = 0 ties the level that Cr captures to the step, so
       that errors of opposite sign in the two phases cancel.
     - high
     - Six transfers cover captured levels of 0 to Vref and steps of 0.3 to
       2 Vref, and the figure is the worse of the short run and the
       transfer phase alone against each transfer's reference.
     - ``test_errors_that_cancel_at_one_level_do_not_hide_another``: the
       fixture's partial errors cancel from 0.3 to 0.7 Vref and add from
       0.7 to 0.2 Vref, and the figure is the second.
       ``tests/test_sim.py`` checks the worst of unequal errors in both
       orders, a case just past 0.1 %, the levels and steps covered, and a
       missing or garbled run.
   * - 17
     - The pole row named the pole of the extracted ratios, and a large
       summing-node capacitance fails the thesis pole.
     - high
     - The limits file names the thesis pole, and the sizer holds A0 at tt
       above 2000 (q - 0.01).
     - The limits file is the locked copy. The pole bench judges the thesis
       pole at tt, where the schematic reads -6.90e-4 with qh_fit = 0.50
       ("hpf1 filter", section 5). The sizer's constraint is not built yet.
   * - 18
     - The branch-current rule and the slew model rested on the old step
       bench.
     - medium
     - The settling figures are measured again on the corrected bench, and
       the CMFB plates become design variables.
     - The runs of "hpf1 filter", section 6. The sizer is not built yet.
   * - 19
     - The area study stopped short of the Cs that noise needs.
     - medium
     - The noise-area front extends to 4.4 pF for both capacitor stacks.
     - The noise bench's study of Cs from 3.25 to 11.4 pF with cap_mim_m3_1
       ("hpf1 noise", section 6). The front of both stacks comes with the
       sizer.
   * - rc_high
     - At ss, 125 C and high MIM capacitors the transfer left 0.104 %, and
       0.136 % with the extracted OTA.
     - high
     - The summing-node plate switch is 150 um, and the crossing is a corner.
     - Settling at ss_hot_rc_high, and ``make sim-mixed``.

