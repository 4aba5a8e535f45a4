.. ------------------------------------------------------------------------
.. hpf1_noise.rst    sampled noise of hpf1, its bench and a study
.. ------------------------------------------------------------------------

==========
hpf1 noise
==========

1 Scope
=======

This document gives the method of the noise bench ``benches/noise.py``, the
tests behind it, its figures on the schematic of ``hpf1`` and a study of the
noise against Cs. The row noise of the specification holds noise.total_uv,
the total sampled noise referred to the differential input, to at most
250 uV rms at every corner. Circuit, ports and the other benches are those
of "hpf1 filter".

2 Method
========

2.1 Held quantities
-------------------

At the end of phase 1 the top plates sit at vcmi, Cs holds the input and Cr
the crossed output. In phase 2 the top plates join the summing node, and the
charge of that island, which no switch ties to a source, moves onto Ci.
Noise reaches the filter's state only through the charges that the opening
switches leave behind. The bench therefore reads, in each half, the voltages
A across Cs and B across Cr at the end of phase 1 and the voltage w across
Ci, output minus summing node, at the end of phase 2.

The output is not the held quantity of phase 2. With the OTA's input noise e2
on the summing node and no other capacitance there, the output in phase 2
carries (1 + b + r) e2, or 3.5 e2. When the plate switch opens, the summing
node's own part leaves with the node, and Ci keeps (b + r) e2, or 2.5 e2.
Reading the output and referring it to the input through 1/b would weigh e2
by 49 in power, where the held charge gives 25.

The summing node also keeps a charge of its own. The input pair's gates,
the switch junctions and the wiring put a capacitance qh Ci on it, whose
charge stays on the node through phase 1. The quantity that phase 2 hands
on is then z = w - qh s, with s the summing node, and the bench measures qh
itself (section 2.4).

2.2 Charge equation
-------------------

Let b = Cs/Ci and r = Cr/Ci, and let qs Ci be the parasitic capacitance of
the top plates, whose voltage is T. The charge of the island gives,
differentially,

::

    z[n] = (1 - r) z[n-1] + b u[n] + dz[n] - b dA[n] - r dB[n] - qs dT[n]

where dz is the noise of z held at the end of phase 2 and dA, dB and dT the
noise of A, B and T at the end of the phase 1 before it. The next stage
samples the output at the end of phase 1, o[n+1] = z[n] + e[n+1], with
e[n+1] the output's own noise at that instant. The noiseless filter obeys
o[n+1] - (1 - r) o[n] = b u[n], so the input that it needs for the noisy
outputs is u[n] + x[n] with

::

    b x[n] = dz[n] - b dA[n] - r dB[n] - qs dT[n] - (1 - r) e[n] + e[n+1]

and x is the input-referred noise sequence that the bench measures.

For an OTA input noise e1 in phase 1 and e2 in phase 2 the loop holds the
summing node at e. In phase 1 the node floats, so its charge makes the
output (1 + qh) e1, which Cr samples, and dB = e[n] = (1 + qh) e1[n]. In
phase 2, dz = (b + r) e2. With b = 0.5 and r = 2 the outputs then obey

::

    o[n+1] + o[n] = 0.5 u[n] + 2.5 e2[n] + (1 + qh) (e1[n+1] - e1[n])

which is equation 5.7 of the reference thesis for qh = 0. Referred to the
input it is 5 e2 + 2 (1 + qh) (e1[n+1] - e1[n]). For white noise the two
terms of e1 come from different cycles and add as powers, which gives
25 s2 + 8 s1 over the Nyquist band. Here s2 is the variance of e2 as held and
s1 that of the output's (1 + qh) e1 as held, each over the noise bandwidth
of that phase's loop with the switch resistances in it. At Fs/2 the
difference of e1 doubles in amplitude, and the one-sided density of x there
is 2 (25 s2 + 16 s1)/Fs.

2.3 Combination
---------------

