.. =====================================================================
..  benches.rst  rules for the benches of nave_dec8
.. =====================================================================

nave_dec8 bench rules
#####################

1. Scope
========

This document states the rules that the benches of nave_dec8 follow and describes the response bench, the first
block bench that is built. The settle, fft and startup benches stand in signoff/pending, and each rule is to be met
by the bench when it is built. The amplifier cells' own benches (ota_loop, ota_step, ota_op and ota_start) are
built and described in ota.rst. The rules of sections 3 to 5 come from the design-review findings 10 to 12 in
design_review.rst.

2. Common rules
===============

Each measurement has one xschem testbench, netlisted to a plain ngspice deck for signoff. A deck instantiates the
cells by name, takes the supply from {vdd} and prints each figure as ``name = value``. Each deck runs ngspice on
one thread, since signoff runs the corners and seeds side by side. Post scripts compute figures from the data that
a deck writes and exit non-zero on missing or garbled data. Every bench warms up for 12 output periods before it
measures and prints the output common-mode error, which a goal holds to 10 mV.

The benches and their pending rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - bench
     - figures
     - pending rows
   * - response
     - passband_max_db, passband_min_db, atten_min_db, cm_error_mv
     - built; the rows stay open for the extracted block
   * - settle
     - err_pct
     - bench:settle, case:settle-fourth-dump
   * - fft
     - sfdr_db, thd_db, spur_dbfs, idd_ua, noise_uv, dr_db
     - bench:fft
   * - startup
     - output common-mode error after start-up
     - bench:startup

3. Response from the adder output
=================================

3.1 Rule
--------

The impulse response h is taken from the adder output y, and never assembled from the accumulator outputs P0 and
P1. Every copy of the 12-period rotation must be reached, either by impulses on one input phase at a time or by an
equivalent identification of every copy's coefficient from a known input, so that the 8 taps and their mean are
read from y alone. P0 and P1 are probed for diagnosis only.

The reason is that a response assembled from P0 and P1 cannot see the adder. An adder that pairs P0[m] with
P1[m+1] leaves a residue of about 0.156 of the DC gain at 950 kHz, so the true attenuation is about 16 dB, while a
response from P0 and P1 still reads over 40 dB. The attenuation_mc row on y also takes in the adder's capacitor
mismatch.

3.2 Stimulus and reading
------------------------

The deck design/<kit>/bench/response.spice drives the differential input with a staircase that holds one level
for each input period, with 1 ns steps at the period boundaries. The input is zero for the first 12 output periods
and then takes random levels of -1, -0.5, 0, 0.5 and 1 times half the full-scale peak (0.4 V on SKY130 and 0.25 V
on SG13G2) from a fixed seed, for 48 output periods. The transient lasts 61 us. y is read one non-overlap before
the end of each hold phase and x in the middle of each input period.

benches/post/response.py identifies every copy's coefficient from the 48 outputs by least squares, with the model

.. code-block:: text

   y[m] = sum over k of g_k[m mod L_k] x[2m - k]  +  o[m mod 2]

in which tap k repeats after L_k outputs, the least common multiple of its copies and the two flipped capacitors
of path 0 (2, 2, 2, 2, 6, 6, 4 and 4 for taps 0 to 7), and o is the output offset of each flipped capacitor. Four
guard taps at lags -2, -1, 8 and 9 catch any response outside the eight taps, which gives 34 unknowns in all. Each
tap h_k is the mean of its copies, which is what impulses over the whole rotation read, and H(f) is the transform
of the eight taps on the grid of the specification. The script prints passband_max_db, passband_min_db,
atten_min_db, dc_gain_db, cm_error_mv and fit_residual_db, with the taps, the guard taps and the DC gains of P0 and
P1 for diagnosis. cm_error_mv is the largest output common-mode error of the three amplifiers, each read where its
output is read. The script exits non-zero on a missing, short or garbled record.

The identification needs 61 us of transient. Impulses over the rotation, 5 output periods apart on each input
phase, need 132 us with one sign and 256 us with both signs, which remove the output offset (section 3.5).

3.3 Simulator settings
----------------------

The largest time step is 50 ns. In a probe run of the SKY130 deck cut to 22 us at tt, against a run with a largest
step of 1 ns, no sampled output moved by more than 5 uV with 50 ns, 3 uV with 20 ns and 47 uV with 100 ns.

