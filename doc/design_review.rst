.. =====================================================================
..  design_review.rst  plan findings, their fixes and their cover
.. =====================================================================

nave-sizer design review table
##############################

1. Introduction
===============

This document is the project's own table of the findings on the plan. Each finding is given with its failing case,
its severity, the fix now in the plan, and the test or run that covers it. The lead document is the plan's review:
this table follows it and adds the cover.

Findings 1 to 9 come from the plan's review, which three reviewers made before any design work. The claims that it
marks "checked" were confirmed by a run, and the others are the reviewers' hand calculations. Findings 10 to 12 were
found later by reading the plan and the specification. Nothing was simulated for them, and each holds for the plan
as written. Findings 14, 15 and 16 come from the review's later record and are entered with the amplifier repairs
of item 4a. Findings 18, 21 and 22 come from its fourth reading and are entered with the stopband repair of item 5a,
and finding 20 with the sizing-speed repair of the same item. Findings 13, 17, 19 and 23 to 25 are not entered yet.

A finding is "covered" when what is built now covers it. Otherwise it is "open until item N", the item of the plan's
order of work that builds its cover, and a row in signoff/pending holds it open until then. Items 1 (skeleton, CI,
lock copies, pending list and the switch cell nave_sw), 2 (kit tables, coefficients, capacitors and switch sizing)
and 3 (phase plan, settling, amplifiers, errors and the predicted rows) are built so far.

2. Summary
==========

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - no.
     - finding
     - severity
     - status
   * - 1
     - CI budget broken by about six times
     - blocks CI
     - open until item 6
   * - 2
     - kit tables without temperature or capacitor corner
     - blocks the settling row and its proof
     - covered at the sized corners and held against ngspice in item 4, but the SKY130 block fails its binding rows at ss_cold
   * - 3
     - settling proof band finer than the simulation can resolve
     - blocks the proof
     - open until item 9
   * - 4
     - SG13G2 folded cascode has no headroom at full scale at ss_hot
     - blocks the SFDR row
     - covered in the sizing; benches in item 4
   * - 5
     - generated netlists define no subcircuit
     - blocks LVS and every bench
     - covered
   * - 6
     - no SG13G2 layout, so no release
     - blocks the release
     - open until item 12
   * - 7
     - settle and supply benches measure the CMFB start-up
     - blocks the settling and supply rows
     - open until item 7
   * - 8
     - spur definition hides the rotation's largest spurs
     - minor, stretch row reads optimistic
     - open until item 7
   * - 9
     - item 1 is about five three-hour items
     - blocks the first landing
     - covered
   * - 10
     - response measured before the output adder
     - blocks the attenuation rows (they read optimistic)
     - covered on the schematic; the extracted block follows with its layout
   * - 11
     - settling row fixes neither the dump nor the divisor
     - blocks the settling row (reads optimistic)
     - open until item 6
   * - 12
     - no bench starts the block from power-up
     - blocks the release
     - covered at the amplifier cells; open for the block until item 7
   * - 14
     - SG13G2 topology and supply
     - blocks the supply row
     - covered: supply at every corner, topology by the predicted rows
   * - 15
     - cross-coupled load
     - blocks the release (an amplifier can turn unstable under mismatch)
     - covered
   * - 16
     - settling dump and adder proof
     - blocks the settling row and its proof
     - proof covered for all four amplifiers; the fourth dump open
   * - 18
     - stopband read from a held input
     - blocks the attenuation rows (they read optimistic; SG13G2 missed the row at ss_hot)
     - covered on the schematic; the extracted block follows with its layout
   * - 19
     - bias placement
     - blocks the release (a device in triode at ss_hot, and rows predicted for a circuit that is not drawn)
     - covered on the schematic; node and margin errors over 25 mV open
   * - 20
     - sizing time
     - slows every rerun of the sizing and the tests
     - covered
   * - 21
     - one unit switch a unit against the clamps' injection
     - blocks the sizing (exit 3 on sky130)
     - covered
   * - 22
     - band-edge tones on one output bin
     - blocks the attenuation rows (a false deep stopband)
     - covered
   * - 23
     - saturation-edge goals out of reach
     - goals only (gds rises near the edge)
     - covered: goals pending with their arithmetic and three attempts

3. Findings
===========

3.1 CI budget
-------------

