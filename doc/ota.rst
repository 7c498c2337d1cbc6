.. =====================================================================
..  ota.rst  amplifier cells of nave_dec8
.. =====================================================================

nave_dec8 amplifier cells
#########################

1. Function
===========

Each amplifier of nave_dec8 is a fully differential cell drawn by ``nave-sizer design`` from the engine's
amplifier record in design/<kit>/sizing.json. The cell is named by its template and its role. A folded
cascode is nave_ota and a two-stage amplifier is nave_ota2, so the cells are the ones below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - kit
     - accumulator (two a block)
     - adder (one a block)
     - reason
   * - sky130
     - nave_ota_accumulator
     - nave_ota2_adder
     - the folded-cascode adder keeps no headroom over its saturation edge at the full swing (its source has
       VDS 0.175 V against an edge of 0.475 V at ff_cold); the folded-cascode accumulator misses no binding row
   * - ihp-sg13g2
     - nave_ota2_accumulator
     - nave_ota2_adder
     - the folded-cascode accumulator misses sfdr and leaves its sink under VDsat plus the headroom, which the
       two-stage amplifier meets; the adder as on sky130

The engine sizes both topologies for every role and chooses as doc/method.rst, section 8.4 says. sizing.md
section 6.2 sets both side by side for each kit, and section 3 gives three attempts at the SG13G2
folded-cascode accumulator.

The schematics are in design/<kit>/xschem, their symbols beside them, and the netlists in design/<kit>/netlist.
The templates are templates/xschem/nave_ota.sch.j2 and nave_ota2.sch.j2, whose parts are drawn by
ota_parts.j2.

2. Pins
=======

Every amplifier cell has the pins below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - inp, inn
     - in
     - input pair gates; v(outp) - v(outn) rises with v(inp) - v(inn)
   * - outp, outn
     - out
     - outputs
   * - vcm
     - in
     - output common-mode reference, at the level that the engine places (0.4875 of the supply on sky130 and
       0.465 on SG13G2, sizing.md section 6.1)
   * - ibias
     - in
     - bias current into the cell (the ibias figure of the device tables in section 6)
   * - phi1, phi1b
     - in
     - common-mode feedback refresh phase and its complement
   * - phi2, phi2b
     - in
     - common-mode feedback phase in which the refreshed capacitors lie across the sense capacitors
   * - vdd, vss
     - inout
     - supply and ground; every PMOS bulk is on vdd except the input pair's, which is on its sources

3. Circuits
===========

The folded cascode has a PMOS input pair, because the summing node sits at 0.10 of the supply on sky130. The
pair folds into NMOS sinks with NMOS cascodes above them and PMOS cascodes and sources above the outputs. The
ibias current enters a long diode, whose mirrors feed the tail and source gate vbp through a cascoded PMOS
reference, and the PMOS cascode gate vcp. Mirrors of vbp feed the NMOS cascode gate vcn and the common-mode
reference. Each cascode gate comes from a diode-connected replica of its cascode, at the cascode's current
density, standing on a string of triode devices of the kind of the current source under that cascode, whose gates
are on the cascode gate (a self-biased high-swing bias). The replica's source then sits where the cascode's source
sits, with the same VSB. Section 3.1 gives how each bias voltage follows process and temperature.

The two-stage amplifier has a PMOS input pair with an NMOS load split into a diode half and a cross-coupled half
on each side, drawn in whole fingers of one width with fewer cross-coupled than diode fingers. The load sets the
first stage's common mode at the diode voltage. The cross-to-diode ratio r keeps the first stage's differential
conductance positive when each half's current moves by 4 sigma of their mismatch at the worst sized corner
(doc/method.rst, section 8.5), and the conductance that it leaves sets the first-stage gain. NMOS drivers mirror the load and PMOS sources carry the output current. Each side is
compensated by a Miller capacitor in series with a poly nulling resistor between the first-stage node and the
output.

Every mirror is drawn in whole fingers of its reference's finger width. The kits' models are binned by finger
width, and a mirror of unequal fingers missed its ratio by up to 15 % in the first runs. A mirror whose drain sits
far from its reference's takes its finger count from the kit table's current at its own VDS.

