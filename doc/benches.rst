.. =====================================================================
..  benches.rst  rules for the benches of nave_dec8
.. =====================================================================

nave_dec8 bench rules
#####################

1. Scope
========

This document states the rules that the benches of nave_dec8 follow. No block bench is built yet, so every bench
named here stands in signoff/pending, and each rule is to be met by the bench when it is built. The amplifier
cells' own benches (ota_loop, ota_step, ota_op and ota_start) are built and described in ota.rst. The rules of sections 3
to 5 come from the design-review findings 10 to 12 in design_review.rst.

2. Common rules
===============

Each measurement has one xschem testbench, netlisted to a plain ngspice deck for signoff. A deck instantiates the
cells by name, takes the supply from {vdd} and prints each figure as ``name = value``. Post scripts compute
figures from the data that a deck writes and exit non-zero on missing or garbled data. Every bench warms up for 12
output periods before it measures and prints the output common-mode error, which a goal holds to 10 mV.

The benches and their pending rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - bench
     - figures
     - pending rows
   * - response
     - passband_max_db, passband_min_db, atten_min_db
     - bench:response, case:response-from-adder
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

The impulse response h is taken from the adder output y, and never assembled from the accumulator outputs P0 and
P1. Impulses are applied on one input phase at a time, each sequence repeated until every copy of the 12-period
rotation has been reached, so that the 8 taps and their mean are read from y alone. P0 and P1 are probed for
diagnosis only. The second impulse sequence is counted in the CI budget.

The reason is that a response assembled from P0 and P1 cannot see the adder. An adder that pairs P0[m] with
P1[m+1] leaves a residue of about 0.156 of the DC gain at 950 kHz, so the true attenuation is about 16 dB, while a
response from P0 and P1 still reads over 40 dB. The attenuation_mc row on y also takes in the adder's capacitor
mismatch.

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