**Failing case.** 5 corners x (240 + 112 + 25 + 10 + 112) us, plus 40 mismatch samples x 352 us and the faults,
come to about 16.5 ms of transient for one kit. A probe of 320 switches and 160 capacitors ran at 1.3 to 1.6 s per
simulated us, not the 0.1 s of the 40-switch probe the plan had scaled from, so one kit needs 5 to 7 CPU-hours
against 60 minutes of CI.

**Fix.** Sign-off runs tt, ss_hot and ff_cold only, and sf, fs and the crossings run in `make characterise`. Sign-off
runs 8 mismatch seeds and `make mc` 40. The response bench is one transient with impulses every 5 output periods,
and fft, supply and noise share one deck. The bench work times the extracted block and sets the short forms so that
CI stays within 100 CPU-min, and .ci/run prints its CPU time.

**Cover.** Partly now: .ci/run prints its own CPU time (user + sys), and the locked limits fix the sign-off corners
to tt, ss_hot and ff_cold. The response bench is one transient of 61 us per corner or seed, and its CPU time on
the schematic and the projection for the extracted block are in doc/benches.rst, section 3.6. The short forms of
the settle and fft benches are still to come, and the pending rows bench:settle and bench:fft hold them open.

3.2 Kit tables without temperature or capacitor corner
------------------------------------------------------

**Failing case.** The tables were swept at 27 C only. From 27 C to 125 C the sky130 ss gm at fixed current falls 17
to 19 %, and MIM density at the high corner is 2.23 fF/um2 (checked) against 2.00. An accumulator sized for 0.1 %
at 6.9 tau gets about 5.6 tau at ss_hot and settles to 0.38 to 0.67 %. An SG13G2 transmission gate at 1.08 V goes
from 35 kOhm at ss 27 C to 122 kOhm at ss -40 C.

**Fix.** The tables are swept at every corner with its own temperature, and at sf, fs and the crossings. The kit
description gives the capacitor density of each corner, and each OTA and switch is sized at its worst corner.

**Cover.** Covered for the switches and capacitors, which are the parts sized so far. tools/kit_tables.py writes a
table for every corner of the kit description at its own temperature and supply, including sf, fs, ss at -40 C
and ff at 125 C, and the kit description gives the MIM and cmim densities of each capacitor corner. Each switch is
sized at its worst sized corner with that corner's capacitance. tests/test_devices.py holds one ss_hot lookup
against an ngspice operating point at ss and 125 C within 3 %, and shows that the 27 C table misses the same point
by more than 3 %. tests/test_sizing.py holds the densities to the kit's model files, and tests/test_switches.py
holds the on-resistance and injection to hand calculations from the raw tables. Each amplifier is sized at every
sized corner with that corner's tables and capacitance (src/nave_sizer/ota.py), and ss_hot with the high capacitor
binds on both kits; the sizing reports give its settling margin at every corner. tests/test_ota.py holds the g_m at
the binding corner to the settling relation with the g_m margin. The OTA benches of item 4 hold these figures
against ngspice (pending rows proof:gm and bench rows).

The same tables show the -40 C case of this finding on both kits. At ss, -40 C and -10 % supply a transmission gate
at mid-supply is near threshold in both devices, so ss_cold is checked but not sized, and each switch that misses
its settling budget there stands in a corner:<kit>:ss_cold:<cell> row of signoff/pending. The SKY130 block fails
its passband, attenuation, SFDR and settling rows at ss_cold, and these rows name the corner in signoff/pending.

3.3 Settling proof band
-----------------------

**Failing case.** 20 % of a 0.1 % error is only 2.6 % of tau. Extraction alone moves beta by about 4 %, and the
0.8 mV error lies below ngspice's default reltol on a 0.9 V node, so the band cannot be resolved.

**Fix.** The proof compares predicted and simulated error at ss_hot with the dump phase shortened to give 5 to 15 %,
where 20 % of the error is about 9 % of tau and a factor 2 still fails. The settle deck runs with reltol=1e-5, and
the row stays at 0.1 %.

**Cover.** The settling proof is covered (section 3.16); the other proofs of item 9 stay open.

3.4 SG13G2 headroom
-------------------

**Failing case.** With doubled path coefficients all three OTAs swing the full +-0.25 V a side. At 1.08 V and 125 C
each stacked device of a folded cascode gets 0.145 V at the peak against about 0.135 V needed. The cascode gain
falls about nine times, the closed-loop error rises from 0.23 % to about 2 %, and HD3 nears -47 dBc against the
60 dB SFDR row.

