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
     - passband_max_db, passband_min_db, atten_min_db (the lesser of atten_taps_min_db and atten_tone_min_db),
       cm_error_mv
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
on SG13G2) from a fixed seed, for 48 output periods, which takes 61 us. y is read one non-overlap before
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

The taps are what a held input reads. The block's input is continuous, and each copy tracks it through its input
switch and clamp with its own lag (method.rst, section 4), which the taps cannot show. So the staircase is followed by
stopband tones on y, in two records. A tone at f and one at 2 MHz - f are one sequence at the 2 MS/s input and land on
one output bin, so each band edge has a record of its own, and a tone at 1 MHz would land on DC with the offset. The
records are listed below. Each holds 60 outputs, a whole number of cycles of the band edges' 50 kHz alias and of the
12-period rotation, so that the rotation tones of mismatched copies fall on bins of their own and do not leak into a
tone's bin. The inside tone is one output bin (16.67 kHz) from 1 MHz. Its second harmonic falls on bin 2 and the
rotation tones of both tones on bins 5 apart, none on bin 1 or 3.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - record
     - tones (kHz)
     - output bin of each
     - tones on from
     - outputs read
   * - 1
     - 950 and 983.333
     - 3 and 1 of 60
     - input 122 (61 us)
     - 66 to 125
   * - 2
     - 1050
     - 3 of 60
     - input 255 (127.5 us)
     - 132 to 191

Each tone is a sine of half the full-scale peak (0.4 Vpd on SKY130 and 0.25 Vpd on SG13G2), made of two sine
sources in series with the staircase on each side: one starts it at an input period's start, and one of the
opposite sign cancels it after a whole number of cycles, past every input that its record reads. A record's first
output reads no input from before its tones, guard lags included. The transient lasts 193 us.

