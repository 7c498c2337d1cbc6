<!-- ====================================================================
      README.md  nave-sizer overview and commands
     ==================================================================== -->

# nave-sizer

## 1. Purpose

nave-sizer sizes multirate switched-capacitor FIR read-out chains from one source for the SKY130 and SG13G2
processes, and carries each size into schematics, layouts and sign-off. It is written for designers of
capacitive pressure and humidity front ends, whose sensor output is decimated by the central block nave_dec8, a
fully differential 8-tap FIR decimator by 2 with 2 MS/s in and 1 MS/s out.

The first cell on the whole flow is the switch nave_sw, in its NMOS, PMOS and transmission-gate kinds. Its sizes
in specs/decimator.toml are provisional until the engine's switch sizing lands. Every row, cell, bench and view
that is not met or built yet stands in signoff/pending with its reason.

## 2. Set-up and use

The machine needs Python 3.11, xschem, Magic, netgen, KLayout, ngspice, both processes under `$PDK_ROOT`
(sky130A and ihp-sg13g2) and the `signoff` command. `.ci/run` installs what the project itself needs, so on a
fresh machine the commands below are enough.

```
python3 -m pip install -e '.[test]'
mkdir -p ~/.xschem
make design
make test
```

`make design` is the main job. It reads specs/decimator.toml and the kit descriptions in
src/nave_sizer/kits/, and writes design/<kit>/sizing.json, the xschem schematics in design/<kit>/xschem/ and
their netlists in design/<kit>/netlist/ for both kits. These files are generated and committed, and each says
in its first line which command made it.

`make test` is the test command. It remakes the design and the SKY130 layouts from source, runs pytest, and then
runs `signoff run` on every configuration in signoff/. One of the tests compares the remade design with the
committed one, so a stale generated file fails.

## 3. Targets

The Make targets are listed below.

| target | work |
|---|---|
| design | sizing record, schematics and netlists of both kits |
| layout | SKY130 switch layouts into build/layout/sky130/ with Magic's device generators |
| sim | benches; none is built yet, so the target fails |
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

The documents are in doc/. design_review.rst lists the findings on the plan with the test or run that covers
each, and benches.rst states the rules that every bench follows.