**Fix.** Coefficients are not doubled: the adder sums P0 and P1 by charge transfer, so each accumulator swings half
of full scale. The adder is a folded cascode where the headroom check passes and a two-stage OTA where it does not.
ota.py stops with exit 3 unless every device keeps VDS at least 50 mV above its saturation edge at the signal peak at
every corner.

**Cover.** Covered in the sizing. Each accumulator swings half of full scale, because the adder flips path 0's
summing capacitor round itself and dumps path 1's into it (doc/structure.rst). ota.py checks that VDS is at least
50 mV above the saturation edge (doc/method.rst, section 8) for every device at both signal peaks at every corner
of the kit description and takes the first topology that passes, or stops with exit 3 naming the device and corner
(tests/cases/spec_no_headroom.toml). On SG13G2 the folded
cascode misses the limit in its NMOS cascode at ss_hot for both roles, so the accumulators and the adder are
two-stage amplifiers; on sky130 the accumulators are folded cascodes and the adder is a two-stage amplifier. The
half swing is thus not enough on SG13G2, where the model's VDsat stays near 0.15 V even in weak inversion at 125 C
and the ff_hot crossing has 0.97 V of supply. This departs from the plan's folded-cascode accumulators, and the
two-stage cell stands as cell:sg13g2:nave_ota2 in signoff/pending. The
headroom tests are in tests/test_ota.py. The device figures are those of the kit tables; the OTA benches of item 4
(ota_op) hold them against ngspice.

3.5 Netlists without a subcircuit
---------------------------------

**Failing case.** By default xschem writes the top cell's .subckt and .ends as comments (checked), so
design/<kit>/netlist/nave_sw.spice would define no nave_sw, and LVS and every bench would find no cell.

**Fix.** `make design` netlists each schematic with xschem's
`--tcl 'set top_is_subckt 1; set lvs_netlist 1'` (src/nave_sizer/schematic.py), and a test checks that each
netlist defines its cell.

**Cover.** Covered by tests/test_netlists.py::test_netlist_defines_subckt, which checks that every netlist in
design/<kit>/netlist/ defines `.subckt <cell>`, and by `signoff run signoff/decimator_sky130.toml`, whose lvs check
reads those netlists.

3.6 SG13G2 layout and the release
---------------------------------

**Failing case.** signoff holds every row on an extracted netlist, and a cell with layout = "" keeps each row open.
With the SG13G2 layout after the release, decimator_sg13g2 keeps every binding row pending and
`signoff run --release` refuses.

**Fix.** The first release waits for the SG13G2 layout and extraction. The layout faults live in the sky130
configuration until that layout exists.

**Cover.** Open until item 12 (nave_dec8 SG13G2 layout and extraction). It is held open by the pending row
later:sg13g2-layout and the cell:sg13g2:* rows.

3.7 CMFB start-up in the benches
--------------------------------

**Failing case.** The SC CMFB control node has no DC path, and each clock removes only about 0.2 of the starting
error. After the 8 clocks of the settle bench 17 % remains, 84 mV of a 0.5 V start, which drives the OTA towards
its rail. The supply bench averages from t = 0 while the CMFB-controlled sources are still off, and reads low.

**Fix.** Every bench warms up for 12 output periods before it measures, sets the CMFB nodes with .ic (without uic),
and prints the output common-mode error, which a [[goal]] holds to 10 mV.

**Cover.** Open until items 6 (settle bench) and 7 (fft bench with supply). It is held open by the pending rows
bench:settle and bench:fft.

3.8 Spur definition
-------------------

**Failing case.** With 100 output samples and 2 cycles of 20 kHz every even bin is a harmonic, so the 480 and
500 kHz tones of the 2-copy tap were excluded as harmonics. The 333.3 kHz tones of the 3-copy tap fall a third of a
bin off and read 1.65 dB low.

**Fix.** Only the 2nd to 9th harmonics count as harmonics. The long form (300 samples, coherent with 20 kHz and
with the 12-period rotation) runs in `make characterise`, and the short form's loss is stated.

**Cover.** Open until item 7 (fft bench, `make characterise`). It is held open by the pending row bench:fft.

3.9 Item 1 size
---------------

**Failing case.** Item 1 held the skeleton, fir.py, capacitors.py, a capbank of 600 to 1,100 units with about 50 tap
nets in common centroid, its LVS and extraction at 9 to 14 minutes a run, the capbank check and two faults: about
five three-hour items.

