.. =====================================================================
..  method.rst  relations that the sizing engine uses
.. =====================================================================

nave-sizer method
#################

1. Coefficients
===============

nave_dec8 is an 8-tap linear-phase FIR decimator by D = 2 at f_s = 2 MHz. The amplitude of a symmetric filter of
even length N is

.. math::

   A(f) = 2 \sum_{k=0}^{N/2-1} h_k \cos\left(2\pi \frac{f}{f_s}\left(\frac{N-1}{2} - k\right)\right),

and :math:`|H(f)| = |A(f)|`. A filter of this type has a zero at f_s / 2, which is the centre of the band that folds
onto the passband after decimation by 2. The bands that fold are k f_s / D plus and minus the passband edge, for k =
1 to D / 2, so for nave_dec8 the stopband is 950 to 1050 kHz.

The ideal taps solve a linear program in h_0 to h_{N/2-1} and a bound t. The passband rows hold :math:`|A(f) - 1|`
<= t on the 1 kHz grid from 0 to 50 kHz, the stopband rows hold :math:`|A(f)|` <= w t on the stopband grid, and t is
minimised. The weight w makes both limits equal in amplitude error.

.. math::

   w = \frac{10^{-A_{\min}/20}}{10^{\delta/20} - 1}

Here A_min is the attenuation limit (40 dB) and delta the passband limit (0.25 dB), so w = 0.342. The taps are
then scaled to a DC gain of 1.

The realised taps are integer counts n_k of a unit capacitor over a summing capacitor of N_I units, so that
h_k = n_k / N_I. The quantisation is part of the search. For each N_I the engine takes every set within
search_units of round(h_k N_I), with no tap at zero and with the mid tap dividing N_I. It counts the units of each
set (section 2) and evaluates each set on the grids of the specification. Among the sets within the unit budget
whose passband and attenuation margins reach the wanted ones, it takes the set with the largest smaller margin,
each margin taken over its limit, and then the fewest units. Normalising the summing capacitor to an integer and
making the mid tap an integer ratio of it follows "High-Frequency Low-Power Multirate SC Realizations for NTSC/PAL
Digital Video Filtering", section 3.1, and an integer count of units for every tap carries the same idea to every
capacitor of the array. A negative tap takes its input from the other side of the differential pair, so its sign
costs no capacitor.

The spread is the largest capacitor over the least, the summing capacitor included. The cascade study designs
decimators by 2 in cascade and one stage of the same total decimation with the same program. The equivalent filter
of the cascade at the input rate is H_1(z) H_2(z^2), and its folding bands are those of the total decimation. This
is the spread reduction of "High-Frequency Low-Power Multirate SC Realizations for NTSC/PAL Digital Video
Filtering", section 2.1, there with an 8-tap and a 6-tap stage.

2. Polyphase split and rotating banks
=====================================

Path p holds the taps e_p = (h_p, h_{p+D}, h_{p+2D}, ...). With an even tap count and a symmetric filter, e_1 is
e_0 reversed, so both paths hold the same set of capacitors and load their accumulators equally. The engine checks
this on the integer counts.

Tap j of a path holds its sample for j output periods, so it has j + 1 copies. The units over both sides are

.. math::

   U = 2 \left( \sum_p \sum_j (j + 1) |n_{p,j}| + D N_I + D N_A \right),

where N_A is the second summing capacitor of each path in units (adder_ratio times N_I). The two summing
capacitors of a path take turns at the adder (section 6), so the engine refuses an adder ratio that does not give
N_A = N_I. For nave_dec8 with n = (-1, -2, 3, 12, 12, 3, -2, -1) and N_I = N_A = 24 this is
2 (51 + 39 + 48 + 48) = 372.

3. Unit capacitor
=================

Each coefficient copy that dumps brings a charge noise of kT C_k into the summing capacitor, which gives kT
:math:`|n_k|` / (N_I^2 C_u) at the path output. Each summing capacitor taken to the adder brings kT / C_A. Both
phases of these switched capacitors add the same amount again, which the phase factor F = 2 accounts for. The reset
of each summing capacitor leaves kT / C_I on it once. The two sides are independent, so the differential output
noise power is

.. math::

   v_n^2 = 2 \frac{k T}{C_u} \left( F \left( \frac{\sum_k |n_k|}{N_I^2} + \frac{D}{N_A} \right)
           + \frac{D}{N_I} \right).

For nave_dec8 the bracket is 2 (36/576 + 2/24) + 2/24 = 0.375.

All of it lies from 0 to 500 kHz, half the output rate. The signal power of a full-scale sine is
(V_FS / 2)^2 / 2, with V_FS the full scale in volts peak-to-peak differential. The dynamic range is the ratio of
the two. The unit capacitance that a corner needs follows from its temperature, and the side of the unit from that
corner's capacitor density.

.. math::

   C(s) = c_A (s + \Delta)^2 + 4 c_P s

Here c_A is the area density, Delta the edge growth (sky130 sw_cap_mim_dw) and c_P the perimeter density (SG13G2
CJSW). The side is rounded up to the layout grid and kept at least at the least drawable side. The engine takes
the largest side over the sized corners. The hot corner with low capacitance binds.

4. Switches
===========