Both topologies set the output common mode by a switched-capacitor feedback on the sinks (folded cascode) or on
the output sources (two-stage). A sense capacitor runs from each output to the control node. A hold capacitor a
side is refreshed between vcm and the reference cmref in phi1 and laid across its sense capacitor in phi2. The
reference cmref is a replica that carries what the controlled devices must carry. In the folded cascode it is a
cascoded sink finger fed like one source finger. In the two-stage amplifier it is a scaled output leg, a driver
finger on each first-stage node under a diode of source fingers in the leg's ratio. Each capacitor is 0.02 of the
summing capacitor or 175 fF, whichever is larger, so that the switches' charge injection stays below a few
millivolts of output common mode.

No ideal element is in a cell. The capacitors are the kit's MIM devices and the resistors its poly resistors.

The transistors of the folded cascode (nave_ota) and their nets are below. A part is the device record of
section 6, and Mtrioden and Mtriodep are series strings when the record gives more than one.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - instance
     - part
     - drain
     - gate
     - source
     - bulk
   * - Mtail
     - tail
     - tail
     - vbp
     - vdd
     - vdd
   * - Minp
     - pair
     - foldn
     - inp
     - tail
     - tail
   * - Minn
     - pair
     - foldp
     - inn
     - tail
     - tail
   * - Msourcep
     - source
     - upp
     - vbp
     - vdd
     - vdd
   * - Msourcen
     - source
     - upn
     - vbp
     - vdd
     - vdd
   * - Mpcascodep
     - pcascode
     - outp
     - vcp
     - upp
     - vdd
   * - Mpcascoden
     - pcascode
     - outn
     - vcp
     - upn
     - vdd
   * - Mncascodep
     - ncascode
     - outp
     - vcn
     - foldp
     - vss
   * - Mncascoden
     - ncascode
     - outn
     - vcn
     - foldn
     - vss
   * - Msinkp
     - sink
     - foldp
     - cmfb
     - vss
     - vss
   * - Msinkn
     - sink
     - foldn
     - cmfb
     - vss
     - vss
   * - Mbiasn
     - bias_n
     - ibias
     - ibias
     - vss
     - vss
   * - Mmirrorpn
     - bias_n
     - vbp
     - ibias
     - vss
     - vss
   * - Mbiasp
     - bias_p
     - referencep
     - vbp
     - vdd
     - vdd
   * - Mbiascascodep
     - cascode_p
     - vbp
     - vcp
     - referencep
     - vdd
   * - Mmirrorcn
     - bias_p
     - vcn
     - vbp
     - vdd
     - vdd
   * - Mcascoden
     - cascode_n
     - vcn
     - vcn
     - replican
     - vss
   * - Mtrioden
     - triode_n
     - replican
     - vcn
     - vss
     - vss
   * - Mtriodep
     - triode_p
     - replicap
     - vcp
     - vdd
     - vdd
   * - Mcascodep
     - cascode_p
     - vcp
     - vcp
     - replicap
     - vdd
   * - Mmirrorcp
     - bias_n
     - vcp
     - ibias
     - vss
     - vss
   * - Mreferencep
     - bias_p
     - cmref
     - vbp
     - vdd
     - vdd
   * - Mreferencecascode
     - cascode_n
     - cmref
     - vcn
     - referencen
     - vss
   * - Mreferencen
     - sink_reference
     - referencen
     - cmref
     - vss
     - vss