**Fix.** Item 1 is the skeleton, CI, lock copies, the full pending list and nave_sw through layout and
`signoff run` in CI. The capbank is item 4, after the engine, which keeps it to about 400 units.

**Cover.** Covered by the order of work itself: item 1 is now the skeleton, CI, lock copies, pending list and the
switch cell nave_sw only, and the capacitor bank is item 4.

3.10 Response measured before the output adder
----------------------------------------------

**Failing case.** The response bench probes P0 and P1, so h is built from the accumulators and never from y, and a
wrong adder passes. If the adder paired P0[m] with P1[m+1] (path 1 late by 1 us), the residue at 950 kHz is about
0.156 of the DC gain, about 16 dB of true attenuation, while the bench still reports over 40 dB. The passband drops
only about 0.1 dB at 50 kHz. A 4 % adder gain mismatch (34 dB) and an adder that settles 5 % short (-0.45 dB) also
pass, and attenuation_mc leaves out adder capacitor mismatch.

**Fix.** h is computed from the adder output y, with impulses on one input phase at a time over the full 12-period
rotation. P0 and P1 stay as diagnostic probes, and the second impulse sequence is counted in the CI budget.

**Cover.** Covered on the schematic. The response bench (doc/benches.rst, section 3) reads every tap from y
alone, over the whole rotation, with P0 and P1 printed for diagnosis only. The planted case tests/faults/
adder_shift.patch makes the adder pair P0[m] with P1[m+1], and is a [[fault]] of both decimator configurations
that must fail the attenuation row. On SKY130 at tt it read 15.99 dB against the 40 dB limit, where the design
reads 77 to 78 dB. The attenuation_mc row now takes in the adder's capacitor mismatch. The rows stay pending for
the extracted block, which needs the layout.

3.11 Settling row fixes neither the dump nor the divisor
--------------------------------------------------------

**Failing case.** After a full-scale step the first dump carries only tap 0 (h[0] about 0.05) and moves the
accumulator by 5 % of the step, and only the fourth dump moves it by the full half. An OTA that leaves 0.18 % of its
movement unsettled reads 0.009 % at the first dump against the input step and 0.09 % at the fourth, and both pass
the 0.1 % row.

**Fix.** Measure the fourth dump after the step, when all four taps carry the new value, divide the error by the
accumulator's own movement in that dump phase, do so for each path, and report the larger.

**Cover.** Open until item 6 (settle bench). It is held open by the pending rows bench:settle and
case:settle-fourth-dump.

3.12 No bench starts the block from power-up
--------------------------------------------

**Failing case.** Every bench presets the CMFB nodes with .ic and warms up from there, so a block that cannot start
by itself meets every row. At power-up avdd rises from zero with the CMFB capacitors discharged and the outputs
perhaps at a rail. The two-stage adder OTA is most at risk: its feedback capacitors can carry both inputs out of the
input pair's range, and the common-mode loop can stay stuck.

**Fix.** A start-up bench without .ic ramps avdd from zero, with discharged capacitors and again with the
outputs preset at each rail, and must bring the output common mode within 10 mV after a stated count of output
periods at every corner.

**Cover.** At the amplifier cells, the bench ota_start of each cell runs the fix at tt, ss_hot and ff_cold with
the cell in its own feedback network (doc/ota.rst, section 4). It starts with no operating point (uic) from a
ramped supply with every node discharged and again with both outputs at vdd and at ground, and a [[goal]] holds
the output common-mode error 12 output periods after the ramp to 10 mV. The figures are in design/<kit>/sizing.md
section 11. For the block the finding is open until item 7, held open by the pending row bench:startup.

3.14 SG13G2 topology and supply
-------------------------------

**Failing case.** With the headroom test bypassed, the engine sized an SG13G2 folded cascode accumulator at
104.9 uA against 75.8 uA for the two-stage amplifier, and the benches read 10.4 % more supply at ff_cold than at tt
while the engine took the supply as the same at every corner.

**Fix.** Supply is estimated from the drawn cells at every corner, and the settling model is held at a shortened
slot before the amplifiers are resized, so that current the benches show spare is taken back. The engine sizes a
folded cascode and a two-stage amplifier for every role, each at its own inversion levels, and keeps the folded
cascode for the accumulators unless it misses a binding row that the two-stage amplifier meets (doc/method.rst,
section 8.4).