A switch settles its load within its share of the slot when

.. math::

   R_{on} C \le \frac{\text{share} \cdot t_{slot}}{\ln(1/\epsilon)},

with epsilon = 1e-3 and t_slot the role's slot less the non-overlap at both ends. R_on is the inverse of the least
on-conductance over the role's signal levels, taken from the switch table with the gate at its on rail. A
transmission gate counts both devices. Its PMOS is sized from the NMOS width that settling needs times the ratio of
their conductances in the middle of the role's range at the typical corner, rounded to 0.5 and held from 1 to 4.
Each device is then drawn with at least one finger of the switches' minimum, so a gate at that minimum can be drawn
with a smaller ratio, and its figures are taken with the ratio as drawn. That minimum is the layout's on sky130
(0.84 um) and 1 um on SG13G2, above its 0.30 um layout minimum, because the kit tables are swept 2 um wide and give
narrower fingers too little resistance: at ss_hot a 0.3 um SG13G2 transmission gate read 73.1 kOhm in ngspice
against 53.3 kOhm from the tables, and a 1 um one 17.0 against 16.0 kOhm. The least conductance over a range is found
exactly on the table, because the range's ends and every table point inside it are evaluated. The load is taken at
the corner's own capacitor density. The width is the largest need over the sized corners, drawn in fingers of at
most 4 um and at least the layout minimum (0.84 um on sky130, where two via1 rows must fit each bus).

At turn-off a device leaves half its channel charge on each side and couples the clock swing through its
overlap. Per um of width the charge on the node is

.. math::

   q = \frac{(c_{gg,on} - c_{gg,off}) (V_{GS} - V_T)}{2} + \frac{c_{gg,off}}{2} V_{DD},

where c_gg,on is the gate capacitance in strong inversion and c_gg,off the overlap and fringe capacitance with the
gate off, both from the switch table. The NMOS leaves electrons and the PMOS holes, so a transmission gate cancels
in part. The charge of one opening that ends in a capacitor is q W times the role's residue, the share that the
differential structure leaves as error. The residue is 0.1 for a switch on the summing plate and 0 for a switch on
the far plate, which opens after the summing-side switch. The error is that charge times the number of openings
that reach the summing capacitor for one output sample, over that capacitor. The bottom-plate switch of the copies
opens eight times for one sample, after sampling and after dumping in each of the four copies that dump, and once more
for every further clamp of those copies (below), and the summing-plate switch of the summing capacitors five times. The error must stay within injection_share times
epsilon times half the full scale at every sized corner, or the engine stops with exit 3. Each role settles in the
slot of its phase (section 6), and its levels take their swings from the taps.

This is the trade of "High-Frequency Low-Power Multirate SC Realizations for NTSC/PAL Digital Video Filtering",
section 2.3, between a switch too small for settling and one too large for injection and feedthrough.

Tracking of a continuous input. A decimator's input moves while it is sampled: nave_dec8 follows a charge amplifier
or a continuous-time prefilter, which "Novel Solutions for Anti-Aliasing and Anti-Imaging Filtering in CMOS Video
Interface Systems", sections 1 and 3, reduces to first order in front of a multirate SC decimator. A copy of n units
tracks the input through its input switch (R_in), its capacitor (n C_u) and its clamp (R_cl) to the summing
reference. With the input plate's capacitance C_a to ground (the copy's bottom plate, the junctions of its input and
dump switches and the routing estimate) and the summing plate's C_b, the two nodal equations give the charge on the
copy over n C_u times the input as

.. math::

   G(s) = \frac{(1/R_{cl} + s C_b) / R_{in}}{\left(1/R_{in} + s (C_a + n C_u)\right)\left(1/R_{cl} + s (C_b + n C_u)\right) - (s\, n C_u)^2},

which is 1 at DC and lags by the time constant

.. math::

   \tau = R_{in} (n C_u + C_a) + R_{cl}\, n C_u

to first order. A held input reads the taps h_k, and a continuous input reads
H(f) = sum_k h_k exp(-j 2 pi f k T) G_k(j 2 pi f), with T the input period. With one tau in every copy the lag is a
common factor and the stopband keeps the taps' depth. With one input switch sized for the 12-unit copy in every copy,
tau runs 12 to 1 between the large and the small copies, and the symmetric taps no longer cancel near 1 MHz: with
R_in 14.49 kOhm, R_cl 1.79 kOhm and C_u 148.3 fF at ss_hot on sky130 (7.33 kOhm, 1.46 kOhm and 366.6 fF on SG13G2)
the formula gives -40.8 and -40.0 dB at 953.125 and 1046.875 kHz (-38.4 and -37.6 dB). The review's runs of the
response deck with such a sine in place of its staircase read within 0.6 dB of these (design_review.rst, section
3.18), and tests/test_tracking.py holds the engine to them within 1 dB.

