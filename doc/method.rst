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

and |H(f)| = |A(f)|. A filter of this type has a zero at f_s / 2, which is the centre of the band that folds onto
the passband after decimation by 2. The bands that fold are k f_s / D plus and minus the passband edge, for k = 1
to D / 2, so for nave_dec8 the stopband is 950 to 1050 kHz.

The ideal taps solve a linear program in h_0 to h_{N/2-1} and a bound t. The passband rows hold |A(f) - 1| <= t
on the 1 kHz grid from 0 to 50 kHz, the stopband rows hold |A(f)| <= w t on the stopband grid, and t is minimised.
The weight w makes both limits equal in amplitude error.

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

where N_A is the adder capacitor of each path in units (adder_ratio times N_I). For nave_dec8 with
n = (-1, -2, 3, 12, 12, 3, -2, -1) and N_I = N_A = 24 this is 2 (51 + 39 + 48 + 48) = 372.

3. Unit capacitor
=================

Each coefficient copy that dumps brings a charge noise of kT C_k into the summing capacitor, which gives
kT |n_k| / (N_I^2 C_u) at the path output. Each adder capacitor brings kT / C_A. Both phases of these switched
capacitors add the same amount again, which the phase factor F = 2 accounts for. The reset of each summing
capacitor leaves kT / C_I on it once. The two sides are independent, so the differential output noise power is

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
transmission gate counts both devices. Its PMOS is sized from the NMOS width that settling needs times the ratio
of their conductances in the middle of the role's range at the typical corner, rounded to 0.5 and held from 1 to
4. Each device is then drawn with at least one finger of the layout minimum, so a gate at that minimum can be
drawn with a smaller ratio, and its figures are taken with the ratio as drawn. The least conductance over a range
is found exactly on the table, because the range's ends and every table point inside it are evaluated. The load is taken at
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
that reach the collecting capacitor for one output sample, over that capacitor. The collecting capacitor is the
summing capacitor of the path for the coefficient copies and C_I itself, and the adder capacitor for the adder.
The bottom-plate switch of the copies opens eight times for one sample, after sampling and after dumping in each
of the four copies that dump. The error must stay within injection_share times epsilon times half the full scale
at every sized corner, or the engine stops with exit 3.

This is the trade of "High-Frequency Low-Power Multirate SC Realizations for NTSC/PAL Digital Video Filtering",
section 2.3, between a switch too small for settling and one too large for injection and feedthrough.

5. Kit tables
=============

tools/kit_tables.py sweeps each signal device in ngspice at every corner of the kit description that has a table
of its own, at that corner's temperature and over its supply. The saturation table holds, per um of width at
W = 2 um, the drain current, gm, gds, V_T, V_Dsat, c_gg, c_gd and the drain junction capacitance over L, V_SB,
V_DS and V_GS, in 40 steps of the supply in V_GS, 10 in V_DS and at 0, 1/6 and 1/3 of it in V_SB. Currents
and conductances are interpolated in their logarithm, because they fall steeply with V_SB near threshold. The
switch table holds the on-conductance with a 5 mV drain step, c_gg and V_T with the gate on,
and c_gg with the gate off, against the source voltage in 200 steps of the supply. Each table records a digest of the kit entries that it
depends on, and the engine refuses a table whose digest differs from the kit description. The quantities are
stored as float32 kept to 11 mantissa bits, a relative error of at most 2.4e-4.

The corners that carry a transistor table are tt, ss_hot, ff_cold, sf, fs, ss_cold (ss at -40 C and -10 % supply)
and ff_hot (ff at 125 C and -10 % supply). The corners of slow transistors with fast capacitors and the reverse
share the tables of ss_hot and ff_cold.

At ss_cold both devices of a transmission gate are near threshold at mid-supply. The corner is therefore not
sized. Every switch is checked there, and each miss stands in signoff/pending with its figure.
