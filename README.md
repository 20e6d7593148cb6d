# midtank

midtank sizes a fully differential switched-capacitor resonator for the loop filter of a bandpass delta-sigma modulator on SKY130 1.8 V devices, draws it in Magic and signs it off. The first block is the 5 MHz resonator clocked at 20 MHz. The project holds every cell of that block and the resonator top cell that joins them, each drawn by the project's own Magic layout writer and passing DRC and LVS in `signoff run`: the folded-cascode OTA and its bias cell (OTA design note), the transmission-gate switches, the non-overlapping clock generator, the capacitor array and the top cell (resonator note). `midtank size` sizes the capacitors, the common-mode capacitors and the switches from the design equations and the gm/ID tables (design equations note). signoff extracts the top cell with wire resistance and runs the ring, settle and supply benches on it at tt, ss_hot and ff_cold; after extraction the resonator does not yet meet its f0, Q, settling and area rows (resonator note, Results after extraction, and signoff/pending). From Python, `midtank.size(midtank.Spec(fs=20e6, f0=5e6, q_min=20)).netlist()` returns the same top-cell netlist that `midtank build` writes.

## Set-up

The main job writes the netlists and the layouts of the sized design (views/if5m/design.toml) under build/if5m/ and sizes the 5 MHz resonator again from specs/if5m.toml into build/if5m/design.toml:

    make

The test command builds everything from source, runs the unit tests, prints the pending list, runs the sign-off, and then runs the tests in tests/report, which hold the predictions of `midtank size` against the figures of that sign-off run:

    make check

Both run in the project's virtual environment (.venv) when it exists, which .ci/run creates from PyPI before it calls `make check`. After `make`, the layouts alone are drawn again with `midtank layout`, and `midtank signoff` hands over to `signoff run signoff/resonator.toml`, whose last line is the verdict:

    .venv/bin/midtank layout && .venv/bin/midtank signoff

`make check` also runs the guard-ring check (`python -m midtank.checks.guard`) on every drawn cell with transistors.

Every resonator bench starts from the resonator at rest at its corner, held by .ic from the committed states in benches/startup/ (resonator note, Start-up state). After any change of the design or its layout they are written again with

    make startup

which runs the startup bench on the extracted resonator at each corner; a bench whose state is stale fails its start-up check.

The model predicts the extracted resonator from the parasitics of its layout: the wiring capacitance and wire resistance of every loop net and the diffusion of every transistor on it, which `midtank parasitics` reads from the netlist that signoff extracted and writes to views/if5m/parasitics.toml (design equations note, Drawn parasitics). `midtank size` and the report tests read that view. After a change of the layout and a `signoff run` it is written again with

    make parasitics

and the report tests fail a view that differs from the fresh extraction by more than 10% on any net.

The top cell's area comes from the floorplan before anything is routed: `midtank.floorplan.estimate(design)` gives the outer box and the area of each part from the cell sizes and the nets each channel carries, and the layout writer places from the same plan (resonator note, Area and parasitics). The unit tests hold it within 5% of the drawn box for the sized design and two other sizings, and the report tests within 5% of signoff's figure.

The OTA model and the switch sizing read gm/ID tables of the nfet and pfet, and of their low-threshold flavours that the switches use, at the five sizing corners. `make check` builds them first with ngspice under build/tables/sky130, one run per device and corner, and they are never committed. The tables are per um of width of a 5 um finger, so devices are drawn from 5 um fingers. A single finger of another width falls elsewhere in the width dependence of the SKY130 models. For example, the pfet gds per um of a 6 um finger differs from the table by up to 23%. `midtank model designs/hand.toml` prints the model's OTA figures at the five sizing corners.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Magic | layout, through its sky130 device generators |
| netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff`; the guard-ring check and the layout picture through its Python module (the klayout package) |
| ngspice | every bench |
| sky130A under `PDK_ROOT` | models, Magic technology and device generators |

A design is signed off only when the last line of `signoff run signoff/resonator.toml` is `SIGNOFF PASS`. Items not met yet are listed with their reasons in signoff/pending, which `make check` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/midtank/ | design files, netlist writer, Magic layout writer, command line |
| designs/ | hand design files (device sizes of the OTA and bias cell) |
| views/if5m/ | the sized design and its netlists, each generated and named in its first line; signoff's rebuilt check compares them with the ones just built |
| specs/ | specification files |
| benches/ | ngspice decks run by `signoff`, their post scripts, benches/corner_run.py, which starts each resonator bench from the state at rest of its corner, and those states in benches/startup/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest cases; tests/report reads the last sign-off run; tests/faults holds the planted faults that signoff applies to a copy; tests/cases holds inputs written here |