So each copy's input switch is one unit switch (the sample role, sized for one unit) for each unit of the copy,
drawn as fingers of one cell, and R_in n C_u is the same in every copy. It opens after the clamp, so its charge goes
to the input and costs no injection budget. Each further clamp of a copy adds one opening on its path's summing
capacitor, so the clamps are repeated only as far as the bottom role's injection budget allows at every sized corner.
The engine tries every count of clamps for each size of copy, from one to one a unit, with equal counts in the taps
of equal size so that the symmetric taps keep equal lags, and keeps the count that gives the most attenuation of a
continuous input over the sized corners, the fewest clamps among counts within 0.01 dB of it. The fixed part of C_a
(the dump switch and the routing) lags the small copies, and the clamp resistance lags the large ones, so the best
count does not make every tau equal. It cancels their weighted sum at the band edges, where the symmetric pairs'
terms 2 h_k cos(2 pi f (k - 3.5) T) (tau_k - tau_mean) add to nearly nothing. The accumulator's input node counts the
clamps of the copies that dump, which hang on it through the closed charge switches. design/<kit>/sizing.md section
4.1 gives each tap's cells and tau at the sign-off corners, and the spread, and section 8 the attenuation of a
continuous input at every corner beside the taps'. The attenuation rows take the lesser of the two, and in the Monte
Carlo each draw's mean taps are weighted by the tracking at the typical corner.

5. Kit tables
=============

tools/kit_tables.py sweeps each signal device in ngspice at every corner of the kit description that has a table of
its own, at that corner's temperature and over its supply. The saturation table holds, per um of width at W = 2 um,
the drain current, gm, gds, V_T, V_Dsat, c_gg, c_gd and the drain junction capacitance over L, V_SB, V_DS and V_GS,
in 40 steps of the supply in V_GS and at 0, 1/6 and 1/3 of it in V_SB (SG13G2 also at 1/2). V_DS takes 21 fractions
of the supply, in steps of 1/80 from 1/80 (sky130) or 0.01875 (SG13G2) up to 0.15, so that the first step is about
20 mV at ss_hot, and then in steps of 0.1 up to the supply. Each V_DS step is a V_GS sweep of its own. Currents and
conductances are interpolated in their logarithm, because they fall steeply with V_SB near threshold. The switch table holds the
on-conductance with a 5 mV drain step, c_gg and V_T with the gate on, and c_gg with the gate off, against the source
voltage in 200 steps of the supply. Each table records a digest of the kit entries that it depends on, and the
engine refuses a table whose digest differs from the kit description, or an array of another shape or with a value
that is not finite. The quantities are stored as float32 kept to 11 mantissa bits, a relative error of at most
2.4e-4.

The engine interpolates each table trilinearly in V_SB, V_DS and V_GS, at arrays of points at once, and takes the
terms and products in the order of scipy's RegularGridInterpolator, so that it gives that interpolator's figures to
the bit. A point is looked up once: each device keeps the operating point at every drain current, length, V_DS and
V_SB that it has been asked for, and the saturation edge at every V_GS. tests/test_devices.py holds the batched
lookup, the one-point lookup and scipy's interpolator within 1e-9 of each other at fixed points of both kits.

The corners that carry a transistor table are tt, ss_hot, ff_cold, sf, fs, ss_cold (ss at -40 C and -10 % supply)
and ff_hot (ff at 125 C and -10 % supply). The corners of slow transistors with fast capacitors and the reverse
share the tables of ss_hot and ff_cold.

At ss_cold both devices of a transmission gate are near threshold at mid-supply. The corner is therefore not
sized. Every switch is checked there, and each miss stands in signoff/pending with its figure. On SKY130 the block
fails its passband, attenuation, SFDR and settling rows at ss_cold, and signoff/pending names the corner in each of
these rows.

6. Phase plan
=============

The phase plan of doc/structure.rst gives every phase one input period less the non-overlap at both ends,
t_slot = 500 - 2 x 5 = 490 ns. Path 0 dumps in the second half of each output period and path 1 in the first. Each
path has two summing capacitors that take turns: the one that has just accumulated is taken to the adder, while the
other is reset across the parked accumulator. Path 0's capacitor is flipped round the adder and path 1's is dumped
into it, so

.. math::

   y[m] = \frac{Q_0[m] + Q_1[m]}{C_{flip}} = \sum_k h_k x[2m - k].

Path 1's summing capacitor cancels, and only path 0's flipped capacitor divides. phases.ideal_output follows the
charge that every switch moves over the rotation of 12 output periods, and tests/test_phases.py holds it to the
decimated convolution for a random input and for impulses on each of the 24 input phases.

The signal peak of an amplifier output is its largest value for a full-scale sine in the passband: the largest
:math:`|E_p(f)|` of a path for the accumulators and the largest :math:`|H(f)|` for the adder, in full-scale peaks of
one side (FS / 4 in volts, with FS the full scale in Vppd). The largest step in a slot is taken over those sines and
over a step from zero to full scale at either input phase. An accumulator starts from reset, so its step is the
largest partial sum of its path's taps, 14/24 for nave_dec8. The adder moves from y[m - 1] to y[m], whose largest
change after a step is h_3 + h_4 = 24/24.

The feedback factor and the effective load of each amplifier side in its own phase are

.. math::

   \beta = \frac{C_F}{C_F + C_D + C_{in}}, \qquad
   C_{L,eff} = C_{out} + \frac{C_F (C_D + C_{in})}{C_F + C_D + C_{in}},