One source acts on all three terms of b x. Let C1, Z and E be its transfer
functions to c1 = -b dA - r dB - qs dT - (1 - r) e, to dz and to e. The
phase 2 sample comes half a period after c1, and the next phase 1 a whole
period after it, so the source adds

::

    |G(f)|^2 = |C1 + Z exp(j phi) + E exp(j 2 phi)|^2 / b^2,  phi = pi f/Fs

times its density to the density of x, and the variance is the integral over
f summed over the sources. At low frequency e1 and e2 are the same noise,
the two terms of e1 cancel and 2.5 e2 remains, a weight of 25 where adding
the terms as powers gives 33. Near Fs the exponentials turn, and for white
noise the cross terms average out and the weights add as powers.

ngspice's .noise gives each source's power at each held quantity but no
phase. The bench therefore takes the magnitudes of C1, Z and E from .noise
runs on c1, z and e, and the real part of C1 E* from a further run on c1 + e,
since both lie in phase 1. The angles of the cross terms between the phases,
and the sign of the imaginary part of C1 E*, come from a source in series
with each OTA input, driven differentially in an AC run of each phase. This
is exact for the OTA's own noise, which the OTA refers to its input alike in
both phases wherever the angle matters. A switch is closed in one phase only,
so its cross terms between the phases stay near zero, and at the aliases of
Fs/2 the term of C1 E* needs its real part alone. A first version of the
bench took the angle of C1 E* from the OTA input source as well, and read
260.945 uV and 53.9 nV/rtHz at tt in a sign-off run of 2026-12-23, against
260.941 uV and 53.0 nV/rtHz for the present bench in a sign-off run of the
same day and sizing.

2.4 qh, band and density
------------------------

qh is read in held phase 1 from an AC current into both outputs. The
summing node floats, so charge holds the output at (1 + qh) times the
summing node for any OTA gain. The bench takes the median of that ratio
below 100 kHz and fails if it turns by more than 5 degrees there. On the
schematic it reads 0.37 to 0.40 (section 5), where the netlist's capacitors
give 0, so the pole bench's qh, which counts capacitors of the netlist
only, would miss it.

The bench counts the noise from 1 kHz to 100 GHz. The holds resonate with the
summing node near 1 Hz and are open with a wide margin from 1 kHz. The
flicker noise below adds about 17 uV in quadrature per decade at tt, under
0.5 % of the total's power a decade. The kT/C noise of a switch needs the
tail well past its RC corner near 1 GHz. Above 100 GHz the series resistances
of the kit's models leave a floor that falls only as f^-0.3 from 1 to 10 THz,
which no circuit has. At tt the decade from 10 to 100 GHz holds 9 % of the
total, and a sweep to 1 THz gave 265 uV against 261 uV. The bench fails when
the last decade of its sweep holds more than 25 % of the total.

The density at Fs/2 sums the squared G times the density over the frequencies
(k + 1/2) Fs that alias onto Fs/2, and is given one-sided over 0 to Fs/2.

3 Bench
=======

``benches/noise.py`` runs the loop bench's clocked transient of 34 cycles
with u = 0, holds phase 2 at the end of the second last cycle and phase 1 at
the end of the last, each through the servo and hold check of "hpf1 filter",
section 4.2, and then makes the runs of the following table in one ngspice
process. The held quantities are noiseless B-sources over the nets of the
filter, with b, r and qs read from the netlist's capacitors as the pole
bench reads them. Every sweep has 20 points a decade from 1 kHz to 100 GHz.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Phase
     - Run
     - Output
   * - 2
     - AC, OTA input source
     - Z of the OTA input
   * - 2
     - three .noise runs
     - w, s and w + s, from which each source's power at z = w - qh s
   * - 1
     - AC, OTA input source
     - C1 and E of the OTA input
   * - 1
     - three .noise runs
     - c1, e and c1 + e, from which each source's real part of C1 E*
   * - 1
     - AC, current into the outputs
     - qh