**Cover.** tests/test_supply.py holds the engine's supply within 10 % of the amplifier benches' sum at tt, ss_hot
and ff_cold for both kits, and its change from tt within 5 %. The figures and what moves them are in
doc/method.rst, section 8. sizing.md section 6.2 of each kit sets both topologies side by side. On SG13G2 the
folded-cascode accumulator predicts an SFDR of 51.1 dB and leaves its sink under VDsat plus the headroom at ss_hot,
so the two-stage amplifier is kept, and doc/ota.rst (end of section 3) records three attempts at the folded
cascode. On sky130 the folded cascode misses no binding row and is kept. tests/test_inversion.py holds the choice
rule with rows missed by one topology, by both and by neither. The engine's supply at ff_cold, the largest
sign-off corner, is 222.2 uA on SG13G2 and 128.0 uA on sky130, within the 250 uA limit.

3.15 Cross-coupled load
-----------------------

**Failing case.** The two-stage load had equal diode and cross-coupled halves. Cross halves 6 % wider turned the
sky130 adder's loop phase at 300 Hz from -10.7 to -148.9 degrees, and an SG13G2 load half of 0.57/0.5 um has a
sigma(VT) of about 7.3 mV, about 5 % of its g_m, so a ratio that 8 random seeds pass can still leave about one
amplifier in 44 unstable.

**Fix.** The engine draws fewer cross-coupled than diode fingers, at the highest ratio that keeps the first stage's
differential conductance positive with each half's current moved by 4 sigma of their mismatch at the worst sized
corner, counts the conductance that is left in its gain and its predicted rows, and holds each amplifier's gain
error within 1.2 % by the pair's inversion level. On SG13G2 the load and driver are 2 um long, which lowers sigma,
and the driver stays at a gm/ID of 12 to 14 (doc/method.rst, section 8.5).

**Cover.** tests/test_cross_load.py applies a fixed 4-sigma skew (cross halves wider, diode halves narrower) to the
loop bench of every two-stage cell at ss_hot and at ff_cold and holds the loop phase at 300 Hz within 30 degrees
of its unskewed value, and tests the ratio rule just past its limit, with unequal corners in both orders and with
a missing or garbled A_VT. The 6 % case in tests/test_benches.py passes.

3.16 Settling dump and adder proof
----------------------------------

**Failing case.** The block's settle bench shortens only the dump, so it cannot hold the adder's settling
prediction, and at the errors of a full slot the comparison says little. The engine's error at ss_hot read 2 to
60 times the step benches'.

**Fix.** The proof is taken on each amplifier's own step bench at ss_hot, with the slot shortened so that the
error lies between 5 and 15 %.

**Cover.** The step bench of each amplifier measures the error at the instant where the engine's settling network
leaves 10 % of the step (doc/method.rst, section 7.3), and tests/test_proof.py holds the engine within 20 % with
its double and half outside. All four amplifiers pass, at ratios of 0.841 to 1.178 (make sim on the sizing with the
engine's inversion levels). Reading every dump up to the fourth stays open with
the settle bench (case:settle-fourth-dump).

3.18 Stopband read from a held input
------------------------------------

**Failing case.** The response bench drove a staircase that holds each sample for the whole input period, so it
read only the discrete-time taps: 77.7 dB (sky130) and 73.7 dB (SG13G2) at ss_hot. The review drove the same deck
with a coherent continuous sine of half full scale and read -40.5 dB (sky130) and -38.2 dB (SG13G2, under the 40 dB
limit) at 1046.875 kHz, and -78.6 and -74.7 dB with that sine held per input period. Every copy used the one input
switch sized for 12 units, so each tracked the input with tau = R C_copy, from 2.4 to 29 ns on sky130, and the
symmetric taps no longer cancelled near 1 MHz.

**Fix.** Each copy's input switch is drawn as one unit switch for each unit of the copy, so that its R C is the same
in every copy; the engine predicts the response to a continuous input from each copy's sampling network; the response
bench reads stopband tones on y beside the taps, and the attenuation rows take the lesser of the two.

**Cover.** Covered on the schematic. The input switch of a copy is a cell of one unit switch a unit as fingers
(nave_sw_sample_2, _3 and _12), and the clamps are scaled as finding 21 allows (doc/method.rst, section 4, and
design/<kit>/sizing.md section 4.1). The copies' time constants now differ by 0.46 ns (sky130) and 0.31 ns (SG13G2)
at ss_hot with the routing estimate (0.59 and 0.28 ns without it). tests/test_tracking.py holds the engine's formula to the hand figures of the one-size switches (-40.8 and
-40.0 dB on sky130, -38.4 and -37.6 dB on SG13G2) within 1 dB and shows that a doubled spread fails them. The
response bench's tones (doc/benches.rst, section 3.2) read 75.64 dB at least on sky130 (ff_cold) and 72.43 dB on
SG13G2 (ss_hot) over the corners, and 70.59 and 67.58 dB over the 8 seeds, by make sim. The planted case
tests/faults/sample_switch_path_skew.patch draws path 0's input switches four in series, a quarter of their
conductance, and is the [[fault]] sample-switch-path-skew of both decimator configurations, which must fail the
attenuation row (doc/benches.rst, section 3.6). With it the tones read 30.7 and 25.2 dB at ss_hot (sky130 and
SG13G2), against the engine's 26.8 and 23.8 dB for the same fault. The rows stay pending for the extracted block.