where C_F is the summing capacitor across the amplifier, C_D the capacitance switched to its input (the four due
copies, sum :math:`|e_p|` units, for an accumulator and the other summing capacitor for the adder), C_in everything
else on the input node and C_out everything on the output node. C_in holds the input pair's c_gg W, the junction and
half the off-state gate capacitance of every switch on the node (c_jd W + c_gg,off W / 2 from the kit tables at the
node's level) and the wiring estimate. C_out holds the amplifier's own drain capacitance, the switches on the node,
the bottom plate of the summing capacitor (area and perimeter densities of the Magic extraction rules), the two CMFB
capacitors (cmfb_ratio of the summing capacitor each), the wiring and, for the adder, the next stage's load. The
amplifier's own capacitances follow its size, so the sizing is repeated until its current changes by less than 1e-4.
On sky130 the tables were swept with no drain area given (the model wrapper's AD = PD = 0), so their c_jd leaves out
the drain's area junction, about 0.2 fF per um of width at the cell's diffusion length. That is a few fF a node
against the several hundred fF of plates, CMFB capacitors and wiring, and the estimate leaves it out.

7. Settling
===========

7.1 Closed form. The first estimate of each amplifier follows "High-Frequency Low-Power Multirate SC Realizations
for NTSC/PAL Digital Video Filtering", section 2.2. With a slewing current I into the load,

.. math::

   \tau = \frac{C_{L,eff}}{\beta g_m}, \qquad SR = \frac{I}{C_{L,eff}}, \qquad V_{lin} = \frac{I}{\beta g_m},

where V_lin is the output error at which the input pair leaves slewing. The pair gives I tanh(g_m v / I) for an
input v, so an output error e obeys C_L,eff de/dt = -I tanh(e / V_lin), and the time from an error V_0 to an error
epsilon V_step is

.. math::

   t = \tau \ln \frac{\sinh(V_0 / V_{lin})}{\sinh(\epsilon V_{step} / V_{lin})}.

When a dump begins, the copies' charge -C_F P lands on the input node before the amplifier can answer, and the
output node, which holds only C_out to ground, follows the input node through C_F. With switches of no resistance
the output travels

.. math::

   V_{start} = k V_{step}, \qquad k = \frac{C_D + C_{in} + C_F}{C_D + C_{in} + C_F \parallel C_{out}},

which is about 2.1 on both kits. In the adder the output, held at y[m - 1] on C_out, meets the flipped capacitor
holding P0 while the input node meets path 1's capacitor holding P1, and the engine takes the largest distance from
where the output lands to y[m] over full-scale steps and passband sines. The closed form with V_0 = V_start gives
the widths, capacitances and currents from which the search of 7.2 starts.

7.2 Settling network. The closed form leaves out the switches in series with the capacitors, which slow the linear
settling and soften the kick, and a two-stage amplifier's own dynamics while it slews. Held against the step
benches at ss_hot with the slot shortened to an error of 5 to 15 %, it read 2.36 (sky130 accumulator), 1.84 (sky130
adder), 8.5 (SG13G2 accumulator) and 1.86 (SG13G2 adder) times the bench's error, and 0.56 to 4.3 times without
the switch shares of the slot. The engine therefore solves the phase of one side as a nodal transient
(src/nave_sizer/settling_network.py). Each copy that dumps, held at the drive level, reaches the summing node
through the on-resistance of the switches on both its plates (the top and bottom switches for an accumulator, the
reset and summing switches for the adder, at the corner's on-resistance). The feedback capacitor meets the output
through its own switch, and the input and output nodes carry the amplifier's devices, the switches and the wiring.
The input pair delivers I_1 L(g_m v / I_1) for a per-side input v, up to the slewing current, where I_1 is the
pair's standing current and L its steering law. The law is read from the pair device's own table at the corner,
with the bulk on the common source: for each v the common source is moved until the two devices share the tail
current, and L is one side's current change over I_1. Its drive axis is scaled so that its slope at zero is one,
and a monotone cubic through its points, with that slope at zero, gives the solver a continuous slope. At a drive of
1 the law gives 0.79 on sky130 and 0.81 on SG13G2 at ss_hot, where the tanh of a bipolar pair gives 0.76 and a
square-law pair 0.87. tests/test_proof.py holds it within 2.3 % of an ngspice dc sweep of each drawn pair with its
tail current forced, at drives of 0.5, 1 and 1.5. A folded cascode delivers this current into its output with an
output conductance of g_m / A. A two-stage amplifier delivers it into its first-stage node, whose capacitance and conductance come from the tables, and that
node drives the output through the Miller capacitor and nulling resistor and through the output device, which can
sink any current but source no more than its standing current. The error is |v_o(t) - v_o(infinity)| / V_step,
with the final value from the charge kept on the summing node and the finite gain. scipy's LSODA (solve_ivp with
the network's own Jacobian) solves it to a relative tolerance of 1e-8 and an absolute tolerance of 1e-10 of the
step. Over a whole slot it takes 9.3 ms and 811 steps for the sky130 accumulator at tt and 14.5 ms and 1136 steps
for the SG13G2 accumulator at ss_hot, the least of five solves of the committed networks of design/<kit>/sizing.json
on this machine. The sizing asks again for networks that it has solved, so each error at a slot end is kept by the
network's arguments.

The engine finds the least input current at which the network settles to the error limit within the whole slot
at the binding corner, and then at every sized corner, by bracketing and bisection in the logarithm of the
current, and draws the amplifier at gm_margin (1.25) times that current. The report gives the network's error at
the slot end and the last instant at which the error exceeds the limit. That instant is read from the solver's
dense output on 2001 points of the slot, and only for the amplifiers that are drawn, since the passes before them
use the error at the slot end alone.

7.3 Proof. At ss_hot the engine finds the instant at which its network leaves 10 % of the step, and each
amplifier's step bench measures its error at that instant, counted from the middle of the dump clock's edge
(row <role>_proof_err_pct, with the window of 20 % about the engine's figure as its goal). make sim gave the
figures below.

.. list-table::
   :header-rows: 1

   * - amplifier
     - instant (ns)
     - engine (%)
     - bench (%)
     - engine / bench
   * - sky130 accumulator
     - 179.9
     - 10.0
     - 11.89
     - 0.841
   * - sky130 adder
     - 182.9
     - 10.0
     - 9.80
     - 1.021
   * - SG13G2 accumulator
     - 158.9
     - 10.0
     - 8.49
     - 1.178
   * - SG13G2 adder
     - 184.0
     - 10.0
     - 9.18
     - 1.089

These are the figures of the present sizing (folded-cascode accumulator and two-stage adder on sky130, two-stage
amplifiers with the split load on SG13G2), and every ratio is within 20 %. The paragraphs below record the run
before the engine chose the inversion levels, when the sky130 accumulator was a folded cascode at fixed levels
and read a ratio of 0.800.

The sky130 accumulator misses by 0.0005 of the ratio. Its bench follows the network within 1 % up to 50 ns, then
lags it, and its linear settling is slower. With a twentieth of the step the bench's time constant between 150 and
300 ns is 52.6 ns against the network's 50.7 ns, and with the whole step 53.3 ns against 50.6 ns. The input pair's
gm (111.7 uS on the ss_hot operating-point bench) and the steepest slope agree with the engine. Three causes were
found and none is in the network. The bottom switch of 0.84 um carries 2.03 kOhm at the summing level in an
ngspice operating point against the engine's 1.79 kOhm, a narrow-width threshold shift that the switch tables leave
out, and the network with the measured on-resistances reads 1.6 % more error. At the high output the source device
runs 0.2 V inside its saturation edge (case:saturation-edge-headroom), which the network's single output
conductance does not follow. The table's pair law, which replaced the tanh, moved the ratio from 0.858 to 0.800,
because this pair steers more current in the middle of its range than a tanh does. The SG13G2 accumulator read 1.45
with the tanh, and the nulling resistor at its ss_hot value (6.16 kOhm from an ngspice operating point of rppd,
against 5.51 kOhm drawn) and a square-law output device had moved it by +0.6 % and -4 %. tests/test_proof.py holds
each ratio within 20 % and its double and half outside.

tests/test_settling_network.py holds the network to a capacitance-matrix nodal model of the sky130 accumulator's
dump within 2 % where the error is 5 to 15 %, and to the closed form of 7.1 within 1 % where the switches have no
resistance and the pair never slews.

8. Amplifiers
=============

8.1 Inversion levels. Each device class takes its current density from its gm/ID at the typical corner, and the
currents and widths are scaled together until every sized corner meets its g_m. The gm/ID comes from a grid that the
kit description gives ([inversion], steps of 2 from 8 to 22 for the input pair, which sets the current, and from 8
to 16 for every other class, with a class's own range where the kit names one). The other classes are sources,
sinks, cascodes, the two-stage driver and the load that follows it, whose level sets their own headroom and size,
and they stop at 16 because their mirror ratios are drawn in whole fingers and a mirror deeper in weak inversion
moves by more than 30 % with the threshold offset of its finger count. The choice runs as follows.

1. Every class other than the pair starts at the top of its range, where its saturation edge is lowest, and the
   pair at the middle.
2. While a device is short of its headroom, the shortest class is raised one step, or else the class whose step
   helps most. A step after which the closed-form sizing no longer settles is not taken, because the device's own
   capacitance can outgrow its current.
3. Each of these classes is then lowered towards strong inversion, where mirrors match best and devices are
   smallest, as far as the least headroom stays at or above zero, or, where it is short already, does not fall.
4. The pair is swept over its grid with the closed-form sizing, twice. It takes the level of least supply among
   those whose gain error 1/(A beta) stays within gain_error at every sized corner and that keep the headroom, or,
   where none keeps the headroom, among those within 10 mV of the greatest least headroom. Where no level keeps the
   gain error, it takes the level of least gain error.
5. Steps 2 and 3 are repeated at the chosen pair.

The headroom of a device in this choice is the smaller of V_DS - V_E - headroom_v and V_DS - V_Dsat - headroom_v
over both signal peaks and every sized corner, with the output common mode at the place that is best for the
topology alone (8.3). The sizing then holds V_DS >= V_Dsat + headroom_v (50 mV) for every device of the chosen
amplifiers at every corner of the kit description, and stops with exit 3 naming the device and corner where one
falls short. V_DS - V_E is reported beside it, and the devices that stay short of V_E + headroom_v are listed in
signoff/pending (case:saturation-edge-headroom). The two-stage load halves are not held, because each has its drain
on a gate at its own level, so its V_DS is a V_GS and it cannot leave saturation while PSP's V_Dsat floor would read
it short. At each corner the gate voltages follow from the fixed currents on the kit tables, the input pair's bulk
is tied to its source, and the input common mode is level.summing of the kit description.

8.2 Folded-cascode nodes. Each current source under a cascode (the sink under the NMOS cascode, the PMOS source
under the PMOS cascode) sits where its cascode's replica bias puts it. The replica is a diode-connected copy of the
cascode at its current density on a string of triode devices whose gates are on the cascode gate, drawn at the
longest table length. For a string width per ampere w, the node V at a corner solves

    V_G = V + V_GS,c(J_c, V_out - V, V_SB = V),   V_G = V_r + V_GS,c(J_c, V_G - V_r, V_SB = V_r),
    1 / w = I_D,string(V_G, V_DS = V_r) per um,

with J_c the cascode's current density and V_out the output common mode, all read on the kit tables at that
corner's temperature (bias.replica_map). w is chosen once for all corners: of 400 values spaced evenly in log w
over the range that the corners' nodes span, the one with the greatest least V_DS - V_Dsat - headroom_v over every
sized corner and both peaks up to 25 mV, and within that the greatest least margin over V_Dsat and V_E
(bias.choose_replica). The 25 mV is the distance to which the operating-point bench is held to the engine. The
drawn cell's own network (the replicas' mirrors at their drain voltages, the strings in series, the common-mode
reference) is then solved from the tables at every sign-off corner by bisection on each node (bias.solve_cell),
and sizing.md section 11 sets every placed net and every device's margins beside the bench's.

8.3 Common mode. The path and output common modes move together by one fraction of the supply, because the block
has one vcm pin. A move of the output common mode adds to the V_DS of the NMOS output device or cascode what it takes
from the PMOS one, one to one, while the saturation edges move little, so the engine takes the move, on a grid of
0.0025 of the supply within 0.2 of the kit's level, that gives the chosen amplifiers of both roles the greatest least
headroom over every sized corner. A folded cascode's replicas move its fold and upper nodes with the output level,
which this model leaves out, so the move is found again within 0.05 of it on the amplifiers' bias solved at each
moved level, first on steps of 0.0125 and then of 0.0025 around the best (sizing.solved_shift). The switches and the
amplifiers are then sized again at the new levels.

8.4 Topology. Every role is sized as a folded cascode and as a two-stage amplifier at every corner, each at its own
inversion levels and at the kit's common modes. The adder is a folded cascode where that keeps its headroom over
the saturation edge at every sized corner, and otherwise a two-stage amplifier. Each accumulator is a folded cascode
unless the folded cascode, beside the chosen adder, misses a binding row (passband_hi, passband_lo, attenuation,
attenuation_mc, sfdr, settling, supply or area) that the two-stage amplifier meets. sizing.md (section 6.2) sets
both side by side with their supply at every sign-off corner, their predicted rows and their least headroom.

The saturation edge V_E is the V_DS at which g_ds is twice its value at half the supply, at the same V_GS and V_SB.
It is read on the kit table's V_DS steps below half the supply, with log g_ds interpolated between the two steps
that straddle the crossing nearest below half the supply. An input off the table, or no crossing on it, stops the
engine. The model's own V_Dsat is not used, because PSP holds it near 145 to 155 mV at 125 C even in weak
inversion. On the SG13G2 ss_hot table at L = 0.5 um and V_DS = 0.54 V, V_Dsat is 145 mV (NMOS) and 144 mV (PMOS)
at a gm/ID of 20, and 151 and 153 mV at 17. A drain sweep of sg13_lv_nmos (W = 2 um, mos_ss, 125 C, V_GS held at
0.256 V, where it carries 1.56 uA at 0.54 V) puts V_E at 108.9 mV, and the table gives 109.4 mV
(test_saturation_edge_matches_a_drain_sweep in tests/test_devices.py). On sky130 and for the SG13G2 PMOS, g_ds
keeps falling well past V_Dsat, so V_E lies above V_Dsat. For nfet_01v8 at L = 0.5 um and 3 uA at ss_hot, the same
test gives 303.5 mV from the sweep and 308.1 mV from the table, where V_Dsat is 111 mV. sizing.md gives the least
V_DS - V_E and the least V_DS - V_Dsat of every amplifier at every corner.

In the folded cascode the input pair carries I_1 a side, the tail 2 I_1, the cascode branches fold_ratio I_1 and
the sinks the sum. The node voltages are V_S = V_in + V_GS,1 at the pair's sources, V_F at the folding node and
V_P at the upper sources as placed in 8.2, and the cascodes take the rest at each output peak. The DC gain is

.. math::

   A = g_{m1} \left( \frac{g_{m,nc}}{g_{ds,nc}} \frac{1}{g_{ds,sink} + g_{ds,1}} \parallel
       \frac{g_{m,pc}}{g_{ds,pc}} \frac{1}{g_{ds,source}} \right).

In the two-stage amplifier the first stage is the same pair with NMOS loads, and the output stage is one NMOS
driver and one PMOS source. C_c is miller_ratio times C_L,eff at the typical corner. The output stage's pole must
stay pole_ratio times above the loop's unity-gain frequency beta g_m1 / C_c, so that

.. math::

   g_{m2} = \text{pole\_ratio}\,\frac{\beta g_{m1}}{C_c}
            \frac{C_{L,eff} C_c + C_x (C_{L,eff} + C_c)}{C_c},

with C_x the first stage's output node. Its current is at least I_1 (C_L,eff + C_c) / C_c, so that the output
stage does not slew before the first. A nulling resistance of 1 / g_m2 moves the right-half-plane zero away, and
with pole_ratio 2.2 the phase margin is 90 - atan(1 / 2.2), or 65 degrees, before other poles. The DC gain is

.. math::

   A = \frac{g_{m1}}{g_{ds,1} + g_{m,load} \frac{1 - r}{1 + r} + g_{ds,load}}
       \cdot \frac{g_{m2}}{g_{ds,driver} + g_{ds,source}},

where g_m,load and g_ds,load are those of one side's whole load and r is the ratio of its cross-coupled fingers to
its diode fingers.

8.5 Cross-coupled load. The two-stage load of each side is a diode half and a cross-coupled half, drawn in whole
fingers of one width. Equal halves would cancel each other's g_m, and a cross half a few per cent stronger than its
diode half would turn the first stage's differential conductance negative. The engine therefore draws fewer cross
than diode fingers. The threshold mismatch of a cross half against its diode half has a sigma of

.. math::

   \sigma_{V_T} = A_{VT} \sqrt{\tfrac{1}{2}\left(\frac{1}{W_d L} + \frac{1}{W_c L}\right)},

with A_VT from the kit description, and it moves each half's current by (g_m/I_D) sigma_VT. With the cross half
carrying cross_sigmas (4) such steps more and the diode half as many less, the conductance of one side over the
diode half's g_m is

.. math::

   G = (1 - s) - r (1 + s) + (1 + r) \frac{g_{ds}}{g_m}, \qquad s = n_\sigma \frac{g_m}{I_D} \sigma_{V_T}.

Every finger count from three up to what the sized width holds at the kit's least finger is tried, and the highest
ratio r whose G stays at or above zero at every sized corner is drawn. The corner of the smallest safe ratio and
the drawn ratio are in sizing.md section 11. The conductance that r leaves enters the first-stage gain above, and
so the DC gain, the gain at the signal peaks, the settling network and every predicted row. The gain error
1/(A beta) of each amplifier is held within gain_error (1.2 %) by the choice of the pair's inversion level (8.1),
and where no level keeps it, the level of least gain error is taken. On SG13G2 the load and driver are 2 um long,
which lowers sigma_VT, and the driver stays in moderate inversion (gm/ID 12 to 14), because a lower gm/ID of the
load raises both r and g_m1 / g_m,load.

The supply estimate is taken from the drawn cells at every corner. The block's bias mirror feeds each amplifier's
bias input from ibias. In each cell the input diode sets the gate of the NMOS mirrors, the branch into the PMOS
reference sets the gate of the tail and the PMOS sources, and in a two-stage amplifier the load halves, which share
the pair current, set the gate of the drivers and of the common-mode reference leg. Every device then carries the
current that the kit table gives for its width at that gate voltage and at its own drain voltage. The drain
voltages are the node voltages of the amplifier at that corner (the pair's source, the fold and upper nodes), the
output common mode, the cascode gate targets or a diode's own gate. A mirror therefore moves with the corner where
its drain and its reference sit at different voltages. Where the kit scales a corner's threshold shift s by the
device's length and whole width, as sky130 does in its delvto,

.. math::

   \Delta V_T = s \prod_{x \in \{L,\,W,\,WL\}} \left(k_x \frac{x_0}{x} + 1 - k_x\right),

the drawn device is read from the table with its gate voltage less its own shift and plus that of the table's
device (threshold_shift of the kit's device entry). A device of many fingers then moves less with the process corner
than a single finger. The estimate is the reference current plus every instance's branches and bias input.

The block's supply by the engine and by the sum of the amplifier benches (two accumulators, the adder and the
5 uA reference, results/<kit>/ota_benches.csv from make sim) is below at each sign-off corner.

.. list-table::
   :header-rows: 1

   * - kit
     - tt engine / bench (uA)
     - ss_hot engine / bench (uA)
     - ff_cold engine / bench (uA)
   * - sky130
     - 128.7 / 128.9
     - 129.6 / 131.2
     - 128.0 / 126.3
   * - SG13G2
     - 197.9 / 189.1
     - 182.1 / 176.4
     - 222.2 / 208.9

On SG13G2 the supply moves by -8 % at ss_hot and +12 % at ff_cold against tt, and the output stages move most.
Each driver copies the current of a load half whose drain sits at its own gate voltage, while the driver's drain
sits at the output common mode, and the short channel's output conductance carries that difference into the
current as the threshold moves. On sky130 the total stays within 1 % over the three corners. sizing.md section 7
gives the branches of each amplifier at every corner.

9. Errors
=========

An accumulator starts from reset in every output period and takes all four copies in one phase, so its finite gain
and its linear settling error are static factors on its path's taps,

.. math::

   g_p = \left(1 - \frac{1}{A \beta}\right)(1 - \epsilon_p),

and the adder's factor scales every tap. The predicted response takes h_k g_{k mod 2} g_A at every corner. As in
"High-Frequency Low-Power Multirate SC Realizations for NTSC/PAL Digital Video Filtering", section 3.2, the study
then lowers both accumulators' g_m by 25 % (gain and speed together) and then only one. Equal factors move the
passband alone, but unequal ones leave a residue of about :math:`|g_0 - g_1|` / 2 at 1 MHz against the nominal zero
there.

Capacitor mismatch follows section 3.1 of the same paper. Every unit of both sides is drawn with the relative sigma
A_C / s of a square unit of side s (the Pelgrom area law), 10,000 runs with a fixed seed; a copy or summing
capacitor is the sum of its own units. The time-varying taps h_r[k] of each output phase r of the rotation follow
from phases.ideal_output with impulses on every input phase, and the mean taps over the rotation are what a bench
reads from y. Their passband and attenuation give the attenuation_mc prediction. For a full-scale sine at f the
output holds tones at f + q f_out / 12 with amplitude :math:`|G_q|`, the q-th term of the discrete Fourier transform
over r of G_r(f) = sum_k h_r[k] exp(-j 2 pi f k / f_s), divided by 12. The largest of them is the mismatch_spur
prediction.

Each run also reads the stopband of a continuous input through its mean taps and each tap's tracking G_k at the
typical corner (section 4), and its attenuation is the lesser of the taps' and of that. A copy's lag moves with its
switches' threshold mismatch. A switch device in triode changes its conductance by sigma_VT over its overdrive, with
sigma_VT = A_VT / sqrt(W L) and the overdrive taken n U_T (n = 1.3) above its strong-inversion value, so that a device
near threshold, such as a transmission gate's PMOS at mid-supply on sky130, moves by sigma_VT / (n U_T); the devices
of a transmission gate add by their conductances. A copy of n unit input switches and m clamps averages their n and m
draws, so one copy's lag has the sigma

.. math::

   \sigma_\tau = \sqrt{\left(R_{in} (n C_u + C_a) \frac{\sigma_{g,in}}{\sqrt{n}}\right)^2
                        + \left(R_{cl}\, n C_u \frac{\sigma_{g,cl}}{\sqrt{m}}\right)^2},

and tap k, whose j + 1 copies take turns, reads the mean of their lags, a sigma of sigma_tau / sqrt(j + 1). To first
order a lag moved by delta moves the tracking by -s G_k^2 delta. The unit input switch has a sigma of 13.6 % (sky130,
0.84 um, its NMOS near threshold at mid-supply) and 6.1 % (SG13G2, 1 um) of its conductance at tt, which gives
one-unit copies a lag sigma of 0.54 and 0.19 ns, against tau of 4.2 and 3.4 ns. With the SG13G2 unit at its 0.30 um
layout minimum these were 11.1 % and 1.14 ns, and the draw took the attenuation_mc prediction from 70.7 dB (taps
alone) to 48.5 dB (0.1 % quantile), where the bench's least over its 8 seeds read 55.3 dB. SG13G2 switch fingers are
therefore drawn 1 um wide at least, where the kit tables also hold the on-resistance (section 4), and the prediction
is 62.6 dB (doc/benches.rst, section 3.4).

With no input, the path offsets V_os,p reach y as (V_os,0 sum :math:`|e_0|` + V_os,1 sum :math:`|e_1|`) / N_I every
output period, which is DC. The offset of each copy's injected charge repeats every j + 1 output periods and gives
tones at multiples of f_out / (j + 1), and the mismatch delta of path 0's two summing capacitors turns the offset DC
into a tone at f_out / 2 of Q delta / (2 N_I). The report takes three sigma of the input pair's offset (3 sqrt 2
A_VT / sqrt(W L)) and of the summing capacitors' ratio.

10. Predicted rows
==================

Every row of the locked limits file is predicted. The response rows come from section 9 at each sign-off corner,
the attenuation as the lesser of the taps' and of a continuous input's (section 4), attenuation_mc from the first
8 runs and the 0.1 % quantile of the Monte Carlo, and settling from the accumulators'
error at the end of their settling time, which is the slot less the shares of the switches in the loop. The sfdr row
counts the third harmonic of the amplifiers' static error: with the incremental gain 1 / A(v) = a_0 + a_2 v^2, the
output error of a sine of peak V has a third harmonic of a_2 V^2 / (12 beta), and a_2 V^2 is the change of 1 / A
from the middle of the swing to its peaks. Each path carries half of y with the same relative harmonic, so the
accumulators count once, and their harmonic and the adder's are added. The change of the settling error between a
small and the largest step is added whole. Switch and capacitor nonlinearity are not counted. The supply row is the
largest estimate of section 8 over the sign-off corners, dr comes from section 3, and the area is the array with
capbank_overhead for its ring and routing plus device_overhead times the drawn area of every amplifier and switch
device, each copy's input switch and clamps counted at their drawn widths.