The transistors of the two-stage amplifier (nave_ota2) and their nets are below. Rnullp runs from firstp to
zerop and Cmillerp from zerop (top plate) to outp (bottom plate), and the same on the n side.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - instance
     - part
     - drain
     - gate
     - source
     - bulk
   * - Mtail
     - tail
     - tail
     - vbp
     - vdd
     - vdd
   * - Minp
     - pair
     - firstp
     - inp
     - tail
     - tail
   * - Minn
     - pair
     - firstn
     - inn
     - tail
     - tail
   * - Mloaddiodep
     - load_diode
     - firstp
     - firstp
     - vss
     - vss
   * - Mloadcrossp
     - load_cross
     - firstp
     - firstn
     - vss
     - vss
   * - Mloadcrossn
     - load_cross
     - firstn
     - firstp
     - vss
     - vss
   * - Mloaddioden
     - load_diode
     - firstn
     - firstn
     - vss
     - vss
   * - Msourcep
     - source
     - outp
     - cmfb
     - vdd
     - vdd
   * - Msourcen
     - source
     - outn
     - cmfb
     - vdd
     - vdd
   * - Mdriverp
     - driver
     - outp
     - firstp
     - vss
     - vss
   * - Mdrivern
     - driver
     - outn
     - firstn
     - vss
     - vss
   * - Mbiasn
     - bias_n
     - ibias
     - ibias
     - vss
     - vss
   * - Mmirrorpn
     - bias_n
     - vbp
     - ibias
     - vss
     - vss
   * - Mbiasp
     - bias_p
     - vbp
     - vbp
     - vdd
     - vdd
   * - Mreplicasource
     - replica_source
     - cmref
     - cmref
     - vdd
     - vdd
   * - Mreplicadriverp
     - replica_driver
     - cmref
     - firstp
     - vss
     - vss
   * - Mreplicadrivern
     - replica_driver
     - cmref
     - firstn
     - vss
     - vss

The common-mode feedback of both topologies is below. Each switch is a transmission gate of the switch parts,
whose NMOS gate is the phase and PMOS gate its complement.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - element
     - first terminal
     - second terminal
   * - Csensep, Csensen
     - cmfb (top plate)
     - outp, outn (bottom plate)
   * - Choldp, Choldn
     - holdtopp, holdtopn (top plate)
     - holdbotp, holdbotn (bottom plate)
   * - Mrefbotp, Mrefbotn (phi1)
     - holdbotp, holdbotn
     - vcm
   * - Mreftopp, Mreftopn (phi1)
     - holdtopp, holdtopn
     - cmref
   * - Msetbotp, Msetbotn (phi2)
     - holdbotp, holdbotn
     - outp, outn
   * - Msettopp, Msettopn (phi2)
     - holdtopp, holdtopn
     - cmfb

The split of each two-stage load is below, from design/<kit>/sizing.json. The safe ratio is the one at which the
first stage's conductance reaches zero with each half's current moved by 4 sigma of their mismatch (the step) at
the corner named, and the gain is the engine's DC gain at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 16 10 10 12 12 10 10

   * - cell
     - cross / diode fingers
     - r
     - safe r
     - corner
     - sigma(VT) (mV)
     - step (%)
     - gain
   * - sky130 nave_ota2_adder
     - 1 / 2 of 0.84/1 um
     - 0.500
     - 0.619
     - ff_cold
     - 3.17
     - 24.2
     - 335
   * - SG13G2 nave_ota2_accumulator
     - 2 / 3 of 0.41/2 um
     - 0.667
     - 0.718
     - ff_cold
     - 2.78
     - 19.4
     - 115
   * - SG13G2 nave_ota2_adder
     - 3 / 4 of 0.39/2 um
     - 0.750
     - 0.759
     - ff_cold
     - 2.38
     - 16.7
     - 166

tests/test_cross_load.py applies the 4-sigma step to the loop bench of each cell as a width change, the cross
halves wider and the diode halves narrower, and holds the loop phase at 300 Hz within 30 degrees of its unskewed
value. The figures of the last run (``pytest -s tests/test_cross_load.py``) are below, in degrees.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - cell
     - ss_hot
     - ss_hot skewed
     - ff_cold
     - ff_cold skewed
   * - sky130 nave_ota2_adder
     - 3.76
     - 1.78
     - 3.63
     - 2.80
   * - SG13G2 nave_ota2_accumulator
     - 1.38
     - -0.79
     - 1.85
     - 1.80
   * - SG13G2 nave_ota2_adder
     - 1.12
     - -4.32
     - 1.35
     - -0.05

With equal halves the same skews had turned the phase to between -175 and -178 degrees.