Every switch is open at time zero, which falls in a non-overlap gap, so no capacitor plate has a DC path. The deck
therefore sets ``.option rshunt=1e12``, and without it the SG13G2 operating point did not converge. Each
amplifier's CMFB node is preset by a bench-only aid instead of an ``.ic`` line, because an ``.ic`` value would
have to be the settled level of each corner and seed. A behavioural source at the settled CMFB law drives the node
through 1 GOhm, so that the operating point starts every amplifier at its common mode. The aid stays in the run,
and an error of 10 mV moves only 10 pA through it.

The kit tables, the proof decks and the impulse reading of section 3.5 take the kit's own start-up file, as
signoff does. For SKY130 that file sets ngbehavior=hsa, under which a device of several fingers takes W as its
total width. Without it a 4-finger NMOS drew 21 % less current, and the response read at tt lost 0.012 dB of DC
gain (-0.021 dB against -0.009 dB).

3.4 Results on the schematic
----------------------------

The rows were measured by ``make sim`` (``signoff run signoff/decimator_<kit>.toml --only spec,goals``) on the
amplifiers at the engine's inversion levels, topologies and placed common mode (the folded-cascode accumulators and
two-stage adder on SKY130, two-stage amplifiers with the split load on SG13G2), which runs tt, ss_hot, ff_cold and
8 mismatch seeds at tt. The worst value of each row is listed below beside the engine's prediction in
design/<kit>/sizing.json. For attenuation_mc the engine gives the least of its first 8 capacitor draws and the
0.1 % quantile of 10000.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 16 16 16

   * - row
     - limit
     - SKY130 bench
     - SKY130 engine
     - SG13G2 bench
     - SG13G2 engine
   * - passband_hi (dB)
     - at most 0.25
     - 0.079 at ff_cold
     - 0.086 at ff_cold
     - 0.026 at ff_cold
     - -0.051 at ff_cold
   * - passband_lo (dB)
     - at least -0.25
     - -0.068 at ss_hot
     - -0.063 at ss_hot
     - -0.140 at ss_hot
     - -0.246 at ss_hot
   * - attenuation (dB)
     - at least 40
     - 77.69 at ss_hot
     - 77.00
     - 73.69 at ss_hot
     - 77.00
   * - attenuation_mc (dB)
     - at least 40
     - 73.85 at seed 4
     - 63.1 and 57.8
     - 69.10 at seed 4
     - 73.4 and 70.7
   * - response_cm_error_mv (goal)
     - at most 10
     - 3.98 at ff_cold
     - none
     - 8.42 at ff_cold
     - none

Every row is met on the schematic of both kits. The rows stay pending in signoff/pending for the extracted block,
which needs the layout.

On SKY130 the passband figures agree with the engine within 0.007 dB. On SG13G2 the engine reads 0.106 dB more
droop at ss_hot, because its gain model with the split load is pessimistic: the loop gains at ss_hot read 38.5 dB
(accumulator) and 40.1 dB (adder) on the loop benches against the engine's 36.3 and 38.4 dB. The engine's
attenuation at the corners is that of the quantised coefficients, 77.0 dB, and the bench reads 73.7 to 77.7 dB at
the corners where the stopband is least, within the scatter of the identification at that depth (section 3.5).

On SG13G2 the least attenuation over the seeds, 69.10 dB, lies 1.6 dB below the engine's 0.1 % quantile. The
engine's Monte Carlo draws the capacitors only, while the bench's seeds also move the amplifiers' finite gain. Near
1 MHz the even and odd taps cancel, so a gain difference between the paths sets the attenuation there. In the run
before the load was split and the amplifiers were resized, the gap was 14 dB (56.91 dB). It stands as
case:attenuation-mc-amplifier-gain in signoff/pending and as an expected failure in tests/test_predictions.py.

In an earlier run, over the 8 seeds the output common-mode error reached 11.1 mV on SKY130 and 14.6 mV on SG13G2,
above the 10 mV goal, which signoff judges at the corners only. This stands as case:cm-error-mismatch in
signoff/pending.

3.5 Second reading by impulses
------------------------------

tools/response_impulse.py takes the deck of a response run folder and replaces its input with impulses of the same
height, 12 of each sign on each input phase, 5 output periods apart. With a spacing prime to 12 they reach every
place of the rotation. Each tap is read from y as the difference between a positive and a negative impulse at the
same place of the rotation, divided by twice the height, which removes the output offset. The two readings at tt
are compared below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - SKY130 least squares
     - SKY130 impulses
     - SG13G2 least squares
     - SG13G2 impulses
   * - passband_max_db
     - 0.11946
     - 0.11939
     - 0.06713
     - 0.06715
   * - passband_min_db
     - -0.00964
     - -0.00952
     - -0.06193
     - -0.06190
   * - atten_min_db
     - 78.38
     - 79.06
     - 77.23
     - 77.04
   * - largest tap difference
     - none
     - 3.9e-5
     - none
     - 8.3e-6
   * - largest spread of a tap over the rotation
     - none
     - 1.1e-5
     - none
     - 5.7e-6