A device's total is dropped in favour of its mechanisms, and the sources of
each run must add up to ngspice's own total within 0.1 %. A source's real
part of C1 E* may exceed the product of its magnitudes by 1 % and by 1e-6 of
the three runs' sum, which covers their rounding, and the bench fails beyond.
The bench prints the figures of the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - total_uv
     - rms of x from 1 kHz to 100 GHz, judged by the row noise
   * - density_nv
     - one-sided density of x at Fs/2, nV/rtHz
   * - flicker_uv
     - the part of the devices' 1/f noise, combined alike
   * - total_kt
     - the total's power over kT/Cs
   * - ota_uv, switch_uv, ota_kt, switch_kt
     - the sources inside the OTA instance and all others, combined alike.
       A flat netlist names no OTA instance, and these are then left out
   * - hand_ota_uv, s1_uv, s2_uv
     - the OTA's held variances and 25 s2 + 8 s1 from them, the OTA's noise
       added as powers
   * - qh
     - section 2.4
   * - top_pct
     - share of the total in the last decade of the sweep
   * - hold1_mv, hold2_mv
     - the hold check of each phase

4 Checks
========

The tests of ``tests/test_noise.py`` are listed in the following table. The
fixtures are ``tests/cases/noise_ota.spice``, a single-pole OTA of 20 mS,
100 kOhm and 0.2 pF whose only noise is an input noise e of gain times that
of a 1 kOhm resistor carrying 1 mA, 4kT 1k + kf/f, and
``tests/cases/resistor_filter.spice``, the filter with noisy resistors
behind clocked noiseless conductances. The switches of
``tests/cases/ideal_filter.spice`` are noiseless.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - What it checks
   * - 20 kT/Cs
     - resistor switches of 200 Ohm with a noiseless OTA of 200 mS read
       switch_kt within 5 % of 20 and a total within 3 % of 144 uV at tt
   * - 25 s2 + 8 s1
     - white input noise of 4.07 nV/rtHz and 1 pF on each OTA input read a
       total, s1 and s2 within 3 % of the single-pole hand values, which are
       361 uV, 72.8 uV and 59.3 uV, and qh within 1 % of 0.125
   * - 25 s2 + 16 s1 at Fs/2
     - the same fixture's density within 3 % of the hand value
   * - transient noise
     - white and 1/f noise with kf = 5e-10 played from 1 MHz up as a PWL
       sequence of seed 1229 in steps of 0.25 ns, and the variance of x over
       200 cycles of a clocked transient lies within 30 % of the bench's
       power from 1 MHz, 460 uV, of which 286 uV is flicker. The run reads
       457 uV
   * - repeatable noise
     - two transients of the same played sequence give equal outputs, and
       the sequence follows its seed
   * - held source off by 1 mV
     - as for the loop bench, on the noise bench
   * - combination
     - a source with the OTA's transfers, falling off above 100 kHz, adds
       6.25 times its power, white noise to 10 GHz 8.25 times, and 10.25
       times at Fs/2, white output noise of phase 1 twice its power and
       nothing at Fs/2, a
       source of one phase adds as a power, and a sweep short of 1 kHz or of
       ten times Fs fails
   * - spectra
     - device totals dropped, sources 0.09 % and 0.11 % off the total either
       side of the limit, and a missing, garbled, non-finite or sourceless
       spectrum, which fail
   * - cross terms
     - Re(F S*) read back from three runs, a cross term 0.9 % and 1.1 %
       past the product of the magnitudes either side of the limit, a faint
       source within the runs' rounding, and runs that name other sources,
       which fail
   * - qh
     - the ratio read back, turns of 4.9 and 5.1 degrees, a qh of -0.6 and
       still summing nodes
   * - last decade
     - a share of one eighth read within 2 %, and shares of 24.5 and 25.5 %
       either side of the limit
   * - sequences and edits
     - x of a known filter, short or non-finite outputs, the played density,
       and the OTA inputs moved off the summing nodes in a hierarchical and
       a flat netlist
   * - command script
     - the script prints its figures on the fixture and fails on a netlist
       without the filter
   * - study
     - the Cs of the limit found by log-log interpolation with the points in
       both orders, and a study that does not cross the limit, which fails