The SG13G2 accumulator is a two-stage amplifier because its folded cascode leaves its sink under VDsat plus the
headroom and, in the topology study at the kit's common modes, misses sfdr (sizing.md section 6.2). Three attempts
at the folded cascode were sized by ``python3 tools/folded_cascode_attempts.py --kit ihp-sg13g2``, each with the
accumulators held to the folded cascode and the rest of the engine unchanged. Their figures are below; the supply is
the block's at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 26 18 12 12 32

   * - attempt
     - supply (uA)
     - passband_lo (dB)
     - sfdr (dB)
     - headroom
   * - engine's inversion levels
     - 218.3 / 205.6 / 236.6
     - -0.201
     - 60.2
     - sink 0.118 V against VDsat 0.142 V at ss_cold
   * - every class other than the pair up to gm/ID 22
     - 218.2 / 205.6 / 236.3
     - -0.190
     - 61.6
     - sink 0.143 V against VDsat 0.162 V at ss_cold
   * - cascodes 1 um long
     - 217.8 / 205.3 / 235.8
     - -0.180
     - 61.3
     - sink 0.132 V against VDsat 0.141 V at ss_cold

Every attempt meets the binding rows that the engine predicts, but in every attempt the sink stays under VDsat at
ss_cold, where the sizing holds VDsat plus 50 mV, and the PMOS source stays 257 mV or more short of its saturation
edge plus the headroom at ff_cold, so the folded cascode stays open (signoff/pending case:folded-cascode-sg13g2).
The two-stage accumulators draw 50.8 uA each against 63.5 uA for the folded cascode.

3.1 Bias tracking
-----------------

The engine solves each drawn cell's bias network from the kit tables at every sign-off corner
(src/nave_sizer/bias.py), with the currents that its mirrors carry at their own drain voltages, and records every
placed net and every saturated device's VDS, VDsat and saturation edge at both output peaks in sizing.json
(amplifier_cells.<cell>.operating). The folded cascode's inversion levels and the common mode are chosen on the
same solved nodes (doc/method.rst, section 8.2). How each bias voltage of the cells follows process and
temperature is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - net
     - set by
     - follows
   * - ibias
     - the input diode Mbiasn at the bias current
     - the NMOS threshold and mobility of the corner, at a fixed current
   * - vbp
     - the PMOS diode Mbiasp at the mirrored bias current (cascoded by Mbiascascodep in the folded cascode)
     - the PMOS threshold and mobility, so that the tail, the sources and the references carry their finger
       ratio of the bias current at every corner
   * - vcn, replican
     - the replica Mcascoden at the NMOS cascode's current density, on the string Mtrioden of NMOS devices whose
       gates are on vcn
     - the replica's VGS follows the cascode's, because both carry one density at one VSB, so the fold node sits
       on the replica's source. The string's drop is a triode drop, which rises as the mobility falls with
       temperature, so the fold node sits higher at ss_hot than at ff_cold
   * - vcp, replicap
     - the replica Mcascodep at the PMOS cascode's density, on the string Mtriodep of PMOS devices whose gates
       are on vcp
     - the same for the upper node, measured down from the supply
   * - cmfb, cmref
     - the common-mode feedback, which sets the sinks (folded cascode) or output sources (two-stage) where the
       output common mode sits at vcm, and the replica that gives that gate voltage
     - the sink or source VGS at its current density, and vcm, which is a fraction of the supply
   * - tail
     - the input common mode and the pair's VSG at half the tail current
     - the summing level, 0.10 of the supply on sky130 and 0.20 on SG13G2, and the PMOS threshold
   * - firstp, firstn
     - the diode half of the two-stage load at half the tail current
     - the NMOS threshold, so that the drivers carry their finger ratio of the load current

The string of each replica is drawn at the longest table length, and its width per ampere is chosen in the
sizing on the nodes that it gives at every sized corner. The choice keeps the greatest least VDS - VDsat up to
25 mV over the headroom, the distance to which the bench is held to the engine, and within that the greatest
least margin over VDsat and the saturation edge (bias.choose_replica). Each string device is drawn at least as
wide as the kit table's own device (2 um), in series where the chosen width per ampere asks for a narrower one,
because the kits' models are binned by width. A string of 1.11 um devices read 7 % more current than the table
gives, which put vcp and the upper node 26 mV off the engine; at 2.22 um the same replica is within 4 mV.

