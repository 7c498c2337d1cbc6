.. =====================================================================
..  structure.rst  structure and phase plan of nave_dec8
.. =====================================================================

nave_dec8 structure
###################

1. Design
=========

nave_dec8 is a fully differential 8-tap linear-phase FIR decimator by 2 with 2 MS/s in and 1 MS/s out. Its input
is continuous, as it is behind a charge amplifier or a continuous-time prefilter. A copy tracks the input through its
sample phase and holds it from the phase's end, which gives sample x[n] of input period n. Even samples feed path 0
and odd samples path 1. Path p holds
taps h[p], h[p + 2], h[p + 4] and h[p + 6], and tap j of a path has j + 1 copies, so that a copy can hold its sample
for j output periods. Each copy is a capacitor of the tap's unit count; a negative tap takes its input from the
other side of the pair. The phase plan below is the one that src/nave_sizer/phases.py defines and that the
engine sizes every switch and amplifier for.

Each path has one accumulator amplifier and two summing capacitors of N_I units, a and b, which take turns. In its
dump phase a path connects its four due copies, one of each tap, between its reference and the accumulator input,
and their charge moves onto the summing capacitor across the accumulator. The path result P_p is then the charge
of that capacitor. The adder amplifier takes path 0's summing capacitor as its own feedback capacitor (flipped
round) and dumps path 1's into it, so y[m] = (Q_0[m] + Q_1[m]) / C_flip = P0[m] + P1[m] with no extra sampling
capacitor. The flipped capacitor stays round the adder for a whole output period, so the adder always has feedback
and y is held for the next stage in the second half of the output period.

2. Phases
=========

Every phase lasts one input period (500 ns) less 5 ns of non-overlap at each end, which leaves 490 ns. The phases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - phase
     - when
     - what happens
   * - sample
     - path 0 in the first half of each output period, path 1 in the second
     - the copies due for the new sample take it from the input, their summing plate at the summing reference
   * - dump
     - path 0 in the second half, path 1 in the first
     - the four due copies are switched between the input reference and the accumulator input
   * - park
     - the half in which a path does not dump
     - the accumulator input is clamped to the summing reference and its output is shorted across the pair, and
       the summing capacitor due next is cleared between the clamped input and the output reference
   * - adder
     - first half of each output period
     - path 0's newest summing capacitor is flipped round the adder and path 1's is dumped into it
   * - hold
     - second half of each output period
     - the flipped capacitor stays round the adder and y is held

A summing capacitor of path 0 accumulates for one input period, is flipped round the adder for two and is parked
for one. A summing capacitor of path 1 accumulates for one, is left open for one, is dumped into the adder for one
and is parked for one. Path 1's capacitors thus hold P1[m] from the end of its dump until the adder phase of the
next output period, when path 0's result of the same output period is ready. The pattern of the copies repeats
every 12 output periods, the least common multiple of 1 to 4 copies and the two summing capacitors.

3. Switch controls
==================

Each switch control is named after what it connects. The names are listed below with the input periods in which
they are asserted, counted from the start of the rotation.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - control
     - asserted
   * - s{p}_{j}_{c}
     - copy c of tap j of path p samples, in the output periods m with m = c (mod j + 1)
   * - d{p}_{j}_{c}
     - that copy dumps, j output periods later on path 0 and j + 1 on path 1
   * - i{p}{k}
     - the summing plate of summing capacitor k of path p is on accumulator p's input (accumulating or cleared)
   * - f{p}{k}
     - the output plate of that capacitor is on accumulator p's output (accumulating only)
   * - r{p}{k}
     - the output plate of that capacitor is on the output reference (cleared, in the park of path p)
   * - r{p}
     - accumulator p is parked
   * - x0{k}
     - summing capacitor k of path 0 is flipped round the adder
   * - t1{k}
     - summing capacitor k of path 1 is dumped into the adder

The first four output periods are drawn below. Each column is one input period, named by the sample that it
holds, and # marks an asserted control. The first four rows join the controls of all copies of a path. The
diagram is made by ``phases.diagram`` and tests/test_phases.py holds this copy to it.