3.19 Bias placement
-------------------

**Failing case.** The sky130 folded-cascode accumulator's operating-point bench read VDS - VDsat of -33.5 mV at
ss_hot (a device in triode) where the engine predicted 98.1 mV, and VDS under the saturation edge by 61.8, 221.2
and 71.8 mV at tt, ss_hot and ff_cold. The replica bias put the fold node about 0.1 V above the engine's placement,
because the engine aimed the bias at the typical corner with a margin while the drawn nodes move with process and
temperature.

**Fix.** The engine solves the bias networks as drawn at every sized corner, the operating-point benches print every
placed node beside the engine's value, and every device keeps its headroom at the sign-off corners.

**Cover.** Covered on the schematic. The folded cascode's fold and upper nodes are where the drawn replicas put them
at each corner, and the string width of each replica is chosen on the nodes that it gives at every sized corner
(doc/method.rst, section 8.2); the common mode is searched again on the solved bias (section 8.3). The engine
solves every drawn cell's nets and margins at the sign-off corners (src/nave_sizer/bias.py), and the
operating-point bench's post script holds them to the bench (doc/ota.rst, sections 3.1 and 4). In the run of
``signoff run signoff/decimator_<kit>.toml --only spec,goals`` kept in results/<kit>/ota_benches.csv, every device
keeps VDS - VDsat of at least 72.7 mV (sky130 accumulator), 232.6 mV (sky130 adder), 136.6 mV (SG13G2 accumulator)
and 57.3 mV (SG13G2 adder), each at ss_hot. The folded cascode's input diode and its mirrors are drawn 2 um wide,
because the mirror that sinks the PMOS replica from vcp kept 56.8 mV at ss_hot as a least finger in the run before. The placed nets are within 21.6, 16.7, 33.3 and 16.3 mV of the engine. The
SG13G2 accumulator's 33.3 mV at ff_cold, every VDS - VDsat error over 25 mV and every VDS - edge error stand in
signoff/pending with their cause, devices drawn in fingers a model bin away from the kit table's 2 um device.
tests/test_bias.py holds the replica, the mirror, the cascode's source and a string of two against a hand solution
of a square-law device, and tests/test_op_nodes.py the comparison, which fails on a missing net or margin and picks
the largest of unequal errors in either order.

3.20 Sizing time
----------------

**Failing case.** Sizing both kits went from 8.0 to 8.7 s to 60.3 s once both topologies and every inversion level
were sized at every corner. Of 93.6 profiled seconds for one kit, 46.7 s were 174,626 table lookups of one point each,
most of them the interpolator's own overhead. A designer reruns the sizing tens of times an hour, and the tests rerun
it too.

**Fix.** Batched lookups, the sizes unchanged, and the time of both kits in the README as a benchmark.

**Cover.** Covered. The engine interpolates the tables at arrays of points in the order of terms of scipy's
interpolator, keeps every operating point and saturation edge that it has found, and reads a quantity over the V_GS
grid as four slices of the table (doc/method.rst, section 5). The settling network's rates are taken in Python
floats in numpy's order of operations, its errors at a slot end are kept by the network's arguments, and the time
that each corner needs is found for the drawn amplifiers alone (section 7.2). The topologies of each kit's
amplifiers are sized side by side in processes of their own where the kit's share of the cores allows.
design/<kit>/sizing.json and sizing.md of both kits are byte for byte those of the run before. The README gives the
times of make size, 6.4 to 6.8 s of wall time for both kits on 8 cores and 9.5 to 10.1 s on 2 with this fix, and
14.3 to 14.5 s and 16.9 s since the bias networks are solved at every corner (finding 19). tests/test_devices.py
holds the batched lookup against the one-point lookup and against scipy's interpolator within 1e-9 at fixed points
of both kits, the table's edge taken and a point just past it refused on every axis, and refuses an empty batch,
points of two shapes, a point that is not a number, and a table with a short or a non-finite array.
tests/test_sizing.py holds a sizing over four processes against the committed record, and tests/test_modules.py
finds no two modules of the package that import each other.