The engine's solved nets and least margins stand beside the operating-point bench's in design/<kit>/sizing.md
section 11, and the bench's distances from the engine are the ota_op rows node_error_mv, saturation_error_mv and
edge_error_mv (sections 5 and 6). In the kept run every placed net of the sky130 cells and of the SG13G2 adder is
within 21.6 mV of the engine, and the SG13G2 accumulator's vbp, cmfb and cmref read 31 to 33 mV high at ff_cold.
Its bias diode and sources are drawn in 0.30 um fingers, the layout's least, far from the table's device.

3.2 Saturation-edge goals
-------------------------

The sizing holds VDS - VDsat >= 50 mV for every device at every corner, and the goal VDS - V_E >= 50 mV, with V_E
the saturation edge of doc/method.rst section 8, is met by no amplifier of either kit. In an output stack the
devices share what the output peak leaves of the supply, and at ss_hot that is less than their edges plus 50 mV
each. The stacks of the engine's sizing at ss_hot are given in the table below, from ``python3
tools/edge_attempts.py --kit sky130`` and ``--kit ihp-sg13g2``.

.. list-table::
   :header-rows: 1
   :widths: 30 34 12 12 12

   * - amplifier
     - stack
     - output peaks (V)
     - room (V)
     - edges + 50 mV each (V)
   * - sky130 nave_ota_accumulator
     - PMOS source and cascode at the high peak
     - 0.591 / 0.997
     - 0.623
     - 0.778
   * - sky130 nave_ota_accumulator
     - NMOS cascode and sink at the low peak
     - 0.591 / 0.997
     - 0.591
     - 0.921
   * - sky130 nave_ota2_adder
     - driver at the low peak and source at the high peak
     - 0.388 / 1.200
     - 0.808
     - 0.945
   * - SG13G2 nave_ota2_accumulator
     - driver at the low peak and source at the high peak
     - 0.378 / 0.632
     - 0.826
     - 0.695
   * - SG13G2 nave_ota2_adder
     - driver at the low peak and source at the high peak
     - 0.251 / 0.759
     - 0.573
     - 0.625

A common-mode move only trades room between the two stacks of the folded cascode, which have 1.214 V together
against the 1.699 V that they need. The room of a two-stage stack is the supply less the peak-to-peak swing,
which no common mode changes. The SG13G2 accumulator's stack has room to spare, and its least figure is the input
pair's at ss_hot.

Three attempts were sized by the same tool. Each keeps the engine's topologies and changes the kit description in
memory before sizing. The first raises the top of every gm/ID range other than the pair's by two grid steps (to
20 for the other classes, 16 for the sky130 output sources and 18 for the SG13G2 driver), which lowers VDsat and
the edge. The second makes the current sources and output devices 2 um long (tail, sink, source and both cascodes
of the folded cascode, tail, load, driver and source of the two-stage amplifier). The third moves the path and
output common modes by +0.025 and by -0.025 of the supply before the engine adds its own move. The least VDS - V_E
over tt, ss_hot and ff_cold of each attempt is given in the table below with the device and corner that set it,
and the binding rows that the engine then predicts missed.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 18 12

   * - attempt (level)
     - sky130 accumulator (mV)
     - sky130 adder (mV)
     - SG13G2 accumulator (mV)
     - SG13G2 adder (mV)
     - rows missed
   * - engine (0.490, 0.4675)
     - -154.1 (source, ff_cold)
     - -66.0 (source, ss_hot)
     - 38.1 (pair, ss_hot)
     - 2.8 (source, ss_hot)
     - none
   * - 1, gm/ID tops up (0.4925, 0.445)
     - -69.2 (source, ff_cold)
     - -28.7 (source, ss_hot)
     - 41.1 (pair, ss_hot)
     - 27.2 (source, ss_hot)
     - area on sky130 (158119 um2)
   * - 2, 2 um devices (0.4375, 0.470)
     - -200.0 (source, ff_cold)
     - -11.2 (driver, ss_hot)
     - 38.2 (pair, ss_hot)
     - 3.1 (source, ss_hot)
     - area on sky130 (91472 um2)
   * - 3, +0.025 (0.490, 0.4675)
     - -154.1 (source, ff_cold)
     - -66.0 (source, ss_hot)
     - 38.1 (pair, ss_hot)
     - 2.8 (source, ss_hot)
     - none
   * - 3, -0.025 (0.4675, 0.4725)
     - -126.7 (sink, ff_cold)
     - -29.4 (source, ss_hot)
     - 18.8 (tail, ss_hot)
     - -14.9 (source, ss_hot)
     - passband_lo on SG13G2 (-0.266 dB)