.. code-block:: text

                    x[0]   x[1]   x[2]   x[3]   x[4]   x[5]   x[6]   x[7]
   path 0 samples  #####  .....  #####  .....  #####  .....  #####  .....
   path 0 dumps    .....  #####  .....  #####  .....  #####  .....  #####
   path 1 samples  .....  #####  .....  #####  .....  #####  .....  #####
   path 1 dumps    #####  .....  #####  .....  #####  .....  #####  .....
   s0_1_0          #####  .....  .....  .....  #####  .....  .....  .....
   s0_1_1          .....  .....  #####  .....  .....  .....  #####  .....
   d0_1_0          .....  .....  .....  #####  .....  .....  .....  #####
   d0_1_1          .....  #####  .....  .....  .....  #####  .....  .....
   i0a             #####  #####  .....  .....  #####  #####  .....  .....
   i0b             .....  .....  #####  #####  .....  .....  #####  #####
   f0a             .....  #####  .....  .....  .....  #####  .....  .....
   r0a             #####  .....  .....  .....  #####  .....  .....  .....
   r0              #####  .....  #####  .....  #####  .....  #####  .....
   x0a             .....  .....  #####  #####  .....  .....  #####  #####
   x0b             #####  #####  .....  .....  #####  #####  .....  .....
   i1a             #####  .....  .....  #####  #####  .....  .....  #####
   i1b             .....  #####  #####  .....  .....  #####  #####  .....
   r1              .....  #####  .....  #####  .....  #####  .....  #####
   t1a             .....  .....  #####  .....  .....  .....  #####  .....
   t1b             #####  .....  .....  .....  #####  .....  .....  .....

4. Switch positions
===================

Every switch is an instance of one of the seven switch cells nave_sw_<role>, each sized for its worst position, or
of a cell drawn of several of them. A copy's input switch is drawn as one unit switch for each unit of the copy, as
fingers of one cell (nave_sw_sample_2, nave_sw_sample_3 and nave_sw_sample_12 beside the unit nave_sw_sample), so
that its on-resistance times the copy's capacitance is the same in every copy. A copy's clamp to the summing
reference is drawn of as many bottom-role switches as the engine gives its tap (nave_sw_bottom_2 and
nave_sw_bottom_5 on SKY130, nave_sw_bottom_2 and nave_sw_bottom_9 on SG13G2), and its charge switch to the accumulator input is one nave_sw_bottom. design/<kit>/sizing.md
section 4.1 lists each tap's cells. The positions of each role on one side are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - role
     - position
     - per side
   * - sample
     - input to the input plate of a copy, one unit switch a unit (90 units)
     - 20
   * - top
     - input plate of a copy to the input reference in its dump
     - 20
   * - bottom
     - summing plate of a copy to the summing reference (the clamp, 45 switch widths on SKY130 and 70 on SG13G2) and to the accumulator input
     - 40
   * - feedback
     - output plate of a summing capacitor to its accumulator output
     - 4
   * - summing
     - summing plate of a summing capacitor to its accumulator input and to the adder input, and the
       park clamp
     - 10
   * - reset
     - output plate of a summing capacitor to the output reference while it is cleared, output plate of a path
       1 summing capacitor to the output reference in the adder phase, and the park short across each
       accumulator output (one switch for both sides)
     - 7
   * - adder_out
     - output plate of a path 0 summing capacitor to the adder output
     - 2

The summing-side switch of every capacitor opens first, so the far plate's switches leave no charge on the summing
capacitor. At the end of a sample phase the clamps of every copy that samples open at one instant, and the input
switches far_delay_ns (2 ns) later. The sample is taken when the clamp opens, and the input switch's channel charge
goes to the input, so widening the input switch costs no injection, while every further clamp adds one opening. The amplifiers' input nodes sit at the summing reference, level.summing of the kit description, and
their outputs at the output reference, level.path and level.output.

A parked summing capacitor is cleared between the clamped amplifier input and the output reference, with its
feedback switch open, and not across the shorted amplifier. A two-stage amplifier's output stage outdrives the
short, so a capacitor cleared across it kept part of its charge, and on SG13G2 part of each result passed to the
next one (the passband read 0.51 dB at ss_hot before this change).

