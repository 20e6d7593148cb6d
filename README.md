# midtank

midtank sizes a fully differential switched-capacitor resonator for the loop filter of a bandpass delta-sigma modulator on SKY130 1.8 V devices, draws it in Magic and signs it off. The first block is the 5 MHz resonator clocked at 20 MHz. Today the project holds the two central cells of that block, the folded-cascode OTA and its bias cell, hand-sized in the OTA design note and drawn by the project's own Magic layout writer, together with the gm/ID tables and OTA model, the design equations of the resonator and a first sizing from them (design equations note).

## Set-up

The main job writes the netlists and the layouts of the default design (designs/hand.toml) and the first sizing of the 5 MHz resonator (specs/if5m.toml, written to build/if5m/design.toml) under build/:

    make

The test command builds everything from source, runs the unit tests, prints the pending list and runs the sign-off:

    make check

Both run in the project's virtual environment (.venv) when it exists, which .ci/run creates from PyPI before it calls `make check`.

The OTA model reads gm/ID tables of the nfet and pfet at the five sizing corners. `make check` builds them first with ngspice under build/tables/sky130, one run per device and corner, and they are never committed. The tables are per um of width of a 5 um finger, so devices are drawn from 5 um fingers. A single finger of another width falls elsewhere in the width dependence of the SKY130 models. For example, the pfet gds per um of a 6 um finger differs from the table by up to 23%. `midtank model designs/hand.toml` prints the model's OTA figures at the five sizing corners.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Magic | layout, through its sky130 device generators |
| netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff` |
| ngspice | every bench |
| sky130A under `PDK_ROOT` | models, Magic technology and device generators |

A design is signed off only when the last line of `signoff run signoff/resonator.toml` is `SIGNOFF PASS`. Items not met yet are listed with their reasons in signoff/pending, which `make check` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/midtank/ | design files, netlist writer, Magic layout writer, command line |
| designs/ | design files (device sizes) |
| benches/ | ngspice decks run by `signoff` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest cases |