The two readings agree within 0.0002 dB in the passband on both kits, and their taps within 4e-5. The attenuation
differs by less than 1 dB, which is the scatter of either reading at 77 to 79 dB, where the taps' asymmetry is a
few parts in 10^5. The impulse runs took 84 s of ngspice CPU time on SKY130 and 207 s on SG13G2.

3.6 Planted fault
-----------------

tests/faults/adder_shift.patch is a deliberate test bug. It swaps the idle and transfer phases of path 1's summing
capacitors in the engine's phase plan, so that the adder pairs P0[m] with P1[m+1]. It is the [[fault]] adder-shift
of both decimator configurations, which signoff applies to a copy of the project before it remakes the design and
runs the response bench, and it must fail the attenuation row. In ``signoff run signoff/decimator_<kit>.toml
--only faults`` the patched design read 15.989 to 15.992 dB at the three corners on SKY130 and 15.992 to 15.996 dB
on SG13G2, against 77 to 78 dB for the design, so the fault is caught on both kits. The figure matches the 16 dB
of the design review's hand calculation. The fault check also runs the clean design's rows, and took 713 CPU
seconds on SKY130 and 1049 on SG13G2.

3.7 Time
--------

The CPU time of one response run, one corner and one seed on the schematic, is listed below for each kit. It was
measured by ``/usr/bin/time signoff sim signoff/decimator_<kit>.toml response --corner tt --samples 0 --schematic``
with no other run on the machine, twice for SG13G2.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - item
     - SKY130
     - SG13G2
   * - one run, CPU seconds
     - 26.8
     - 65.4 and 72.9
   * - 11 runs, user CPU seconds
     - 284
     - 536
   * - 11 runs on 8 cores, wall seconds
     - 66
     - 100

The 11-run figures are those of the runs of section 3.4, with 8 runs side by side.

SG13G2 stays on the schematic until its layout is drawn. For the extracted SKY130 block, the design review's probe
of 320 switches and 160 capacitors ran at 1.3 to 1.6 CPU seconds per simulated us (design_review.rst, section 3.1),
against 0.44 s per us here (26.8 s for 61 us). At that rate one extracted run takes 80 to 98 CPU seconds, and the
11 runs take 14.5 to 17.9 CPU minutes, 10 to 13 CPU minutes more than on the schematic. The same factor applies to the
three corners of the fault check if signoff runs it on the extracted block, which adds 3 to 4 CPU minutes more.

Two clean-clone runs of .ci/run with an empty HOME, on the commits that brought this bench, took 1879 and 2043 CPU
seconds (31.3 and 34.0 CPU minutes, user and system) and 430 and 461 s of wall time on 8 cores, with the response
bench on the schematic of both kits and the fault check. With the extracted SKY130 block the projection is 45 to
51 CPU minutes, within the 100 CPU-minute budget, and at least 23 to 26 minutes of wall time on 2 cores, within the
60 minutes.

4. Settling at the fourth dump
==============================

The settling error is measured at the fourth dump after a full-scale input step, when all four taps of the path
carry the new value. The error at the end of that dump phase is divided by the accumulator's own movement in the
same dump phase, and not by the input step. The bench does this for each path and reports the larger error.

The reason is that the first dump after the step moves the accumulator by h[0] of the step only, about 5 %. An OTA
that leaves 0.18 % of its movement unsettled then reads 0.009 % at the first dump against the input step, and
0.09 % at the fourth dump against the input step, and both pass the 0.1 % limit.

5. Start-up from power-up
=========================

The startup bench ramps avdd from zero. Its first run sets no node with .ic, so every capacitor starts
discharged. Two further runs preset the OTA outputs at one rail and then the other, and leave the CMFB nodes free. The output common-mode error of every OTA must be within 10 mV
after a stated count of output periods, at every corner. The two-stage adder OTA is the case that the bench is
built for, because with both outputs at a rail its feedback capacitors can carry both inputs out of the input
pair's range.

The other benches preset the CMFB nodes with .ic, because the switched-capacitor CMFB node has no DC path. This
bench covers the start that they skip.
