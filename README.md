<!-- ====================================================================
      README.md  nave-sizer overview and commands
     ==================================================================== -->

# nave-sizer

## 1. Purpose

nave-sizer sizes multirate switched-capacitor FIR read-out chains from one source for the SKY130 and SG13G2
processes, and carries each size into schematics, layouts and sign-off. It is written for designers of
capacitive pressure and humidity front ends, whose sensor output is decimated by the central block nave_dec8, a
fully differential 8-tap FIR decimator by 2 with 2 MS/s in and 1 MS/s out.

The engine designs the coefficients with the capacitor quantisation in the loop, sizes the unit capacitor from
kT/C and the kit's density, and sizes every switch role between on-resistance and charge injection at its worst
corner, from ngspice tables of each kit's devices at every corner. It draws each copy's input switch one unit switch
for each unit of the copy and scales its clamps within their injection budget, so that every copy tracks a
continuous input alike, and predicts the stopband of a continuous input. It lays down the phase plan of nave_dec8
(doc/structure.rst), sizes each amplifier on a nodal model of its phase (its copies, switches, feedback and load)
with a headroom check at every corner, estimates the supply from the drawn cells at every corner, studies gain, settling and capacitor mismatch errors, and predicts every row of the specification
in the sizing report. The switch cells nave_sw_* and the amplifier cells nave_ota* are drawn from these sizes, and
each amplifier cell has its own testbenches, which signoff runs at the sign-off corners. The capacitor bank
nave_capbank and the block nave_dec8 are drawn from the same sizes and the phase plan, and the block's response
bench measures the passband and attenuation rows on its output at every sign-off corner and mismatch seed. Every row, cell, bench and
view that is not met or built yet stands in signoff/pending with its reason.

## 2. Set-up and use

The machine needs Python 3.11, xschem, Magic, netgen, KLayout, ngspice, both processes under `$PDK_ROOT`
(sky130A and ihp-sg13g2) and the `signoff` command. On a fresh machine the two commands below are the whole
set-up, because each target installs the package with its test tools the first time.

```
make design
make test
```

`make design` is the main job. It reads specs/decimator.toml, the kit descriptions in src/nave_sizer/kits/ and
the kit tables in src/nave_sizer/kits/tables/, and writes for both kits design/<kit>/sizing.json, the sizing
report design/<kit>/sizing.md, the xschem schematics and symbols in design/<kit>/xschem/, their netlists in
design/<kit>/netlist/, the amplifier testbench decks and the block's response deck in design/<kit>/bench/ with
their sign-off entries design/<kit>/ota_signoff.toml and design/<kit>/block_signoff.toml, and the datasheet tables
design/<kit>/ota_tables.rst. These files are generated
and committed, and each says in its first line which command made it.

Sizing alone (`make size`) runs no simulator. Each kit is sized in a process of its own, and the topologies of each
kit's amplifiers in processes of their own where the kit's share of the cores allows. The figures do not depend on
the number of processes. Most of the time goes to the choice of every amplifier's inversion levels for both
topologies, to the search for each amplifier's least current on its settling network, and to the folded cascode's
bias networks, which are solved from the tables at every corner and for every common mode tried. The times below are
three runs of `/usr/bin/time env PYTHONPATH=src python3 -m nave_sizer size --kit all` on this machine, with all of
its 8 cores and with 2 of them (`taskset -c 0,1`), as a benchmark. CPU is user plus system time.

| cores | run 1 | run 2 | run 3 |
|---|---|---|---|
| 8, wall | 14.29 s | 14.26 s | 14.52 s |
| 8, CPU | 33.8 s | 33.6 s | 34.4 s |
| 2, wall | 16.88 s | 16.89 s | 16.89 s |
| 2, CPU | 28.2 s | 28.3 s | 28.2 s |

`make test` is the test command. It remakes the design and the SKY130 layouts from source, runs pytest with its
cases spread over the cores (pytest-xdist), and then runs `signoff run` on every configuration in signoff/. One of
the tests compares the remade design with the committed one, so a stale generated file fails.

`make sim` runs the amplifier testbenches and keeps their figures in results/<kit>/ota_benches.csv, with the
digest of the cell netlists, decks and sign-off entries that were simulated. A test compares that digest with the
committed files', so after any change that reaches a netlist or a deck `make sim` must be run again and its files
committed. Section 11 of each sizing report sets these figures beside the engine's.

The response bench of nave_dec8 is run on the schematic by
`signoff sim signoff/decimator_sky130.toml response --schematic` (and the same for sg13g2), which prints each
row's worst corner and seed. Its post script benches/post/response.py reads the taps from the output record, and
the stopband gain of the continuous tones that follow the taps' input, and the attenuation rows take the lesser.
`python3 tools/response_impulse.py --kit sky130 --run RUN --folder FOLDER` reads the same taps a second way, from
impulses, taking the deck of a response run folder RUN; doc/benches.rst gives both.
`python3 tools/folded_cascode_attempts.py --kit ihp-sg13g2` sizes the attempts at a folded-cascode accumulator
that doc/ota.rst (section 3) records, with the accumulators held to that topology, and
`python3 tools/edge_attempts.py --kit sky130` (and ihp-sg13g2) sizes the attempts at the saturation-edge goals of
doc/ota.rst section 3.2.

The operating-point bench of each amplifier prints every net that the engine places and every device's margins,
and its post script benches/post/op_nodes.py holds them to the engine's solved bias of the same corner in
design/<kit>/sizing.json.

## 3. Targets

The Make targets are listed below.

| target | work |
|---|---|
| size | sizing records and reports of both kits |
| design | sizing records, reports, schematics and netlists of both kits |
| tables | kit tables of both kits by ngspice (22.2 s of wall time on 8 cores by `time make tables`); committed, remade only after a kit change |
| layout | SKY130 switch layouts into build/layout/sky130/ with Magic's device generators |
| sim | amplifier benches at tt, ss_hot and ff_cold by `signoff run --only spec,goals`; keeps their figures in results/<kit>/ota_benches.csv and remakes the reports |
| signoff | `signoff run` on each configuration, with its time |
| test | design, layout, pytest and signoff |
| clean | removes build/ |

## 4. Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository.
It alone judges a block. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending. The configurations are listed below.

| configuration | block | kit |
|---|---|---|
| signoff/decimator_sky130.toml | nave_dec8 and its cells | sky130 |
| signoff/decimator_sg13g2.toml | nave_dec8 and its cells | ihp-sg13g2 |
| signoff/chargeamp_sky130.toml | nave_cds | sky130 |
| signoff/chargeamp_sg13g2.toml | nave_cds | ihp-sg13g2 |

Each configuration includes its locked limits file, signoff/NAME.limits.toml. These are copies that are made by
command and never edited, and `signoff run` compares them with the locked originals.

## 5. Documents

The documents are in doc/. structure.rst gives the phase plan of nave_dec8 with its timing diagram and switch
positions, method.rst derives the relations that the engine uses, and ota.rst is the datasheet of the amplifier
cells with their benches. design_review.rst lists the findings on the plan with the test or run that covers each,
and benches.rst states the rules that every bench follows and gives the response bench's method, figures and time.