The white fixture checks the charge equation, qh and the weights of 25 and 8,
and the transient the held-phase method as a whole. The transient cannot tell
the combination from powers added, which differ by about 2 % in power in that
fixture because most of its flicker power lies near and above Fs, so the
combination's own tests hold the weights of correlated noise.

5 Results
=========

The figures of the noise bench in ``signoff run signoff/hpf1.toml`` on
2026-12-24 on the schematic netlist are given in the following table, at the
eleven corners of the specification and the two crossings of
``signoff/hpf1.toml`` ("hpf1 filter", section 5).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - total (uV)
     - density at Fs/2 (nV/rtHz)
     - switches (kT/Cs)
     - OTA (kT/Cs)
     - flicker (uV)
     - qh
     - top decade (%)
   * - tt
     - 264.7
     - 54.5
     - 22.2
     - 46.5
     - 80.5
     - 0.390
     - 8.9
   * - tt_cold
     - 228.4
     - 47.5
     - 20.5
     - 45.4
     - 76.7
     - 0.403
     - 9.1
   * - tt_hot
     - 308.5
     - 63.5
     - 22.8
     - 47.5
     - 82.9
     - 0.379
     - 8.3
   * - ss_cold
     - 237.4
     - 46.3
     - 20.6
     - 50.5
     - 75.8
     - 0.403
     - 7.6
   * - ss_hot
     - 312.6
     - 62.5
     - 22.9
     - 49.3
     - 81.9
     - 0.377
     - 7.7
   * - ff_cold
     - 226.3
     - 48.2
     - 21.1
     - 43.5
     - 77.9
     - 0.402
     - 10.4
   * - ff_hot
     - 306.8
     - 63.7
     - 22.8
     - 46.7
     - 84.2
     - 0.379
     - 8.6
   * - sf_cold
     - 237.0
     - 47.9
     - 22.1
     - 48.8
     - 76.8
     - 0.401
     - 10.2
   * - sf_hot
     - 309.4
     - 63.7
     - 22.9
     - 47.8
     - 82.7
     - 0.376
     - 8.5
   * - fs_cold
     - 227.8
     - 47.2
     - 20.6
     - 44.8
     - 76.7
     - 0.405
     - 8.9
   * - fs_hot
     - 308.8
     - 63.3
     - 22.8
     - 47.6
     - 83.2
     - 0.381
     - 8.1
   * - ss_hot_rc_high
     - 301.7
     - 58.8
     - 21.2
     - 46.0
     - 80.6
     - 0.335
     - 7.7
   * - ff_hot_rc_low
     - 319.4
     - 68.0
     - 24.8
     - 50.6
     - 85.7
     - 0.430
     - 8.6

The row noise is missed at every corner but tt_cold, ss_cold, ff_cold,
sf_cold and fs_cold, by 25 % at ss_hot and by 28 % at ff_hot_rc_low. The
switches give 20 to 25 kT/Cs against the 20 kT/Cs of ideal switches and
OTA, and the OTA about twice the switches. The OTA's noise added as powers,
hand_ota_uv, lies within 1.3 % of its combination at every corner, since
its flicker noise adds only 76 to 86 uV over the band.

Most of the total is the output's own noise e sampled at the end of phase 1.
Above the loop's unity frequency the cross switch decouples Cr from the
output, the node keeps only cload and the OTA's drains, and the output sinks'
channel noise makes it wide. In the .noise spectra of a sign-off run at tt on 2026-12-23,
86 % of e's power lies above 100 MHz and 59 % above 1 GHz. The output noise e
enters x twice, as e[n] + e[n+1], which refers a white output noise to the
input with the shape 1 + exp(-j 2 phi), zero at Fs/2. The total over the
Nyquist band therefore rests on noise that the modulator's band at Fs/2 does
not see. Runs of the bench at tt on 2026-12-23 with cload raised from 0.5 pF
to 2 and 8 pF, outside the specification, read 239 and 200 uV where the
density at Fs/2 moved only from 53.0 to 51.7 and 48.0 nV/rtHz.