For each tone the post script takes the amplitude of y at the tone's output bin and the amplitude of x at the
tone's input bin (x read in the middle of each input period), and prints atten_tone_<f>k_db, 20 log10 of the taps' DC
gain over their ratio. It also reads x at four points an input period, and refuses a record whose x carries the
mirror tone 2 MHz - f at a tenth of the tone or more, or no tone. It refuses a tone off its output bin, on DC or on
the output Nyquist bin, and two tones of a record on one bin. It prints atten_taps_min_db (the taps' figure),
atten_tone_min_db with the tone that sets it (atten_tone_hz), and atten_min_db, the lesser of the two, so that the
rows attenuation and attenuation_mc judge both at every corner and seed.

3.3 Simulator settings
----------------------

The largest time step is 50 ns. In a probe run of the SKY130 deck cut to 22 us at tt, against a run with a largest
step of 1 ns, no sampled output moved by more than 5 uV with 50 ns, 3 uV with 20 ns and 47 uV with 100 ns.

The tones were checked the same way on the SKY130 deck of section 3.4 at tt, run by ngspice in a copy of its run
folder with the kit's start-up file, with the largest step at 50, 20 and 10 ns. The figures are below in dB.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - 50 ns
     - 20 ns
     - 10 ns
   * - atten_tone_950k_db
     - 76.03
     - 77.70
     - 77.39
   * - atten_tone_983k_db
     - 87.39
     - 108.12
     - 108.23
   * - atten_tone_1050k_db
     - 79.21
     - 75.85
     - 77.05
   * - atten_taps_min_db
     - 81.29
     - 80.32
     - 78.41
   * - atten_min_db
     - 76.03
     - 75.85
     - 77.05
   * - passband_max_db
     - 0.0657
     - 0.0656
     - 0.0654

At 75 to 80 dB the readings move by up to 2 dB with the step, which is the depth that the simulation resolves, and
the inside tone, 87 dB at 50 ns against 108 dB at the shorter steps, is under that depth. The least attenuation,
which the rows judge against 40 dB, moves by 1.2 dB. The 10 ns run took 120 CPU seconds against 81 s, so the deck
keeps 50 ns. A run without the kit's start-up file read 67 dB, because without ngbehavior=hsa a device of several
fingers takes W as the width of each finger and the scaled input switches conduct 2 to 12 times too much.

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

The rows were measured by ``make sim`` (``signoff run signoff/decimator_<kit>.toml --only spec,goals``), which runs
tt, ss_hot, ff_cold and 8 mismatch seeds at tt, on the design whose input switches are drawn a unit at a time and
whose clamps are scaled as in design/<kit>/sizing.md section 4.1. The worst value of each row is listed below beside
the engine's prediction in design/<kit>/sizing.json. For attenuation_mc the engine gives the least of its first 8
draws and the 0.1 % quantile of 10000.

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
     - 0.072 at ff_cold
     - 0.083 at ff_cold
     - 0.020 at ff_cold
     - -0.050 at ff_cold
   * - passband_lo (dB)
     - at least -0.25
     - -0.069 at ss_hot
     - -0.066 at ss_hot
     - -0.142 at ss_hot
     - -0.246 at ss_hot
   * - attenuation (dB)
     - at least 40
     - 74.76 at ff_cold (taps)
     - 76.95 at ss_hot
     - 71.96 at ss_hot (1050 kHz tone)
     - 76.99 at ss_hot
   * - attenuation_mc (dB)
     - at least 40
     - 70.88 at seed 8 (950 kHz tone)
     - 61.0 and 54.7
     - 67.85 at seed 4 (1050 kHz tone)
     - 67.4 and 62.6
   * - response_cm_error_mv (goal)
     - at most 10
     - 5.17 at ff_cold
     - none
     - 8.34 at ff_cold
     - none

Every row is met on the schematic of both kits. The rows stay pending in signoff/pending for the extracted block,
which needs the layout. The attenuation of each corner and of the worst seed is split below into the taps' reading
and each tone's, beside the engine's taps and its continuous input (sizing.md section 8, without the routing
estimate, as the schematic has none), all in dB.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 12 12 12

   * - kit
     - run
     - taps
     - 950 kHz
     - 983 kHz
     - 1050 kHz
     - engine, taps
     - engine, continuous
   * - SKY130
     - tt
     - 81.05
     - 78.01
     - 96.88
     - 84.43
     - 77.00
     - 77.00
   * - SKY130
     - ss_hot
     - 77.33
     - 75.48
     - 82.87
     - 75.72
     - 77.00
     - 77.01
   * - SKY130
     - ff_cold
     - 74.76
     - 77.46
     - 90.03
     - 86.29
     - 77.00
     - 77.00
   * - SKY130
     - seed 8
     - 80.51
     - 70.88
     - 78.47
     - 79.85
     -  
     -  
   * - SG13G2
     - tt
     - 77.14
     - 76.78
     - 93.18
     - 76.54
     - 77.00
     - 77.00
   * - SG13G2
     - ss_hot
     - 74.18
     - 74.89
     - 78.18
     - 71.96
     - 77.00
     - 77.01
   * - SG13G2
     - ff_cold
     - 76.07
     - 77.86
     - 95.29
     - 76.99
     - 77.00
     - 77.00
   * - SG13G2
     - seed 4
     - 68.22
     - 70.54
     - 70.98
     - 67.85
     -  
     -  

At the corners taps and tones agree with the engine within the 2 dB that the simulation resolves at that depth
(section 3.3), except SKY130 at ff_cold, where the taps read 74.8 dB, and SG13G2 at ss_hot, where taps and tones read
74.2 and 72.0 dB, against 77.0 dB. The copies' time constants differ by 0.46 ns (SKY130) and 0.31 ns (SG13G2) at
ss_hot with the routing estimate, and by 0.59 and 0.28 ns without it, as on the schematic, against 2.4 to 29 ns with
one input switch sized for 12 units (sizing.md section 4.1).

Over the seeds the least tone reads 70.9 to 77.3 dB on SKY130 and 67.9 to 73.8 dB on SG13G2, and the taps 78.5 to
81.1 dB and 68.2 to 79.5 dB. Each seed moves the threshold of every unit input switch, so each copy lags by its own
amount. The engine's Monte Carlo draws those lags (method.rst, section 9), and its least of 8 draws is 67.4 dB on
SG13G2 against the bench's 67.85 dB. In a run with the SG13G2 unit input switch at its 0.30 um layout minimum,
before the 1 um switch finger of method.rst section 4, the seeds' tones read 55.3 to 67.4 dB and the engine's least
of 8 draws 54.2 dB. On SKY130 the engine's draws read 10 dB lower than the bench's seeds, because it takes the
capacitor matching of the kit's legacy MIM model (2.8 % um) where the combined library's mismatch model gives
0.47 % um.

On SKY130 the passband figures agree with the engine within 0.011 dB. On SG13G2 the engine reads 0.104 dB more
droop at ss_hot, because its gain model with the split load is pessimistic: the loop gains at ss_hot read 38.4 dB
(accumulator) and 39.8 dB (adder) on the loop benches against the engine's 36.3 and 38.4 dB.

The taps alone, over the seeds, read 68.22 dB at least on SG13G2 (seed 4), 2.5 dB under the engine's 0.1 % quantile
of the taps alone, 70.73 dB. The engine's taps draw the capacitors only, while the bench's seeds also move the
amplifiers' finite gain. Near 1 MHz the even and odd taps cancel, so a gain difference between the paths sets the
attenuation there. It stands as case:attenuation-mc-amplifier-gain in signoff/pending and as an expected failure in
tests/test_predictions.py.

Over the 8 seeds the output common-mode error read 3.6 to 20.0 mV on SKY130 (20.01 mV at seed 3) and 4.2 to 10.4 mV
on SG13G2 (10.35 mV at seed 7), above the 10 mV goal, which signoff judges at the corners only. This stands as
case:cm-error-mismatch in signoff/pending.

The figures of this section were made by the sign-off runs of the amplifiers with their bias solved as drawn
(doc/ota.rst, section 3.1), ``signoff run signoff/decimator_<kit>.toml --only spec,goals``, whose figures make sim
keeps.

3.5 Second reading by impulses
------------------------------

tools/response_impulse.py takes the deck of a response run folder and replaces its input with impulses of the same
height, 12 of each sign on each input phase, 5 output periods apart. With a spacing prime to 12 they reach every
place of the rotation. Each tap is read from y as the difference between a positive and a negative impulse at the
same place of the rotation, divided by twice the height, which removes the output offset. It silences the stopband
tones of the deck, which would otherwise start inside its longer record. The two readings at tt, the least squares
of the runs of section 3.4 and the impulses on the same decks, are compared below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - SKY130 least squares
     - SKY130 impulses
     - SG13G2 least squares
     - SG13G2 impulses
   * - passband_max_db
     - 0.06575
     - 0.06453
     - 0.00899
     - 0.00845
   * - passband_min_db
     - -0.06323
     - -0.06427
     - -0.12012
     - -0.12063
   * - atten_min_db of the taps
     - 81.29
     - 78.51
     - 77.03
     - 75.26
   * - largest tap difference
     - none
     - 7.2e-5
     - none
     - 4.3e-5
   * - largest spread of a tap over the rotation
     - none
     - 1.9e-5
     - none
     - 1.4e-5

The two readings agree within 0.0013 dB in the passband on both kits, and their taps within 8e-5. The attenuation
differs by 1.8 and 2.8 dB, the scatter of either reading at 75 to 81 dB, where the taps' asymmetry is a few parts in
10^5. The impulse runs took 147 s of ngspice CPU time on SKY130 and 230 s on SG13G2.

3.6 Planted faults
------------------

Two deliberate test bugs in tests/faults/ are [[fault]] entries of both decimator configurations. signoff applies
each to a copy of the project, remakes that kit's design and runs the attenuation row at its three corners, and the
row must fail at one of them at least. The readings of ``signoff run signoff/decimator_<kit>.toml --only faults``
(sky130) and ``--only spec,goals,faults`` (SG13G2) are below in dB, the least over taps and tones first.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - fault
     - kit
     - tt
     - ss_hot
     - ff_cold
     - caught
   * - adder-shift
     - SKY130
     - 15.92 (taps 15.99)
     - 15.91 (taps 15.99)
     - 15.92 (taps 15.98)
     - yes
   * - adder-shift
     - SG13G2
     - 15.92 (taps 15.99)
     - 15.92 (taps 15.99)
     - 15.91 (taps 15.99)
     - yes
   * - sample-switch-path-skew
     - SKY130
     - 34.29 (taps 63.76)
     - 30.65 (taps 62.18)
     - 41.34 (taps 61.40)
     - yes, at tt and ss_hot
   * - sample-switch-path-skew
     - SG13G2
     - 32.30 (taps 75.81)
     - 25.23 (taps 71.15)
     - 39.97 (taps 73.26)
     - yes

tests/faults/adder_shift.patch swaps the idle and transfer phases of path 1's summing capacitors in the engine's
phase plan, so that the adder pairs P0[m] with P1[m+1]. Its 16 dB matches the design review's hand calculation.

tests/faults/sample_switch_path_skew.patch draws each input switch of path 0 as four of its cells in series, a
quarter of its conductance, so that path 0's copies lag path 1's. The taps, read from a held input, stay at 61 to
76 dB, and only the tones catch it. The engine's model of the same fault (each path 0 copy's input resistance times
four, without the series chain's inner nodes) gives 29.7, 26.8 and 36.3 dB on SKY130 and 31.0, 23.8 and 38.6 dB on
SG13G2 at tt, ss_hot and ff_cold, 1 to 5 dB under the bench. signoff has no way to run a fault at one corner alone, so each fault costs a build and three runs.

3.7 Time
--------

The CPU time of one response run, one corner and one seed on the schematic, is listed below for each kit, before and
after the stopband tones were added (the transient went from 61 to 193 us, and the input switches from one cell a
copy to one unit switch a unit). It was measured by ``/usr/bin/time signoff sim signoff/decimator_<kit>.toml
response --corner tt --samples 0 --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - item
     - SKY130
     - SG13G2
   * - one run before, CPU seconds
     - 26.8
     - 65.4 and 72.9
   * - one run now, CPU seconds
     - 82.4
     - 163.7
   * - CPU seconds per simulated us now
     - 0.43
     - 0.85

The plan's allocation (section 12) gives a block run about 100 CPU seconds, so the SKY130 run fits it and the SG13G2
run takes 64 seconds more. The 11 runs of a kit (3 corners and 8 seeds) now take about 15 CPU minutes on SKY130 and
30 on SG13G2, and each fault about 5 and 9 more with its build. A shorter form would read the band edges from 20
outputs, whole cycles of the 50 kHz alias but not of the rotation: with the rotation taps of 8 of the engine's
capacitor draws of each kit, a 20-output record read up to 0.5 dB off the mean taps' response at 950 kHz, against
none at 60 outputs, and the inside tone would need a record of 40 outputs of its own (92 us of tones in all against 132).

For the extracted SKY130 block, the design review's probe of 320 switches and 160 capacitors ran at 1.3 to 1.6 CPU
seconds per simulated us (design_review.rst, section 3.1), three to four times the schematic's 0.43 s, which would
put one extracted run at 250 to 310 CPU seconds. The layout item times the extracted block and sets the short forms
again.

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
