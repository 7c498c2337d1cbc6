.. =====================================================================
..  structure.rst  structure and phase plan of nave_dec8
.. =====================================================================

nave_dec8 structure
###################

1. Design
=========

nave_dec8 is a fully differential 8-tap linear-phase FIR decimator by 2 with 2 MS/s in and 1 MS/s out. Input
sample x[n] is held for the whole input period n. Even samples feed path 0 and odd samples path 1. Path p holds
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
     - the accumulator input is clamped to the summing reference and its output is shorted across the pair, so
       the summing capacitor across it is reset to zero differential charge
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
     - summing capacitor k of path p is across accumulator p (accumulating or parked)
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

Every switch is an instance of one of the seven switch cells nave_sw_<role>, each sized for its worst position.
The positions of each role on one side are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - role
     - position
     - per side
   * - sample
     - input to the input plate of a copy
     - 20
   * - top
     - input plate of a copy to the input reference in its dump
     - 20
   * - bottom
     - summing plate of a copy to the summing reference, and to the accumulator input
     - 40
   * - feedback
     - output plate of a summing capacitor to its accumulator output
     - 4
   * - summing
     - summing plate of a summing capacitor to its accumulator input and to the adder input, and the
       park clamp
     - 10
   * - reset
     - output plate of a path 1 summing capacitor to the output reference in the adder phase, and the
       park short across each accumulator output (one switch for both sides)
     - 3
   * - adder_out
     - output plate of a path 0 summing capacitor to the adder output
     - 2

The summing-side switch of every capacitor opens first, so the far plate's switches leave no charge on the summing
capacitor. The amplifiers' input nodes sit at the summing reference, level.summing of the kit description, and
their outputs at the output reference, level.path and level.output.