No attempt meets the goal. The higher gm/ID tops come closest on every amplifier, but on sky130 they take the area
estimate to 158119 um2 against its 80000 um2 limit, so they trade a binding row for the goal. The 2 um devices lower
the sky130 accumulator's figure, because the PMOS source's edge rises with its length, and miss the area row as
well. From +0.025 the engine moves the level back to where it sizes alone. From -0.025 it chooses the inversion
levels at the lower level (sink 14 and NMOS cascode 16 on sky130) and ends at 0.4675, where the sky130 amplifiers
keep 27 and 37 mV more than the engine's own design, with no row missed, and SG13G2 misses passband_lo. The engine
chooses the inversion levels at the kit's common mode before it moves it, and choosing them again at the moved level
leaves sky130 at 0.490, so its own search does not reach that design (case:common-mode-after-inversion in
signoff/pending). Each missed edge goal stands in signoff/pending with its bench figure and this arithmetic.

4. Benches
==========

Each cell has four testbenches, drawn by the templates ``templates/xschem/ota_*.sch.j2`` into
``design/<kit>/xschem/tb_*.sch`` and netlisted by xschem into the ngspice decks ``design/<kit>/bench/*.spice``. The decks are the [[bench]] entries of
design/<kit>/ota_signoff.toml, which both decimator configurations include, and signoff runs them at tt, ss_hot
and ff_cold. The amplifier cells enter as their schematic netlists. On sky130 the switch cells, which have
layouts, enter as signoff's extraction of them. The feedback network of the loop, step and start-up benches is the role's
own. It holds the summing capacitor from the input to the other output through the cell nave_sw_feedback (or
nave_sw_adder_out), and the due copies as MIM capacitors with their sample, dump, clamp and charge switches drawn
from the sized switch cells. The switch and wiring capacitance that the engine estimates on each node is added as
an ideal capacitor.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - bench
     - what it does
   * - ota_loop
     - The dump configuration is frozen with its switches closed. A series source at each input injects the
       loop, and the loop gain is -(v(sump) - v(sumn)) / (v(inp) - v(inn)). The figures are the loop gain at
       300 Hz, the unity-gain frequency and the phase margin.
   * - ota_step
     - Twelve output periods of zero input warm the circuit up. The copies then sample the role's largest step
       and dump it, and the last dump phase lasts ten slots. The settling error is the difference at the end of
       the normal slot from the end of the long one, over the output's own movement. The bench also gives the
       differential slew rate, the output common-mode error after the warm-up and at the slot end, and the
       mean supply current over the last warm-up period with the bias current. The slew rate is the steepest
       slope of the differential output from 30 ns into the slot, after the switches' own transient. The proof
       error is the same difference at the instant, counted from the middle of the dump clock's edge, where
       the engine's settling network leaves 10 % of the step at ss_hot (doc/method.rst, section 7.3), and
       signoff runs it at ss_hot alone.
   * - ota_op
     - Resistive feedback of 1 GOhm sets the outputs at mid-swing and at both peaks of the role's swing. The
       figures are the input pair's gm at mid-swing and, over every device that must stay saturated at both
       peaks, the least VDS - VDsat and the least VDS less the saturation edge. The switches and the triode
       bias devices are left out. The bench prints the voltage of every net that the engine places at
       mid-swing and each device's two margins at each peak, and its post script benches/post/op_nodes.py
       reads them against the engine's solved bias of the same corner in design/<kit>/sizing.json. Its figures
       are the largest error of a placed net (node_error_mv) and of a device's VDS - VDsat
       (saturation_error_mv) and VDS - edge (edge_error_mv). A net or margin that the engine gives and the
       bench did not print fails the run.
   * - ota_start
     - The same circuit starts with no operating point (ngspice uic). With start = 0 avdd and the bias supply
       ramp from zero over 1 us and every node starts discharged. With start = 1 or 2 the supply is up and the
       outputs start at vdd or at ground. The figure is the output common-mode error 12 output periods after
       the ramp. The bias current is an ideal source, so it flows from the start of the ramp.

The loop, step and operating-point benches hold the control node through a bench-only source that follows the
feedback's settled law, cmref + (v(outp) + v(outn)) / 2 - vcm. It is connected through 1 MOhm in the loop and
operating-point benches and 1 GOhm in the step bench, where the clocked feedback alone sets the node once the
circuit is warmed up. The loop bench runs with phi2 closed and phi1 open. At 125 C the open switches leak
enough to move the node through 1 GOhm, which put the output 100 mV low at ss_hot in an earlier operating-point
run. The start-up bench has no such source.

The saturation edge of a device is the VDS at which its gds is twice its gds at half the supply, at the same
VGS and VSB. The operating-point bench holds one replica finger of each saturated device, of the same model,
length and finger width, whose gate and bulk follow that device's VGS and VSB through behavioural sources. After
the operating point at each peak, a transient ramps every replica drain from 0 to just past half the supply in
steps of a five-hundredth of the supply. The edge is the last VDS where the replica's gds comes down through twice
its value at half the supply. The drains are ramped in a transient because a dc sweep of this bench falls back to
gmin stepping at every point. The bench echoes the device that sets the least margin with its VGS, VSB, VDS and
edge. If any edge is not found, the figure is not printed and ngspice reports the error, so that signoff voids the
run. The VDsat figure is kept beside it. The model's vdsat is not a saturation edge on PSP, which holds it near 145
to 155 mV at 125 C even in weak inversion.

The measurements themselves are checked against hand figures in tests/test_benches.py. A transconductor in place
of the SG13G2 accumulator cell gives the loop gain, crossing and phase margin of a single pole, the settling error
of a linear stage from the kick at the phase start, and the slew rate I / C of a current-limited one.
tests/test_op_edge.py runs the edge search on a cell of two devices in either order, and with a missing gds vector
or a failed measure. tests/test_proof.py holds the edge of the device that sets each accumulator's least margin at
tt within 10 mV of a dc sweep of that device alone, with all its fingers.

5. Goals
========

Each bench figure is a stretch [[spec]] row of the decimator configuration, so that signoff runs it at every
corner, and a [[goal]] holds the worst corner. The goals are listed below. Where a goal is not met it stands in
signoff/pending with its measured value.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - goal
   * - ota_loop loop_gain_db
     - at least the engine's least loop gain over the three corners, less 20 %
   * - ota_loop pm_deg
     - at least 60 degrees
   * - ota_step err_pct
     - at most the amplifier settling budget, 0.1 %
   * - ota_step proof_err_pct
     - within 20 % of the engine's error at the proof instant at ss_hot, that is from 8.33 to 12.5 %
   * - ota_step cm_error_mv, ota_start cm_error_mv
     - at most 10 mV
   * - ota_step idd_ua
     - at most the engine's largest supply estimate of the amplifier over the three corners, plus 20 %
   * - ota_op gm_us
     - at least the engine's least gm over the three corners, less 20 %
   * - ota_op headroom_min_mv
     - at least 50 mV
   * - ota_op headroom_edge_min_mv
     - at least the engine's headroom requirement, 50 mV
   * - ota_op node_error_mv, saturation_error_mv, edge_error_mv
     - at most 25 mV
   * - ota_loop ugf_mhz, ota_step slew_v_us
     - recorded beside the engine's figure, with no bound

6. Devices and results
======================

The tables below are generated by ``nave-sizer design`` into design/<kit>/ota_tables.rst. The bench figures in
them are those that ``make sim`` kept in results/<kit>/ota_benches.csv, and design/<kit>/sizing.md section 11
names the run. A settling error below the printed resolution, 1e-7 of the movement, reads 0.

6.1 SKY130
----------

.. include:: ../design/sky130/ota_tables.rst

6.2 SG13G2
----------

.. include:: ../design/ihp-sg13g2/ota_tables.rst