5. Cells and ports
==================

nave_capbank holds every coefficient copy of both paths and both sides with its four switches, and the four
summing capacitors of each side. Each capacitor is drawn as its count of unit capacitors, repeated instances of
the kit's MIM device. A copy's input plate is the MIM bottom plate, and a summing capacitor's bottom plate is its
output plate. A positive tap's copy samples the other side's input, because the summing capacitor that it dumps
into crosses from one side's amplifier input to the other side's output. nave_dec8 holds nave_capbank, the two
accumulators, the adder, the switches of the summing capacitors and the bias mirror.

The counts of both kits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - item
     - nave_capbank
     - nave_dec8
   * - unit capacitors of the bank
     - 372
     - 372
   * - switch instances
     - 160
     - 206
   * - amplifiers
     - 0
     - 3
   * - ports
     - 146
     - 167
   * - phase pins among the ports
     - 120
     - 158

The ports of nave_dec8 are listed below. Its symbol and netlist are generated into design/<kit>/xschem/ and
design/<kit>/netlist/.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - port
     - dir
     - function
   * - inp, inn
     - in
     - differential input about level.input, continuous, tracked by each copy in its sample phase
   * - vcm
     - in
     - input and output reference (half the supply on both kits)
   * - vsum
     - in
     - summing reference, the amplifiers' input common mode (0.18 V on SKY130, 0.24 V on SG13G2)
   * - ibias
     - in
     - bias reference, the drain and gate of the PMOS mirror's reference device; the bench sinks 5 uA from it
   * - outp, outn
     - out
     - differential output y, valid in the hold phase
   * - phase pins
     - in
     - three pins for each switch control that the block uses (section 6)
   * - avdd, avss
     - inout
     - supply

The ports of nave_capbank are the input pair, vcm, vsum, the accumulator inputs sum{p}{s}, both plates of every
summing capacitor (sumplate{p}{k}{s} and outplate{p}{k}{s}), the phase pins of the copies, avdd and avss. This
port list is what the layout will match in LVS.

The bias mirror is a PMOS mirror at 2 um length, in whole fingers of the reference device's finger width, so that
each amplifier's tail current is a ratio of finger counts. The engine picks the fewest reference fingers that put
every current within 1 % of its sized value. The fingers of both kits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - kit
     - reference
     - accumulator 0
     - accumulator 1
     - adder
   * - SKY130
     - 25
     - 11
     - 11
     - 3
   * - SG13G2
     - 63
     - 11
     - 11
     - 14

6. Phase pins
=============

Each switch control comes in three pins. The plain pin drives the NMOS switches on a summing plate. The far pair,
named with _far and _farb, drives the transmission gates on a far plate, the input plate of a copy or the output
plate of a summing capacitor. A far pin rises with the plain pin and falls far_delay_ns (2 ns) later, so that the
summing plate is already open when the far plate's switches inject their charge. The far delay must stay below the
non-overlap, and the engine refuses a plan where it does not.

The amplifiers take the far pins of r0 and r1 as their two clock phases. An accumulator's switched-capacitor CMFB
samples its reference while parked and is applied in its dump, and the adder's is applied in the hold phase, where
the next stage samples y. With the adder's CMFB applied in the adder phase instead, the response bench read an
output common-mode error of 12.0 mV at ff_cold on SKY130, against 7.8 mV now.

src/nave_sizer/phase_pins.py writes one PULSE source for each pin from the engine's phase plan, with 1 ns edges.
The high level of each asserted run starts one non-overlap after its first input period begins and ends one
non-overlap before its last one ends, and the far pins end 2 ns later. Each source's delay is taken one repeat early,
so that the waveform is already periodic at time zero. tests/test_phase_pins.py reads the sources back and checks
that no two pins on a shared node conduct at once and that every copy of the 12-period rotation samples and dumps
once in each cycle of its tap, and it holds six decoded sources to ngspice's own waveforms.