6 Study
=======

``python -m apuzel.sim.noise_study`` writes the filter's schematic for Cs of
4 to 14 units of 20 um with Ci and Cr at two and four times, every other
setting of ``design/hpf1.yaml`` kept, and runs the noise bench at tt and
tt_hot. Its run of 2026-12-23 gave the following table, beside the hand
method's 4kT/Cs and the thesis's 5kT/Cs at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 12 12 16

   * - Cs units
     - Cs (pF)
     - tt (uV)
     - tt_hot (uV)
     - 4kT/Cs, tt_hot (uV)
     - 5kT/Cs, tt_hot (uV)
     - switches, tt_hot (kT/Cs)
     - OTA, tt_hot (kT/Cs)
     - density at Fs/2, tt_hot (nV/rtHz)
   * - 4
     - 3.25
     - 277.7
     - 323.1
     - 82.3
     - 92.0
     - 21.8
     - 39.9
     - 69.1
   * - 6
     - 4.87
     - 249.1
     - 289.6
     - 67.2
     - 75.1
     - 25.8
     - 48.5
     - 56.2
   * - 8
     - 6.50
     - 233.2
     - 271.0
     - 58.2
     - 65.0
     - 29.8
     - 56.9
     - 48.7
   * - 10
     - 8.12
     - 223.1
     - 259.0
     - 52.0
     - 58.2
     - 33.8
     - 65.3
     - 43.6
   * - 12
     - 9.74
     - 216.0
     - 250.7
     - 47.5
     - 53.1
     - 37.8
     - 73.6
     - 39.9
   * - 14
     - 11.37
     - 210.7
     - 244.5
     - 44.0
     - 49.2
     - 41.7
     - 81.9
     - 37.0

The total falls only from 323 to 245 uV at 125 C while Cs grows 3.5 times,
because the output's wideband noise of section 5 depends on cload and the
OTA, not on Cs, and the switch and OTA parts in kT/Cs grow with Cs for the
same reason. The density at Fs/2 falls nearly as one over the square root
of Cs. With this OTA and these switches 250 uV at tt_hot needs Cs = 9.91 pF,
12.2 units and so 13 whole units a half. Cs, Ci and Cr of both halves are
then 182 units of cap_mim_m3_1, 72800 um2 of plates and 84000 um2 at the
array pitch of the unit plus 1.48 um, 5.6 times the area row of 15000 um2
before the OTA and the switches are placed. The worst hot corner, ss_hot,
lies 1.5 % above tt_hot at 5 units.

The hand method's 4kT/Cs and the thesis's 5kT/Cs lie 3.5 to 5.6 times under
the schematic's noise in amplitude, and "Apuzel architecture", section 9,
expected 35 to 50 kT/Cs where the bench reads 62 to 124 kT/Cs over the
study. A Cs chosen by either rule misses the row.

``python -m apuzel.sim.noise_study --unit 14.1 --units 5`` halves the
capacitors of the design with their ratios kept. Its run of 2026-12-23 read
375 uV and 88.4 nV/rtHz at Fs/2 at tt_hot, against 304 uV and 61.6 nV/rtHz
for the design. The noise bench sees that fault, but the design misses the
row as well.

7 Run time
==========

A run of the noise bench on the schematic took 13.2 s at tt, 14.4 s at
ss_cold, 13.8 s at ff_hot and 13.8 s at tt_hot on 2026-12-23, four runs at a
time on cores of their own, taken by taskset, and nothing else running. The
study's twelve runs took 48 s on four workers.

8 Open points
=============

The row is out of reach for the present OTA, switches and cload, and the
sizer must take the output node into its noise model. The output's
wideband noise falls with lower sink and cascode noise at the output, a
smaller resistance in the cross switches, or more capacitance on the
output, each of which the loop and settling rows constrain. The split into
OTA and switch sources needs the OTA instance's name and is left out on a
flat netlist. No figure is taken on an extracted netlist yet.