3.21 Unit switch and injection
------------------------------

**Failing case.** On sky130 the layout minimum of 0.84 um already is the 12-unit copy's switch, so one unit switch a
unit gives the large copies 12 clamps. Path 0's dump then opens 22 clamp widths against 8, and the engine's injection
goes from 0.151 to about 0.415 mV against its 0.400 mV budget at ff_cold, so the sizing stops with exit 3.

**Fix.** The rule of one unit switch a unit applies to the input switch, which opens after the clamp and injects
into the input. The clamp is scaled only as far as its budget allows, and its spread is counted.

**Cover.** Covered. The input switch opens far_delay_ns after the clamp at the end of every sample phase, at one
instant for every copy (doc/structure.rst, section 4), and costs no injection budget. The engine tries every count of
clamps for each size of copy within the bottom role's injection budget at every sized corner and keeps the count of
most attenuation of a continuous input (doc/method.rst, section 4). sky130 takes 1, 2, 1 and 5 clamps for the copies
of 1, 2, 3 and 12 units, 13 openings a dump against 8, which leaves 0.245 mV at ff_cold against 0.400 mV, and SG13G2
takes 1, 2, 2 and 9, 18 openings, which leave 0.071 mV against 0.250 mV (sizing.md section 4.1). tests/test_tracking.py holds the choice with a budget
just met and just short, the best choice in both orders, equal clamps for copies of equal size, and refuses a budget
that one clamp a copy already breaks.

3.22 Band-edge tones on one bin
-------------------------------

**Failing case.** 950 and 1050 kHz are one sequence at 2 MS/s and both land on 50 kHz at the output. With sine phase,
sin(0.95 pi n) + sin(1.05 pi n) = 0 at every sample, so one record holding both reads a deep false stopband, and a
tone at 1 MHz lands on DC with the offset.

**Fix.** Each band edge in its own coherent record, no tone at 1 MHz, and a post-script test that refuses a record
holding f and 2 MHz - f.

**Cover.** Covered. The response deck plays 950 kHz with an inside tone at 983.333 kHz in one record and 1050 kHz in
another, each of 60 outputs, whole cycles of the 50 kHz alias and of the 12-period rotation (doc/benches.rst,
section 3.2). benches/post/response.py refuses two tones of a record on one output bin, a record whose x carries the
mirror tone, a tone off its bin and a tone on DC or on the output Nyquist bin, and tests/test_response_post.py holds
each refusal, the tone levels of synthetic records within 0.1 dB and the least tone in both orders.

3.23 Edge goals out of reach
----------------------------

**Failing case.** At ss_hot the sky130 accumulator's high peak leaves 0.627 V for source and PMOS cascode, whose
edges plus 50 mV each need 0.778 V, and its low peak 0.587 V against 0.797 V. The sky130 adder needs 0.945 V against
0.808 V and the SG13G2 adder 0.626 V against 0.572 V, whatever the bias network does.

**Fix.** The hard rule is VDS - VDsat >= 50 mV with every placed node within 25 mV of the engine. The edge goals
stay, pending with this arithmetic and three attempts, and no binding row or topology is traded for them.

**Cover.** Covered. doc/ota.rst section 3.2 gives the stacks of the present sizing at ss_hot (0.623 V against
0.778 V and 0.591 V against 0.921 V for the sky130 accumulator, 0.808 V against 0.945 V for the sky130 adder and
0.573 V against 0.625 V for the SG13G2 adder) and three attempts by tools/edge_attempts.py: higher gm/ID tops,
which come closest but miss the area row on sky130, 2 um current sources and output devices, and a common mode moved
by 0.025 of the supply either way. Each edge goal stands in signoff/pending with its bench figure and the
arithmetic, and tests/test_ota.py holds the engine's own least VDS - edge as an expected failure
(case:saturation-edge-headroom).
