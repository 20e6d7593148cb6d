# Resonator

The resonator is the two-integrator LDI loop of the midtank architecture (section The resonator), built from two of the OTAs of the OTA design note, one bias cell, the switches, the clock generator and the capacitor array. `midtank layout` draws every cell and the top cell `resonator` that joins them, and `signoff run` checks each with DRC and LVS and extracts the top cell with wire resistance. The sizes come from the sized design views/if5m/design.toml, which `midtank size specs/if5m.toml` writes (design equations note, section kT/C budget and the first sizing) and `midtank build` turns into netlists and layouts.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| CLK | input | 20 MHz clock, 50% duty |
| IBIAS | input | 10 uA reference current into the block |
| VCM | input | 0.9 V common-mode reference |
| INP, INN | input | differential resonator input |
| OUT1P, OUT1N | output | integrator 1 output, at most 150 fF to ground on each side |
| OUT2P, OUT2N | output | integrator 2 output, at most 150 fF to ground on each side |

The 150 fF is the input of a 17-level quantizer (sixteen comparators of about 10 fF). Every transistor-level bench of the resonator connects it, and the settling equation counts it in C_L.

## Top cell

`midtank build` writes the top cell `resonator` (build/if5m/netlist/resonator.spice, committed under views/if5m/netlist/) from the sized design, and `midtank.size(midtank.Spec(...)).netlist()` returns the same text from Python (tests/test_resonator.py). It holds only subcircuits: the bias cell, two OTAs, the clock generator, the capacitor array and 36 switches (`midtank.resonator`). The P-side virtual ground drives the OTA's INN, which drives OUTP inverting. Integrator 2's negative output feeds integrator 1's positive feedback capacitor and the other way round, which closes the loop as negative feedback.

| Switch, each side | Kind | Phase | Joins |
|---|---|---|---|
| T1R | top | p1 | Cin and Cb top plates to VCMI |
| T1G | top | p2 | Cin and Cb top plates to VG1 |
| IN | input | p1d | INP to the Cin driven plate |
| DIN | vcm | p2d | Cin driven plate to VCM |
| FB | output | p1d | OUT2 of the other side to the Cb driven plate |
| DFB | vcm | p2d | Cb driven plate to VCM |
| T2R | top | p2 | Ca top plates to VCMI |
| T2G | top | p1 | Ca top plates to VG2 |
| A | output | p2d | OUT1 to the Ca driven plate |
| DA | vcm | p1d | Ca driven plate to VCM |
| R1T, R1B | cmfb | p1 | OTA 1's refresh capacitor to CM1 and OUT1 |
| R1V, R1M | cmfb | p2 | OTA 1's refresh capacitor to VBN and VCM |
| R2T, R2B | cmfb | p2 | OTA 2's refresh capacitor to CM2 and OUT2 |
| R2V, R2M | cmfb | p1 | OTA 2's refresh capacitor to VBN and VCM |

The common-mode reference of each refresh capacitor is VBN, the gate line of the tails (the IBIAS node), at which the sinks carry their share; tests/test_resonator.py holds every phase line's switches equal to the loads the clock generator was sized for (`clkgen.LOADS`). The bias cell holds a 2 pF MOS capacitor on VCMI (12 fingers of 5 um by 4 um, section Charge injection).

## Layout

`midtank layout` draws the top cell with `midtank.top`, which places the cells and routes them, and Magic, which reads the cells' own views as subcells, counts the DRC errors of the whole cell in its full rules and writes the GDS (build/if5m/layout/resonator.tcl is the script).

![Resonator layout](resonator_layout.png)

The picture is written by KLayout from the GDS with `python -m midtank.picture build/if5m/layout/resonator.gds doc/resonator_layout.png`.

- **Floorplan.** `midtank.floorplan` places the rows from the drawn size of each cell, and `midtank.top` places from it and routes the two channels. From the bottom: the capacitor array, with OTA 1 on its left and OTA 2 on its right as mirror images; the signal channel; one row of the 36 switches, integrator 1's on the left and integrator 2's on the right, each group with its top-plate switches at the outer end; the clock channel; the clock generator and the bias cell on the top edge. Each OTA is flipped so that its input tracks lie above its output tracks, and the bias cell sits over the gap between the two switch groups, where its lines drop to the signal channel.
- **Routing.** Every net runs on one met4 track a channel half, and every pin reaches its track on a met3 column (a via2 onto the pin's met2 track, a via3 onto the track). Pins below a channel use the tracks of its lower half and pins above it those of its upper half, so columns from below and from above never meet, and a net with tracks in both halves is joined by a column in a gap between two switches. Nets that keep clear of each other share a track. The array's met4 trunks rise 1.4 um before they turn to met3, clear of the MIM plates. A switch's short pin tracks are drawn on across the cell, and the switches' supply ties join on two met2 rails.
- **Shields.** In the signal channel the virtual grounds, the top-plate nets and the other lines are separate groups with a VSS track between each. The clock channel's eight lines lie between two VSS tracks, above the switch row, and no virtual-ground wire reaches it.
- **Outputs and virtual grounds.** No wire of an OTA output runs beside or over a virtual ground of its own integrator: their columns keep 4 um apart, integrator 2's virtual grounds run above the output lines in the lower half, where the array's output trunks end, and the junctions are placed for the fewest crossings of the two nets, one or two columns across a track for each pair (tests/test_top.py).
- **Supplies.** VDD and VSS straps of 1.6 um, on met5 up both sides and met4 along the top and bottom, VSS inside; every supply and shield track ends on its strap through a via4. Every port is labelled in the top cell, the signals on their met4 tracks and the supplies on met5.

### Area and parasitics

The cell is 216.3 um by 250.7 um, 54,220 um2 (signoff's resonator.area_um2), against the area row's 30,000 um2, which it misses; the first layout was 215.6 um by 244.3 um, 52,679 um2. The array grew by 5.8 um with its shields (section Capacitor array). Area of each part, from the plan of `midtank.top` for views/if5m/design.toml:

| Part | um2 |
|---|---|
| capacitor array | 11,619 |
| clock generator | 3,948 |
| OTAs, two | 2,551 |
| switches, 36 | 2,348 |
| bias cell | 1,734 |
| cells in all | 22,200 |
| supply ring (5.8 um a side) | 5,282 |
| channels, and the space beside the OTAs and the bias cell | 26,737 |
| total | 54,220 |

The row is out of reach with these cells in any floorplan. With the ring, a square cell of 30,000 um2 has a core of 161.6 um a side, 26,100 um2, so the cells would have to fill 85% of it. A placement with no routing space at all, the array with the two OTAs and three rows of twelve switches beside it and the clock generator and bias cell above, already needs about 164.7 um by 169.5 um of core, 31,900 um2 with the ring. The design target of 15,000 um2 is less than the cells alone. The area row needs smaller cells first: the array is 5.5 times the area of its plates (2,125 um2 for 100 sub-units of 4.61 um), most of it in its routing channels and trunks, and the clock generator takes 3,948 um2.

Tried and left: the clock generator's pins lie 26 um up in it, so it can sit on the switch row with the clock channel's tracks, clocks and supplies only, over its lower part. That cell was 51,283 um2 and clean in DRC and LVS, but the settle deck, at reltol 1e-5, found no operating point on its extracted netlist, and neither did it with the clock generator sunk over the channel's upper half only (52,392 um2); without the sink the same deck starts (one-off runs of the settle deck's first 20 ns, with and without the start-up state, on each extraction). Raising every resistor under 1 Ohm to 1 Ohm let the operating point through, but the transient then crawled (12 CPU minutes without reaching 20 ns). We did not find the cause in the extraction.

**Area model.** `midtank.floorplan.estimate` gives the top cell's outer box from the cell sizes and the nets each channel carries, before anything is routed: the same plan, with each channel's tracks packed from the reach of the pins alone and each junction taken at the middle of its net's reach, with no column placed. tests/test_floorplan.py holds it within 5% of the plan for the sized design and for two sizings with the unit capacitor 30% smaller and larger (tests/cases/unit_small.toml and unit_large.toml, written by tests/cases/unit_sizings.py), and within 5% of the GDS box that `midtank build` draws for those two; tests/report/test_area.py holds it within 5% of signoff's figure. Figures of those tests at this layout:

| Design | Model (um2) | Drawn (um2) | Model against drawn |
|---|---|---|---|
| sized, unit 183.3 fF | 54,912 | 54,220 | +1.28% |
| unit 128.3 fF (30% smaller) | 52,232 | 51,281 | +1.85% |
| unit 238.3 fF (30% larger) | 57,437 | 57,014 | +0.74% |

The model reads high because the router's lanes share more than the pins' reach alone shows.

**Wiring of the virtual grounds.** From views/if5m/parasitics.toml (`midtank parasitics` on the netlist that signoff extracted from this layout), in fF: each net's extracted capacitance outside the device models, which holds the 9.3 fF of the top plates' met4 over their own sub-units' bottom plates and the OTA's own wiring on its input, against that of the first layout:

| Net | This layout | First layout | Of it, to the same net of the other side: this layout, first layout |
|---|---|---|---|
| VG1P | 101.8 | 103.7 | 7.4, 27.6 |
| VG1N | 102.2 | 104.6 | 7.4, 27.6 |
| VG2P | 125.1 | 136.1 | 18.6, 46.6 |
| VG2N | 129.6 | 136.7 | 18.6, 46.6 |

The 40 fF of the architecture's compact floorplan is not reached: the virtual grounds still run the array's trunks (96 um for VG1, 72 um for VG2) and a signal channel 216 um wide. What this layout mends is the coupling between the two sides of each loop net, which counts twice in the differential half circuit: summed over the loop nets of the other side, it fell from 33 fF to 53 fF to 8.9 fF on VG1, from 62 fF to 67 fF to 20 fF to 21 fF on VG2, and from 54 fF to 66 fF to 3 fF to 25 fF on the top plates. The driven plates of Cb and the outputs of integrator 2 keep 29 fF to 39 fF, most of it between nets that carry the same signal through the cross-coupled feedback switches.

The parasitic capacitance across each integrating capacitor is read from the netlist that signoff extracts with wire resistance, with the pieces of each net summed (`python -m midtank.parasitics build/signoff/resonator/netlists/resonator.spice`; tests/report/test_parasitics.py holds the worst under 0.2%). It counts the coupling between the capacitor's two nets beyond the top plate's met4 over the bottom plate that every sub-unit carries alike (2.32 fF a sub-unit), and the coupling of the virtual ground to the other side's output. Figures from the netlist that a `signoff run` of this layout extracted (the run of section Compact floorplan), with those of the first layout from `.ci/run` on commit 1015084:

| Capacitor | Value (fF) | Across it (fF) | Share (%) | First layout (%) | Limit (%) |
|---|---|---|---|---|---|
| C1, P side | 190.6 | 0.101 | 0.053 | 0.052 | 0.2 |
| C1, N side | 190.6 | 0.203 | 0.107 | 0.137 | 0.2 |
| C2, P side | 190.6 | 0.174 | 0.091 | 0.090 | 0.2 |
| C2, N side | 190.7 | 0.229 | 0.120 | 0.117 | 0.2 |

The array alone, extracted as its own cell, gives under 0.003% for each. Most of what the top cell adds is one or two crossings of a column of one net with a track of the other, about 0.05 fF to 0.2 fF each. Earlier versions of the router, which ran the virtual-ground group below the outputs in both halves and placed the junctions without counting crossings, gave 0.22% to 0.32%.

## Switches

Every switch is a transmission gate of low-threshold devices, nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um (its least length), in whole 5 um fingers, with the body ties inside the cell. The nfet gate G takes the phase and the pfet gate GB its complement. A standard-threshold gate was tried first: near 1 V at ss -40 C one finger of each device has some 40 kOhm in the gm/ID tables, and sixteen fingers of each still miss the bound, while the low-threshold pair of one finger each has about 2 kOhm there (a one-off ngspice DC run of one finger of each device from 0.6 V to 1.2 V).

| Kind | Cell | Use | Node voltages | nfet + pfet fingers | Allowed (kOhm) |
|---|---|---|---|---|---|
| top | tgate_top | top plates to VCMI and to the virtual ground | VCMI, 1.27 V to 1.53 V | 1 + 3 | 0.622 |
| vcm | tgate_vcm | driven plates to VCM | 0.90 V | 2 + 1 | 0.622 |
| input | tgate_input | INP and INN into Cin | 0.70 V to 1.10 V | 3 + 4 | 0.622 |
| output | tgate_output | OUT1 into Ca, OUT2 into Cb | 0.70 V to 1.10 V | 3 + 4 | 0.622 |
| cmfb | tgate_cmfb | common-mode refresh capacitors | 0.64 V to 1.10 V | 1 + 1 | 16.5 (row held at 7.895) |

The allowed resistance is the bound that sizing held each kind to (design equations note). benches/tgate.sp puts 10 mV across each kind at nine node voltages over its range and prints the worst on-resistance and the values at both ends. The rows tgate_*_ron of signoff/resonator.toml hold each kind at or below its allowed value after extraction at tt, ss_hot and ff_cold, and tests/test_tgate.py holds those limits no looser than the sized design allows (the refresh row keeps step 4a's 7.895 kOhm, tighter than the 16.5 kOhm that the smaller refresh capacitors allow). Worst on-resistance in kOhm, extracted cells: tt, ss_hot and ff_cold from `signoff run signoff/resonator.toml` in `.ci/run` on commit ad518f4, ss -40 C and ff 85 C from `signoff sim signoff/resonator.toml tgate --corner CORNER --at temp=T` on the same commit:

| Kind | tt 27 C | ss_hot | ff_cold | ss -40 C | ff 85 C | Allowed |
|---|---|---|---|---|---|---|
| top | 0.439 | 0.544 | 0.340 | 0.472 | 0.419 | 0.622 |
| vcm | 0.287 | 0.416 | 0.190 | 0.426 | 0.234 | 0.622 |
| input, output | 0.369 | 0.469 | 0.280 | 0.572 | 0.260 | 0.622 |
| cmfb | 1.400 | 1.791 | 1.058 | 2.200 | 0.929 | 16.5 (row 7.895) |

The tables read 3% to 10% low against this bench at both ends of each range at tt (tests/test_tgate.py holds them within 20%), so sizing keeps each kind's table figure within 90% of its bound. Without that margin the input and output switches came out at two nfet and three pfet fingers, which read 0.754 kOhm in the tables and 0.772 kOhm in the bench at ss -40 C, over their bound.

## Capacitor array

`capbank` holds every capacitor of both integrators and both sides and the common-mode capacitors in one array of equal cap_mim_m3_1 sub-units, 4.61 um square (46.0 fF by the generator's 2 fF/um2 and 0.19 fF/um, 45.3 fF in the kit's model), four to a unit of 183.3 fF. Step 4a drew two sub-units of 6.59 um to a unit; the mended settling equation asked for four, so that the common-mode capacitors could halve (design equations note, Settling). One closed ring of dummies, both plates on VSS, surrounds it. The top plate of every capacitor faces the high-impedance side.

| Capacitor | Sub-units a side | Top plate | Bottom plate |
|---|---|---|---|
| C1 | 4 | VG1 | OUT1 |
| Cin | 4 | TOP1 | DIN |
| Cb | 4 | TOP1 (with Cin) | DFB |
| C2 | 4 | VG2 | OUT2 |
| Ca | 8 | TOP2 | DA |
| Cs1, Cs2 (sense) | 2 | CM1, CM2 | OUT1, OUT2 |
| Cr1, Cr2 (refresh) | 2 | RT1, RT2 | RB1, RB2 |

The writer draws the array from the placement map in the sized design. `midtank.capbank.check` refuses a map in which any sub-unit lacks a partner of the same capacitor and side at its point reflection through the centre, in which the P and N copies do not mirror about the vertical centre line, or whose dummy ring is not closed; `capbank.write_layout` runs it before drawing. The test is exact, not a centroid tolerance (tests/test_capbank.py moves one of eight sub-units of Ca by one pitch). The routing channels between rows alternate between bottom-plate nets on metal4 and top-plate nets on metal3, with a VSS guard track beside each row, so no OTA output runs beside or over a virtual-ground net. In each channel the P nets' tracks come first, then a VSS shield track across the whole array, then the common-mode and N nets' tracks, so no P track runs beside an N track. The trunks at the array's sides are grouped the same way, the P nets' trunks, a VSS shield trunk, then the N and common-mode nets', and each net's trunk ends at its deepest track; the shields join the VSS guards of every channel. In the first layout P and N lay side by side, and the two sides of a virtual ground, top plate or output coupled by 27 fF to 47 fF, which counts twice in the differential half circuit (section Prediction after extraction). The array is 95.6 um by 121.6 um, 11,616 um2 in signoff's LVS, against 94.3 um by 115.8 um before the shields. With step 4a's 6.59 um sub-units Magic's extraction counted 2.48 fF between the plates of every sub-unit beyond the kit's model, the same on every sub-unit, so ratios held while every capacitor read about 3% large; the 4.61 um sub-units have not been measured that way yet.

## Clock generator

`clkgen` makes the four phases and their complements from the 20 MHz CLK with 68 devices of nfet_01v8 and pfet_01v8, drawn by the layout writer in 3,887 um2.

- Each phase has an enable gate, a NOR of its own clock and the other phase's delayed line after a feedback delay, so a phase can only rise once the other phase's driven-plate switches have gone off. CLK reaches phase 1 through an inverter and phase 2 through an always-on transmission gate of the same delay.
- The enable drives the top-plate line P1 (or P2) and its complement through inverter drivers. The driven-plate line P1D is a NOR of the enable and the enable after an order delay, so P1D rises with P1 and falls later.
- Each delay is two inverters whose timing edge rises through a weak pfet at 0.35 um into a 24 fF MOS capacitor. A pfet-timed stage changes about 1.27 times from ff_cold to ss_hot against some 1.45 for minimum-length inverters, which leaves the active time within the half period at ss_hot while the non-overlap holds at ff_cold.
- The line drivers run at a fanout of four into the gate capacitance of their switches, from the finger counts of the sized design and a gate capacitance fitted to the gm/ID tables, plus an estimated 30 fF of routing a line.

| Phase pair | Switches it drives (both sides) |
|---|---|
| P1, P1B | 4 top (Cin and Cb top plates to VCMI, Ca top plates to VG2), 8 cmfb (OTA 1 refresh to its outputs, OTA 2 refresh to VCM and VBN) |
| P2, P2B | 4 top (Cin and Cb top plates to VG1, Ca top plates to VCMI), 8 cmfb (the other way round) |
| P1D, P1DB | 2 input, 2 output (OUT2 into Cb), 2 vcm (Ca driven plates) |
| P2D, P2DB | 4 vcm (Cin and Cb driven plates), 2 output (OUT1 into Ca) |

benches/clkgen.sp loads every line with the drawn switch cells of the table, then sweeps a replica of each switch kind at its node voltages against both its gate voltages (0.1 V steps, 5 mV across) and runs one period after half a period of start-up. The post script (`midtank.timing`) follows the conductance of every switch through the transient and takes every timing at the switches: open below 1% of the on-value, starting to open below 90%, fully on above 90%. Extracted cells:

| Corner | Non-overlap (ns) | Order (ns) | Active (ns) | Driven plate on after top plate (ns) | Supply (uA) |
|---|---|---|---|---|---|
| tt 27 C | 1.272 | 0.425 | 22.947 | | 98.7 |
| ss_hot | 1.423 | 0.475 | 22.701 | | 99.3 |
| ff_cold | 1.121 | 0.373 | 23.191 | | 97.7 |
| ss -40 C | 1.531 | 0.481 | 22.611 | 0.158 | 94.4 |
| ff 85 C | 1.065 | 0.366 | 23.215 | 0.103 | 108.5 |
| row | >= 1 | >= 0.3 | >= 22 | | <= 150 |

Figures of the sized design of step 4b (larger input and output switches than in step 4a): the row corners from `signoff run` in `.ci/run` on commit ad518f4, which does not print the lag, and the crossing corners from `signoff sim` on the same commit.

The active time row is the 22 ns that the settling equation takes. At ss_hot the non-overlap, the order, the switch edges and the lag of the driven plate took 2.33 ns of the 25 ns half period in step 4a. The worst non-overlap at ss_hot is an output switch at 1.1 V on P1D opening against a refresh switch at VBN on P2 closing.

The delays rely on the junction and wiring capacitance of the drawn cell: on the schematic netlist, which has no diffusion areas, the same bench gives a non-overlap of 0.72 ns to 0.92 ns and an order of 0.21 ns to 0.27 ns at the three row corners, under both rows. The rows are judged after extraction. The drawn top cell puts 70 fF to 122 fF of wiring on each line, against the 30 fF that the sizing and this bench take; with 120 fF a line the bench still meets every clock row at the three corners (section Results after extraction).

## Supply budget

| Part | Current (uA) | From |
|---|---|---|
| OTA 1 | 184 to 189 | OTA bench, extracted, five corners (OTA design note) |
| OTA 2 | 184 to 189 | the same |
| bias cell with IBIAS | 86 to 88 | OTA bench (bias_ua), extracted, five corners |
| clock generator with every switch gate | 94 to 109 | clkgen bench, extracted, five corners (section Clock generator) |
| total | 547 (ss -40 C) to 575 (ff 85 C) | sum at each corner |
| whole resonator, schematic | 509.8 (ss -40 C) to 527.7 (ss_hot) | supply bench (section Results on the schematic) |
| row | <= 800 | |

The rows on the parts leave the total within 638 uA even where each part sits at its own limit (two OTAs at 200 uA, the bias cell at 88 uA, the clock generator at 150 uA). The switches draw no static current. The schematic has no junction or wiring capacitance, so its clock generator draws about 60 uA against 94 to 109 uA extracted.

## Benches

Each bench is an ngspice deck in benches/ that instantiates `resonator`, feeds it from {vdd} with a 10 uA IBIAS from the same supply, a 0.9 V VCM and a 20 MHz CLK, and loads each side of OUT1 and OUT2 with 150 fF. CLK is high, and p1 active, from 12.5 ns to 37.5 ns of each period, so every whole period falls in p2, where integrator 2 holds, and every half period in p1, where integrator 1 holds. Every bench starts from the resonator at rest at its corner (section Start-up state) and gives its stimulus after two periods. signoff runs each deck through benches/corner_run.py, a [[bench]] with `command =`, which puts in the start-up state of the corner that signoff names, runs ngspice with one thread in signoff's run folder, prints the deck's `name = number` lines as signoff does for a plain deck, and then runs the post script. Counts are periods, never seconds.

- **ring** (benches/ring.sp, benches/ring_post.py): two periods at rest, one period of differential kick (100 mV, or 200 mV in the row f0_kick2), then both integrator outputs sampled once a period while each holds, integrator 1 from 175 ns and integrator 2 from 200 ns, ten samples of each (13 periods a run). `midtank.measure.recursion_fit` fits them as the two-state recursion x(n+1) = A x(n) + c; the pole pair of A gives ring.f0_error_pct and ring.q, and a ring that grows gives its f0 and a negative Q (design equations note, Ring fit). The deck runs at reltol = 1e-4 (at the default 1e-3, in one-off runs of an earlier form of the deck, the f0 error moved by 0.6 point between a largest time step of 0.2 ns and 0.05 ns) with a largest time step of 0.5 ns (below).

The ring deck's largest time step, one-off runs at tt on the extracted resonator of commit d276fe2, whose layout is the one drawn now: `ngspice -b run.sp` in copies of the run folder of `signoff sim signoff/resonator.toml ring --corner tt --samples 0` with only the `tran` line's largest step changed and `rusage all` added, on an eight-core machine: none, 1 ns, 0.1 ns and 0.05 ns at once, then 2 ns and 0.5 ns, each time beside one settle run. The CPU seconds vary from day to day; the iterations do not. Without a largest step ngspice takes up to 13 ns, a fiftieth of the transient, and steps across the phase edges.

| Largest step | f0 error (%) | Q | Newton iterations | Accepted time points | Transient CPU s |
|---|---|---|---|---|---|
| none | -0.678 | -725 | 16,695 | 3,187 | 125 |
| 2 ns | -0.825 | -619 | 17,020 | 3,296 | 127 |
| 1 ns | -0.863 | -564 | 17,648 | 3,527 | 136 |
| 0.5 ns (the deck) | -0.871 | -552 | 19,163 | 4,072 | 144 |
| 0.1 ns | -0.876 | -557 | 31,610 | 8,520 | 234 |
| 0.05 ns | -0.876 | -547 | 48,504 | 14,419 | 365 |

- Against the 0.05 ns run, 0.5 ns holds f0 within 0.005 point and Q within 0.9%, and 1 ns within 0.013 point and 3.1%, both inside the 0.02 point and 5% asked of the deck; 2 ns misses f0 by 0.05 point. We take 0.5 ns for the margin, at 15% more iterations than no limit. tests/test_decks.py fails a resonator deck whose transient names no largest step or one over 0.5 ns.
- All six runs had 4,931 equations and 105,355 fill-in non-zeroes: the step changes the number of solves, not their cost.
- **settle** (benches/settle.sp, benches/settle_post.py): inputs of +112.5 mV and -112.5 mV differential in periods 2 and 3 bring both outputs to -225 mV; the step of period 4 (+225 mV) moves integrator 1 by about +450 mV, and integrator 2 moves by a1 times that in the next p1. No output leaves +-225 mV, inside the 770 mV differential swing at which the PMOS cascodes leave saturation at ss 85 C. Three transients of the same stimulus, one after the other in one ngspice process: clocked (6 periods), with integrator 1's first integration phase held 250 ns (9.8 periods), and with integrator 2's held 250 ns (10.3 periods). The end of a phase is where the first of its top-plate lines leaves its rail by 5% of VDD; the start is the CLK edge that begins it. The post script prints int1_error_pct and int2_error_pct with each transfer, and fails when a transfer is under 20% of the step, under 400 mV, or leaves the swing (tests/test_post.py). The rows settle1_transfer and settle2_transfer print the transfers at every corner.
- **supply** (benches/supply.sp, benches/startup_post.py): zero input, the average supply current, IBIAS included, over the ten periods after the two at rest, at reltol = 1e-4 (section Start-up state).
- **margins** (benches/margins.sp, written by benches/margins_deck.py): zero input, |VDS| - |VDSAT| of every OTA and bias device at the end of each integration phase after the two periods at rest, at reltol = 1e-4 as the supply bench. It reads devices by their schematic names, so it runs with `--schematic` only, and no row uses it. The least margin is 133 mV at tt and 140 mV at ss_hot (xbias.xmp0; `signoff sim signoff/resonator.toml margins --corner tt,ss_hot --schematic --samples 0` on commit 4059014 with this deck).
- **startup** (benches/startup.sp): zero input for 24 periods from the state at rest, every held node written each half period, for `midtank startup`; no row uses it.

The settle deck runs at reltol = 1e-5, vntol = 10 nV and abstol = 10 fA, and writes its values with twelve digits. Its numerical floor was shown once in step 4b with the ideal-element stand-in tests/cases/ideal_resonator_cell.spice (gain-of-1e4 OTAs, 10 Ohm switches, phases from CLK): every clocked value equalled its held value to the seven digits that ngspice's measure keeps, 2e-8 V on a 450 mV transfer, so the floor is below 1e-5 %. That run was made with the eight-period deck of step 4b and was not repeated with the two-period deck.

The settle deck also gives every node 1 aF to ground (`.option cshunt=1e-18`). signoff's extraction of one layout is not the same from one run to the next: the five extractions of this layout made on this machine on one day have 11,857 to 11,861 resistors and 4,398 or 4,402 capacitors, and two of them compared card by card differ in the resistor networks of OTA 2's XP and YN nets and in the order of the cards. At the deck's tolerances the transient then depended on the order of the cards: in `.ci/run` on a clean clone of a61d9b3 on six cores the settle runs did not end within 30 minutes at any corner, and on another clone, pinned to two cores, they ended. One-off runs at tt in copies of the run folders (`ngspice -b`, the first 20 ns of the first transient; transient CPU s):

| Netlist | Without cshunt | With 1 aF |
|---|---|---|
| extraction of the signoff run of d8f41ba, as written | 15.7 s | 14.3 s |
| the same, resistor cards in reverse order | not ended in 120 s (990 Newton iterations for the first 0.5 ns, against 41) | 10.5 s |
| extraction of the six-core CI run | not ended in 240 s | 12.3 s |

- A stricter pivot (`.option pivrel=0.5`) also let every order run, but a whole settle run then took 802 s to 1,102 s of CPU. 1 TOhm from every node let the first 0.5 ns run, but would discharge the floating plates. Looser tolerances (reltol 1e-4, or the default vntol and abstol), `method=gear`, `itl4=100`, gmin of 1e-10 or 1e-15 and the Sparse solver did not let the reversed cards run.
- Whole settle runs at tt with 1 aF: integrator 1 0.72899% and integrator 2 0.41053% on the reversed cards of the d8f41ba extraction, against 0.72855% and 0.41039% without it as written (the signoff run), and 0.72897% and 0.41153% on the six-core extraction, against 0.72862% and 0.41141% there with the stricter pivot. So 1 aF moves the figures by at most 0.06% of themselves, and a change of extraction by 0.3%. The runs took 392 s to 403 s of CPU.
- The ring and supply decks run at reltol 1e-4 and the default vntol and abstol, and did not stall on any extraction seen; they keep no shunt.

### Start-up state

Every bench holds, with .ic during the operating point, the 29 nodes that the resonator leaves floating or that carry its state: both sides of OUT1 and OUT2, the virtual grounds, the top and driven plates, the common-mode sense and refresh plates, CM1, CM2 and VCMI. ngspice releases them at t = 0, in the p2 where every bench begins, and the clock generator starts from its own operating point with CLK low. Without the outputs held, the operating point left them where the open-loop OTA puts them (0.04 V at tt), and the eight periods of start-up of step 5 ended with a ring of 100 mV to 200 mV differential on both outputs, on which the kick and the settle step rode (design review R5b-2).

`midtank startup` writes the held values, one file a corner in benches/startup/ (generated, committed). It runs the startup bench on the extracted resonator at tt, ss_hot and ff_cold from the last state written, fits each node's samples at the last 16 whole periods with a constant and the pole pair of the ring that the two outputs show, and writes the constant. A plain mean of those samples would take part of a 6 mV ring for an offset (tests/test_startup.py). After extraction the layout's small asymmetries leave each output an offset at rest, 4.7 mV on OUT1 and 10.8 mV on OUT2 at tt, which a symmetric start turned into a ring of 10 mV. Run twice from the states of the first layout, the files changed by at most 0.044 mV the second time. `midtank startup --schematic` writes benches/startup/schematic/ the same way, which corner_run.py takes when the netlist is the schematic (the schematic keeps its cells as subcircuits). The states follow the design and its layout, so a change of either needs `make startup`; the start-up check below fails a bench whose state is stale. The tail_halved fault copy builds its own states for that reason.

Each bench writes, in startup.values, the change of every common-mode node (both outputs, both virtual grounds, CM1, CM2, VCMI) over its last start-up period, 50 ns to 100 ns, and of each differential output between two of its holds a period apart (benches/startup/check.sp), and its post script fails when a common-mode change passes 10 mV or, in the settle bench, a differential one passes 15 mV (`midtank.post`). Each limit keeps the settle figure within about 1% of itself, a fifth of the 5% allowed. One-off settle runs at tt on the extracted resonator, with held values moved from those at rest (`ngspice -b run.sp` in copies of signoff's run folder with an edited state file):

| Held values moved | Largest common-mode change (mV) | Largest differential change (mV) | settle1 moved (%) | settle2 moved (%) |
|---|---|---|---|---|
| none | 0.18 | 0.24 | | |
| outputs and CMFB nodes +3 mV | 0.69 | 0.56 | +0.01 | +0.04 |
| outputs and CMFB nodes +10 mV | 2.29 | 1.62 | +0.05 | +0.15 |
| outputs and CMFB nodes +30 mV | 6.95 | 4.92 | +0.19 | +0.61 |
| CM1 and CM2 +3 mV | 1.16 | 1.38 | +0.15 | +0.22 |
| VCMI, virtual grounds and top plates +10 mV | 4.10 | 1.38 | +0.31 | +0.41 |
| VCMI, virtual grounds and top plates +30 mV | 11.90 | 3.91 | +0.91 | +1.33 |
| outputs 5 mV differential | 0.17 | 19.0 | -1.33 | -0.94 |
| outputs 20 mV differential | 0.16 | 76.5 | -4.72 | -3.03 |

The ring and supply benches hold the common mode alone. Under mismatch each sample has its own offsets at rest, so it starts with a small ring of its own: in the 20 samples at tt of the CI run below the differential outputs changed by up to 49 mV over the last start-up period, and the common mode by up to 9.1 mV (VG2). The recursion fit takes any ring with its constant, and the supply current and the margins do not depend on the differential start, so a sample is not failed for its own ring. That ring still moves the figures a little, because the extracted resonator's f0 and Q depend on the amplitude (on the first layout f0 read -1.34% at a 100 mV kick and -1.58% at 200 mV, with the ring deck without a largest step). One-off ring runs at tt on the first layout, with the ring deck without a largest step and held values moved as above, show a sample's own ring of some 50 mV may move its f0 by a few hundredths of a point and its Q by about 10%:

| Held values moved | Largest common-mode change (mV) | Differential changes (mV) | f0 moved (point) | Q moved (%) |
|---|---|---|---|---|
| VCMI, virtual grounds and top plates +10 mV | 4.24 | 0.8, 1.3 | -0.010 | -4.1 |
| VCMI, virtual grounds and top plates +30 mV | 12.05 | 2.3, 3.9 | -0.011 | +0.7 |
| outputs and CMFB nodes +30 mV | 7.20 | 5.0, 4.9 | -0.000 | +3.6 |
| outputs 20 mV differential, both in phase | 0.32 | 59, 77 | -0.057 | +16 |
| outputs 20 mV differential, integrator 1 reversed | 0.24 | 20, 0.7 | -0.025 | -6.9 |

The supply bench ran at the default reltol of 1e-3 until this step. From the state at rest its common mode then moved by 5.0 mV (tt) and 5.5 mV (ss_hot) in the last start-up period on the schematic, against 0.02 mV and 0.2 mV at 1e-4, and its average current moved by 1 uA to 3 uA with the tolerance, so the bench now runs at 1e-4 (77 CPU s a run on the extracted resonator at tt, against about 50).

The start-up against the eight periods of step 5, one-off runs of the decks of commit ab15eef and of this step at tt and ss_hot (`signoff sim` with a configuration that names the earlier decks; supply at reltol 1e-4 in both):

| Figure | Netlist | Corner | Eight periods, step 5 | Two periods at rest | Difference |
|---|---|---|---|---|---|
| f0 error (%) | schematic | tt | 0.4942 | 0.4960 | +0.002 point |
| f0 error (%) | schematic | ss_hot | 0.2140 | 0.2078 | -0.006 point |
| Q | schematic | tt | 322.0 | 302.9 | -5.9% |
| Q | schematic | ss_hot | 354.4 | 327.8 | -7.5% |
| supply (uA) | schematic | tt | 521.84 | 521.66 | -0.18 |
| supply (uA) | schematic | ss_hot | 524.92 | 524.67 | -0.25 |
| settle1, settle2 (%) | schematic | tt | 0.03417, 0.02296 | 0.03422, 0.02294 | +0.15%, -0.1% |
| settle1, settle2 (%) | schematic | ss_hot | 0.03850, 0.01355 | 0.03872, 0.01351 | +0.57%, -0.3% |
| f0 error (%) | extracted | tt | -1.4755 | -1.3425 | +0.133 point |
| f0 error (%) | extracted | ss_hot | -3.3926 | -2.7528 | +0.640 point |
| Q | extracted | tt | -426.1 | -498.6 | +17% |
| Q | extracted | ss_hot | -113.4 | -144.7 | +28% |
| supply (uA) | extracted | tt | 569.13 | 569.43 | +0.30 |
| supply (uA) | extracted | ss_hot | 574.78 | 573.40 | -1.38 |
| settle1, settle2 (%) | extracted | tt | no figure (212 mV transfer) | 1.2854, 0.6883 | |

- On the schematic the f0 error, the supply current and the settle values agree within the 0.02 point, 1 uA and 5% asked for. Q does not: it reads 6% and 7.5% lower. The ring fit changed with the start-up (section Ring fit below), and on the same window the two fits agree within 1%, so the rest of the difference is the start: the resonator at rest gives the kick a ring of its own, where the eight periods left it a start-up ring of their own.
- After extraction the figures differ by more than the bands. The eight periods left a ring of 100 mV to 200 mV growing on both outputs (at tt, a one-off 20-period run from the old start), so the kick's ring rode on one two to four times as large. The extracted resonator's f0 depends on the ring's amplitude (0.24 point between the 100 mV and 200 mV kicks), so those figures are the old start-up's and not the kick's. The settle bench now gives a figure where the old start-up's ring left integrator 1 a 212 mV transfer. These comparisons are listed misses of this step in the closing note of the change, not a band the benches are held to.

### Ring fit, short form and long form

The short form needs ten sampled periods where the long form of the architecture needs 120. One-off runs of the ring deck at tt without a largest step, on the first layout, with the transient made longer, fitted both ways (the long form on integrator 2, `midtank.post.ring_long`):

| Netlist | Periods | Short form, first 10 | Long form, all | Long form, first 14 | Recursion, all |
|---|---|---|---|---|---|
| extracted | 40 | -1.3415%, Q -504.9 | -1.3571%, Q -564.6 | -1.3421%, Q -511.2 | -1.3550%, Q -548.1 |
| schematic | 120 | 0.4960%, Q 303.0 | 0.5111%, Q 287.0 | 0.4983%, Q 305.7 | 0.5091%, Q 292.7 |

The f0 errors agree within 0.02 point (0.016 and 0.015). Q does not agree within 5% (10.6% after extraction, 5.5% on the schematic): on the same ten to fourteen samples the two forms agree within 1.2% of Q, and both give the long form's Q on the whole record, so Q changes with the ring's amplitude as it grows or decays over 40 or 120 periods. The short form reads the kick's ring where it is largest. tests/test_measure.py holds the two forms within 0.1% on a synthetic ring.

## Bench times and CI time

This step cut the simulated periods without dropping a row, a corner, a sample or a fault: the ring runs 13 periods (two at rest, the kick, ten samples) where it ran 23, the settle deck's three transients 26.1 periods in all where they ran 44, and the supply bench 12 where it ran 18. The CPU time of each item in `.ci/run` on a clean clone of commit dcde8d2, pinned to two cores (`taskset -c 0,1`) with an empty HOME, from the stage times that `make` prints and the file times of signoff's run folders (each run had a core of its own in the spec check):

| Item | Runs | Periods a run | CPU s a period | CPU minutes | Architecture's budget |
|---|---|---|---|---|---|
| virtual environment, views, tables, size, unit tests | | | | 7.5 | 18 |
| signoff: DRC, LVS, extraction of every cell | | | | about 2 (66 s on two cores) | 6 |
| OTA, switch and clock generator benches | 9 | | | 0.6 | 4 |
| ring: 20 samples at tt, 3 corners, second kick | 24 | 13 | 3.3 | 19.4 | 26 |
| settle: 3 corners, 3 transients at reltol 1e-5 | 3 | 26.1 in all | 7.5 | 9.8 | 20 |
| supply: 3 corners | 3 | 12 | 5.4 | 3.3 | 3 |
| noise | | | | not built | 16 |
| faults: copies rebuilt and extracted, tail_halved's start-up states, their rows at 3 corners (ring) | 9 rows | 13 | | about 15 (the rest of the signoff stage) | 18 |
| report tests | | | | 0.2 | 5 |
| total, measured by `times` at the end of .ci/run | | | | 57.7 | 116 |

A ring run took 41 s to 59 s, with some 5 s of it loading the netlist, a settle run 194 s to 201 s and a supply run 60 s to 72 s. The ngspice runs of the spec check took 1,982 CPU s in all (33 minutes). The time limits of the resonator benches in signoff/resonator.toml (ring and supply 10 minutes, settle 20) are at least six times the slowest of these runs, so a machine three times slower keeps twice.

| `.ci/run`, clean clone, empty HOME | Cores | Total | Stages (s; CPU s where printed) |
|---|---|---|---|
| commit ab15eef, before this step | two (`taskset -c 6,7`) | 3,506 s (58.4 min) | virtual environment 24, views 23, guard 0, tables 126, size 59, unit tests 241, signoff 3,017 (spec 2,132, faults 883), report tests 16 |
| commit dcde8d2 | two (`taskset -c 0,1`) | 2,023 s (33.7 min), 57.7 CPU minutes | virtual environment 28, views 25 (25), guard 1 (0), tables 91 (179), size 42 (44), unit tests 178 (184), signoff 1,649 (2,993; spec 1,035, faults 614), report tests 9 (9) |
| commit 4059014 (notes and comments after dcde8d2) | eight, unpinned | 1,072 s (17.9 min), 66.9 CPU minutes | virtual environment 26, views 25 (24), guard 0 (0), tables 31 (213), size 51 (59), unit tests 219 (253), signoff 707 (3,419; spec 397, faults 309), report tests 13 (15) |
| commit cf62463, step 5b-2 (the loop model with the drawn parasitics) | two (`taskset -c 0,1`) | 1,347 s (22.5 min), 37.9 CPU minutes | virtual environment 15, views 15 (14), guard 0 (0), tables 64 (127), size 29 (31), unit tests 136 (143), signoff 1,081 (1,935; spec 666, faults 414), report tests 7 (7) |

The run on ab15eef shared the machine with other one-off runs on the other six cores, and so did the run on cf62463, whose total is 11 minutes under that of dcde8d2 with the same benches; we did not trace the difference. Unpinned, the same work took 66.9 CPU minutes against 57.7 on two cores; we did not trace the difference. Every run ended SIGNOFF OPEN, with every failing item on signoff/pending. The CI service took 5,528 s for commit ab15eef, so its cores are about 1.6 times slower than these, and the run of dcde8d2 would take about 54 minutes on two of them.

Step 5b-3 (the shielded layout) on this machine, whose cores ran the same extracted ring three times slower than in the runs above (section Compact floorplan):

| Run | Cores | Result | Total and stages (s; CPU s where printed) |
|---|---|---|---|
| `signoff run` in the working tree, before commit ab66a36 | eight | SIGNOFF OPEN | signoff 1,966 s wall, 153.6 CPU minutes; a ring run 164 s to 209 s, a settle run 484 s, a supply run about 250 s |
| `.ci/run`, clean clone of ab66a36 | two (`taskset -c 0,1`) | stopped after 53 minutes in the spec check, with 13 of the 24 ring runs done | virtual environment 16, views 14, tables 92 (181), size 34 (35), unit tests 215 (224) |
| `.ci/run`, clean clone of d456adf (second read), at the same time as the run above | six (`taskset -c 2-7`) | would have failed: the three settle runs, sharing the machine with the pinned run, passed signoff's 20-minute time limit, so the met rows settle1_transfer and settle2_transfer gave no value | virtual environment 16, views 16 (16), tables 37 (189), size 31 (40), unit tests 208 (244) |
| `.ci/run`, clean clone of ed06bc4, alone on the machine | eight, unpinned | green, SIGNOFF OPEN, 2,391 s, 176.8 CPU minutes | virtual environment 18, views 16 (16), guard 1 (0), tables 29 (201), size 33 (42), unit tests 227 (269), signoff 2,057 (10,122; spec 1,044, faults 1,012), report tests 11 (13); a ring run 174 s to 185 s, a settle run 463 s to 495 s, a supply run 240 s |
| `.ci/run`, clean clone of 1b4e8f5, alone on the machine | eight, unpinned | green, SIGNOFF OPEN, 2,232 s, 167.4 CPU minutes | virtual environment 16, views 13 (13), guard 0 (0), tables 28 (188), size 33 (43), unit tests 188 (226), signoff 1,944 (9,624; spec 1,048, faults 895), report tests 10 (13) |
| `.ci/run`, clean clone of 9c0f1f9, alone on the machine | eight, unpinned | red: the three settle runs passed the 20-minute time limit, so the met rows settle1_transfer and settle2_transfer gave no value (SIGNOFF FAIL); stopped in the faults check | virtual environment 17, views 15 (15), guard 1 (0), tables 29 (193), size 33 (42), unit tests 188 (226) |
| the CI service on 9c0f1f9 | its own | red after 3,076 s: the settle runs at all three corners passed the 20-minute time limit (SIGNOFF FAIL) | signoff 2,766 s, 8,958 CPU s; faults 1,001 s |
| `.ci/run`, clean clone of 7d8ef81 (settle limit 30 minutes, supply 15), alone on the machine | eight, unpinned | green, SIGNOFF OPEN, 2,466 s, 190.5 CPU minutes | virtual environment 23, views 19 (18), guard 1 (0), tables 36 (229), size 36 (46), unit tests 218 (258), signoff 2,123 (10,838; spec 1,164, faults 958), report tests 10 (13); a ring run 189 s to 232 s, a settle run 485 s to 529 s, a supply run 263 s to 271 s |
| `.ci/run`, clean clone of a61d9b3 (ring deck with its 0.5 ns step), empty HOME | two (`taskset -c 0,1`), with the run below on the other six | green, SIGNOFF OPEN, 5,499 s (91.6 min), 161.0 CPU minutes | virtual environment 17, views 14 (14), guard 0 (0), tables 96 (185), size 35 (37), unit tests 203 (211), signoff 5,127 (9,187; spec 3,392, faults 1,734), report tests 7 (8); a ring run 161 s to 212 s, a settle run 437 s to 471 s, a supply run 201 s to 235 s |
| `.ci/run`, clean clone of a61d9b3, empty HOME, at the same time | six (`taskset -c 2-7`) | red after 3,847 s: the settle runs did not end within 30 minutes at any corner, so the met rows settle1_transfer and settle2_transfer gave no value (SIGNOFF FAIL); its extraction put the cards in an order on which the settle deck stalls (section Benches) | virtual environment 17, views 15 (15), guard 1 (0), tables 38 (194), size 31 (40), unit tests 207 (241), signoff 3,538 (8,107) |

Run alone, the same settle deck took 484 s. The budget of 120 CPU minutes is not met on this machine today: the run of ed06bc4 took 176.8 CPU minutes, 168.7 of them in signoff. With the first layout's netlist a ring period cost as much the same day, so the layout did not move the budget. The CI service slowed as well: it passed commit e6f5da0 of step 5b-2 in 1,829 s, and on 9c0f1f9 its settle runs took more than 20 minutes, at least 2.4 times the 495 s of this machine.

**Time limits.** The limits of the resonator benches in signoff/resonator.toml are at least three times the slowest run of `signoff run signoff/resonator.toml` on commit d8f41ba, whose ring deck steps at most 0.5 ns (section Benches), on eight cores with one other ngspice run beside it for a while: ring 15 minutes (runs of 165 s to 226 s), settle 30 (498 s to 537 s) and supply 15 (213 s to 224 s). The limit only stops a run that hangs; no figure changes with it. The 60 minutes of CI stay the binding limit, and the CPU budget is still missed (signoff/pending, row midtank:ci_time).

A period of the extracted ring costs 3.3 CPU s here. A one-off run with `rusage` (the step 5 deck at tt, 23 periods) spent 77 s of its 98 s of transient in factoring the matrix and 20 s in loading the devices: 4,929 equations, with 108,000 non-zeroes of fill-in against 50,000 of the circuit. The supply networks make most of that fill-in and time. One-off runs of four ring periods at tt with the netlist edited:

| Netlist | Fill-in non-zeroes | Transient CPU s |
|---|---|---|
| as extracted | 108,237 | 15.2 |
| VDD and VSS each cut to a spanning tree of its resistors | 61,259 | 6.2 |
| VDD and VSS shorted | 32,613 | 6.3 |

So the cost lies in the loops of the supply networks: cut to trees, with every node of them kept, they cost no more than ideal supplies. Magic's resistance extraction draws a loop at every cut that joins two conductors of a net running side by side (in the OTA's tap rings, three nodes at each cut of the contact row, one each on the diffusion, the contact and the local interconnect), and signoff's reduction keeps the loops that join device terminals. Tried and left, with the layout of this step drawn again:

- Tap rings contacted by short two-cut contacts at most 10 um apart, on all four sides, where the rings had one contact along each side: the extracted resistors fell from 11,660 to 7,157 (VSS from 6,052 to 3,430), and to 5,568 with contacts on the channel side alone. But each bulk terminal then reaches its contact through up to 10 um of tap diffusion, kiloohms, and the settle deck, at reltol 1e-5, took its time step down: the first 30 ns of its first transient took 349 CPU s against 5.6 s. A guard ring with so few contacts is a poorer guard as well. The rings keep their contacts, and the resistor count its 11,660, over the 4,000 this step asked for. The compact floorplan of step 5b-3 draws the supplies again, and the runs above say it should cut the loops of the supply networks without raising the resistance from a bulk terminal to its tap.

## Charge injection

The first ring runs read f0 0.6% high at tt, against -0.15% predicted, and showed what moves it (one-off runs of the ring bench at tt with parts replaced by ideal ones):

- VCMI, a 10 kOhm node in the replica, fell by 70 mV at every phase edge, when the top plates of the sampling capacitors switched onto it. With ideal switches from the top plates to VCMI (and an ideal clock) the f0 error fell by about 1 point. We take the cause to be the split of each such switch's channel charge between VCMI and the top plate, which depends on the resistance of the driven-plate path and so follows the signal. A 2 pF capacitor on VCMI lowered the f0 error by 0.2 point (0.60% to 0.39%, the real clock generator, reltol 1e-4), and the bias cell now holds one.
- The remaining shift is 0.36 to 1.17 points above the model at the three corners; the model has no charge injection. It is largest at ff_cold, where the f0_corners row reads 1.010% against the 1% limit (unmet, on signoff/pending).
- The f0 at the two kick amplitudes differs by under 0.1 point at tt, so the driven plates open after the top plates (design review row 1).

## Results on the schematic

Figures of `signoff run signoff/resonator.toml` in `.ci/run` on clean clones of commits ad518f4 and f03101f, which gave the same figures, on the schematic netlist, beside the predictions of `midtank.predict` of that step (the model of `midtank size` at the same corner, each integrator at the transfer the bench gave it, MIM capacitors at signoff's pairing, and the finite-gain pole without the virtual ground's kept share, design equations note, section Finite gain). The f0 and q rows' 20 mismatch samples run at tt; the rows f0_corners and q_corners give the three corners without mismatch. tests/report/test_predictions.py holds each pair to the architecture's bands and lists every miss.

| Figure | Corner | Bench | Predicted | Band | Within |
|---|---|---|---|---|---|
| f0 error (%) | tt | 0.496 | -0.145 | +-0.3 point | no (listed miss) |
| f0 error (%) | ss_hot | 0.216 | -0.140 | +-0.3 point | no (listed miss) |
| f0 error (%) | ff_cold | 1.010 | -0.157 | +-0.3 point | no (listed miss) |
| Q | tt | 318 | 630 | 25% | no (listed miss) |
| Q | ss_hot | 366 | 655 | 25% | no (listed miss) |
| Q | ff_cold | 243 | 579 | 25% | no (listed miss) |
| supply (uA) | tt | 524.3 | 544.5 | 10% | yes |
| supply (uA) | ss_hot | 527.7 | 547.3 | 10% | yes |
| supply (uA) | ff_cold | 519.0 | 539.7 | 10% | yes |
| settle1 (%) at 456 mV | tt | 0.0343 | 0.006 | x1.5 | no (listed miss) |
| settle1 (%) at 451 mV | ss_hot | 0.0386 | 0.041 | x1.5 | yes |
| settle1 (%) at 463 mV | ff_cold | 0.0439 | 0.00046 | x1.5 | no (listed miss) |
| settle2 (%) at 460 mV | tt | 0.0230 | 0.00025 | x1.5 | no (listed miss) |
| settle2 (%) at 452 mV | ss_hot | 0.0135 | 0.0033 | x1.5 | no (listed miss) |
| settle2 (%) at 473 mV | ff_cold | 0.0210 | 8.6e-06 | x1.5 | no (listed miss) |

- The f0 row's 20 mismatch samples at tt read 0.311% to 0.649% and the q row's 245 to 313; the 200 mV kick reads 0.402% against 0.496% at 100 mV, 0.095 point apart.
- The supply model sums two OTAs and the bias cell from the gm/ID tables and the clock generator charging every gate of its own and of the switches once a period (`midtank.predict.supply_current`); it reads 4% high.
- Settling: where the error is set by the OTA's settling, integrator 1 at ss_hot, the model holds (0.041% against 0.039%), as it does for the tail_halved copy (0.44% and 1.26% predicted at tt and ss_hot against 0.42% and 1.31% in the fault check's settle runs, section Planted faults). Elsewhere the bench reads 0.013% to 0.044%, up to 2,400 times the model: each output ends 50 uV to 200 uV further from its final value than the single-pole model says. In one-off held runs of an earlier sizing (eight sub-units a unit, integrator 2 at tt) a slow tail with a time constant of about 4 ns remained after the fast settling, which the model has not got. Its cause is not found; the common-mode recovery of the virtual grounds and of VCMI after the phase edges is the first suspect.
- Q: the bench reads 0.42 to 0.56 of the model's Q, which counts the OTA's finite gain only.
- Every settling figure meets the 0.1% row with at least 2.2 times margin, and the supply current is at most 528 uA against 800.

## Results after extraction

This section holds the first layout's figures; those of the layout with the shields between the two sides are in section Compact floorplan. Its f0 and Q figures came from the ring deck without a largest step, which on the present layout at tt reads f0 0.19 point higher and Q 31% larger in size than the deck's 0.5 ns step (section Benches); the first layout is no longer drawn, and they were not run again.

signoff extracts the drawn resonator with wire resistance (parasitics = "rc"): 539 devices, 4,386 capacitors and 11,660 resistors, 9,089 of them on VDD and VSS (signoff 1.6c, which counts 2,571 resistors on the other nets where step 5 counted 992 with the same layout). Every resonator bench runs on that netlist. Figures of `signoff run signoff/resonator.toml` in `.ci/run` on a clean clone of commit dcde8d2, pinned to two cores (section Bench times and CI time), beside those of step 5 from the CI run of commit 5cc25a5, whose benches started with eight periods from a guessed state (section Start-up state), and the predictions of `midtank.predict` of step 5b-1, without layout parasitics, at the transfers the settle bench gave (the model with the drawn parasitics is in section Prediction after extraction):

| Figure | Corner | Extracted, step 5 | Extracted, from rest | Predicted | Row |
|---|---|---|---|---|---|
| f0 error (%) | tt | -1.476 | -1.340 | -0.145 | +-1 |
| f0 error (%) | ss_hot | -3.393 | -2.753 | -0.140 | +-1 |
| f0 error (%) | ff_cold | -0.631 | -0.521 | -0.157 | +-1 |
| f0 error (%), 20 mismatch samples | tt | -1.634 to -1.277 | -1.506 to -1.165 | | +-1 |
| f0 error (%), 200 mV kick | tt | -1.789 | -1.580 | | +-1 |
| Q | tt | -426 (grows) | -508 (grows) | 630 | >= 20 |
| Q | ss_hot | -113 (grows) | -145 (grows) | 655 | >= 20 |
| Q | ff_cold | 904 | 574 | 579 | >= 20 |
| Q, 20 mismatch samples | tt | -603 to -284 (all grow) | -693 to -357 (all grow) | | >= 20 |
| supply (uA) | tt | 572.5 | 569.4 | 544.5 | <= 800 |
| supply (uA) | ss_hot | 576.8 | 573.4 | 547.3 | <= 800 |
| supply (uA) | ff_cold | 564.7 | 563.4 | 539.7 | <= 800 |
| settle1 (%) | tt | no figure: 212 mV transfer | 1.285 at 432 mV | 0.0058 | <= 0.1 |
| settle1 (%) | ss_hot | no figure: 380 mV transfer | no figure: integrator 2's transfer 386 mV; integrator 1 ends 2.0% short at 414 mV | 0.039 | <= 0.1 |
| settle1 (%) | ff_cold | no figure: 197 mV transfer | 0.601 at 444 mV | 0.00044 | <= 0.1 |
| settle2 (%) | tt | no figure | 0.688 at 416 mV | 0.00024 | <= 0.1 |
| settle2 (%) | ss_hot | no figure | no figure: 386 mV transfer, 0.74% short | 0.0032 | <= 0.1 |
| settle2 (%) | ff_cold | no figure | 0.265 at 437 mV | 7.9e-06 | <= 0.1 |
| area (um2) | | 52,679 | 52,679 | | <= 30,000 |

- From rest the f0 error moved by 0.11 to 0.64 point and Q grew in size, because the old start left a ring of 100 mV to 200 mV under the kick's and the extracted resonator's f0 and Q depend on the amplitude (section Start-up state). The rows missed before still miss, f0 and Q at tt and ss_hot.
- The settle bench now gives figures at tt and ff_cold, where the start-up ring took the transfers under 400 mV before: integrator 1 ends 1.29% and 0.60% of its transfer short of its held value, 13 and 6 times the row, and integrator 2 0.69% and 0.26%. At ss_hot integrator 1 ends 2.0% short of a 414 mV transfer, and integrator 2's transfer of 386 mV is under the 400 mV the bench must give, so the bench fails there without a figure.
- The supply current is 1.3 uA to 3.4 uA lower than in step 5, mostly from the tighter tolerance of the supply bench (section Start-up state), and meets its row with 227 uA to spare; the model reads 4% to 5% low.
- The Q at ff_cold, 574 against 579 predicted, is now within the model's 25% band; the report test holds it (tests/report/test_predictions.py). Every other prediction of f0, Q and settling is a listed miss there, with these figures.
- The run-to-run spread of the extraction: two CI runs of step 5 on one layout (commits 5cc25a5 and ab15eef) extracted netlists that differ in order and naming, and their figures moved by up to 0.008 point of f0 (sample 16, -1.5815% and -1.5895%), 4.6% of Q (sample 16, -346 and -361), 0.05 uA of supply current and 33 uV of a settle value. Each is well under its row's margin and the report bands.
- Against the schematic of step 4b (section Results on the schematic) the supply current rose by 44 uA to 46 uA. Part of the rise is the clock generator charging the wiring of its lines: its bench draws 26 uA more at tt with 120 fF a line than with 30 fF.
- f0 and Q meet their rows only at ff_cold, where the OTA is fastest.

The extracted resonator misses f0 at tt and ss_hot and its ring grows there, so Q is negative; at ff_cold it meets both rows. One-off runs of the ring bench of step 5 at tt (eight periods of start-up and the long-form fit, `ngspice -b run.sp` in copies of signoff's run folder, with the extracted netlist of this layout edited; in the four runs with part of the capacitance the resistors are shorted) show where it comes from:

| Run | f0 error (%) | Q |
|---|---|---|
| schematic | 0.496 | 318 |
| extracted devices only, no wiring capacitance or resistance | 0.268 | 313 |
| devices and the wiring capacitance of the virtual-ground, top-plate and common-mode nets, all of it to ground | -0.398 | 448 |
| devices and that of the outputs and driven plates, the same way | -0.292 | 514 |
| devices and that of the clock lines, the same way | 0.427 | 238 |
| devices and that of every other net, the same way | 0.274 | 286 |
| every capacitance, resistors shorted | -1.335 | -8,488 |
| every capacitance, resistors of VDD and VSS shorted | -1.595 | -707 |
| every coupling capacitance moved to ground | -1.064 | -815 |
| the whole extracted netlist | -1.480 | -420 |
| the whole extracted netlist, IBIAS 15 uA instead of 10 uA | -0.398 | 503 |

- The shift comes from the capacitance on the virtual grounds and top plates (100 fF to 136 fF on each virtual ground, 60 fF of it in the array's own trunks) and on the outputs and driven plates. In a stray-insensitive integrator these change only the feedback factor and the load, so they act through the OTA's settling, and the slow corner is the worst (f0 -3.39% at ss_hot). With every resistor shorted the ring is left with almost no damping (Q -8,488); with only the supplies' resistors shorted it still grows (Q -707), so the resistance of the signal paths adds to the growth that the capacitance starts.
- With 50% more current in every branch of the OTAs and the bias cell (IBIAS 15 uA, outside the specification) the same netlist reads -0.40% and Q 503 at tt. The OTA needs more gm and bandwidth for the drawn loads. Its own supply row (200 uA) leaves about 6% of headroom, so that is a redesign of the OTA and its budget, with the parasitics above counted in the settling equation, and not a change of bias alone.
- The clock lines carry 70 fF to 122 fF of wiring, against the 30 fF the clock generator was sized for. The clkgen bench with 120 fF a line still meets every clock row at the three corners (order 0.364 ns, non-overlap 1.15 ns at ff_cold, `signoff sim signoff/resonator.toml clkgen --at cwire=120f`), so the phase order holds.
- In step 5 the resonator rang from its start-up at every corner, so the settle bench's first transfers missed their 400 mV floor and it gave no figure; from rest it gives figures at tt and ff_cold (above).

## Prediction after extraction

This section holds the model against the first layout; against the layout with the shields see section Compact floorplan. Its ring figures came from the ring deck without a largest step (section Results after extraction).

The model with the drawn parasitics (design equations note, sections Settling in the loop and Drawn parasitics) reads views/if5m/parasitics.toml, which `midtank parasitics` wrote from the netlist that a `signoff run` of step 5b-1 extracted from this layout in the working tree; tests/report/test_parasitics.py holds it against each CI run's own extraction. Its predictions, beside the extracted figures of `.ci/run` on a clean clone of commit b85fe5f, are held by tests/report/test_predictions.py. That run extracted the same layout as dcde8d2 (section Results after extraction) and read Q -505 at tt and 567 at ff_cold against -508 and 574 there, within the run-to-run spread of the extraction. f0 and Q are those of the [drawn] table that `midtank size` writes into views/if5m/design.toml, and the settling figures come from `midtank.predict` at the transfers the settle bench gave, both at commit b85fe5f:

| Figure | Corner | Extracted | Predicted | Band | Within |
|---|---|---|---|---|---|
| f0 error (%) | tt | -1.340 | -1.387 | +-0.3 point | yes |
| f0 error (%) | ss_hot | -2.753 | -2.435 | +-0.3 point | no (listed miss) |
| f0 error (%) | ff_cold | -0.521 | -0.795 | +-0.3 point | yes |
| Q | tt | -505 | -276 | 25%, same sign | no (listed miss) |
| Q | ss_hot | -145 | -112 | 25%, same sign | no (listed miss) |
| Q | ff_cold | 567 | -3247 | 25%, same sign | no (listed miss) |
| settle1 (%) | tt, 432 mV | 1.286 | 0.924 | x1.5 | yes |
| settle1 (%) | ff_cold, 444 mV | 0.602 | 0.419 | x1.5 | yes |
| settle2 (%) | tt, 416 mV | 0.690 | 0.504 | x1.5 | yes |
| settle2 (%) | ff_cold, 437 mV | 0.267 | 0.213 | x1.5 | yes |
| settle1, settle2 | ss_hot | no figure | 1.75, 1.02 | x1.5 | no (listed miss) |

- The model has the ring grow at tt and ss_hot, as the extracted resonator does, and the growth comes from settling. At tt 1.17% of integrator 1's transfer is missing at the end of its phase, 0.51% of it arrives late in the hold and 0.66% is lost with the top plates; integrator 2 misses 0.59%, of which 0.27% comes late. The late parts, and the next stage's capacitor that starts each phase empty, outweigh the damping of finite gain.
- The settling figures are within the band at tt and ff_cold. At ss_hot the bench gives none, because integrator 2's transfer is under the 400 mV it must give. signoff then records no settle row at any corner, so the report test reads the figures of tt and ff_cold that the bench printed in its run folders.
- The model's Q at tt is about half the extracted one (a growth of 0.0028 a sample against 0.0015), and at ff_cold, where the extracted ring decays with Q 567, the model has it grow slowly. Something damps the extracted ring that the model does not have.

A held run of the settle bench (integrator 1's phase held for 250 ns, one-off, at tt) shows the linear settling itself. After 2 ns of slewing the output settles with one time constant, 5.33 ns extracted against 2.66 ns on the schematic, and the virtual ground's deviation over the output's gives the feedback factor, 0.176 extracted and 0.246 on the schematic. The model's slowest time constant at tt is 4.86 ns with a feedback factor of 0.223 after extraction.

One-off ring runs at tt split what is left. Each ran the ring deck of the CI run (`ngspice -b` in a copy of signoff's run folder, from the start-up state of tt) on an edited netlist, and the model ran on the view edited the same way:

| Run | f0 error (%), ngspice | f0 error (%), model | Q, ngspice | Q, model |
|---|---|---|---|---|
| schematic (model without wiring or junctions) | +0.496 | -0.189 | 303 | 772 |
| schematic, ideal switches | -0.288 | -0.189 | 704 | 772 |
| extracted | -1.340 | -1.387 | -505 | -276 |
| extracted, ideal switches | -0.755 | -0.841 | grows, ln r = 0.0001 +- 0.0005 | -1264 |
| extracted, couplings between the two sides moved to ground | -0.867 | -0.786 | -1382 | -1142 |
| extracted, no wiring capacitance on the virtual grounds and top plates | +0.041 | -0.356 | 491 | 1809 |
| extracted, no wiring capacitance on the outputs and driven plates | -0.080 | -0.451 | 474 | 1004 |
| extracted, wire resistance of the loop's nets shorted | -1.069 | -1.249 | -2167 | -366 |

- Ideal switches are resistive switches of the same worst on-resistance at tt, with no gate, channel charge or junction; the model drops the switches' gate and junction capacitance for them. With ideal switches the model holds on the schematic (0.10 point of f0 and 9% of Q). After extraction it is 0.09 point of f0 off and has the ring grow by 0.0006 a sample, where the ring reads 0.0001 +- 0.0005.
- The couplings between the P and N sides of the loop's nets (27 fF to 47 fF between the two virtual grounds, top plates and outputs of an integrator) count twice in the differential half circuit. Moved to ground, f0 rises by 0.47 point and the growth falls to 0.37 of itself in ngspice, and by 0.60 point and to 0.24 in the model.
- Where the switches are real, the extracted resonator reads 0.37 to 0.40 point of f0 above the model once either group of wiring is gone, and it is damped to a Q near 480 where the model has 1,000 to 1,800. On the schematic the switches' channel charge moves f0 by +0.78 point and damps the ring from Q 704 to 303. We take the charge injection of the switches, which the model has not got, to be the main part of what is left.
- Shorting the wire resistance of the loop's nets lowers the growth four times in ngspice and by a quarter in the model, so the model also takes the wire resistance too lightly.

## Compact floorplan

Step 5b-3 asked for a compact floorplan that meets the area row. This layout does not: it is 54,220 um2, and the row is out of reach with the present cells (section Area and parasitics). What it changes:

- **Floorplan and area model.** `midtank.floorplan` places the rows from the cell sizes, and the layout writer places from it; `floorplan.estimate` is the area model (section Area and parasitics). The floorplan refuses two cells that overlap, a cell with no size or a size without area, and an instance it has no place for (tests/test_floorplan.py). The switches stay in one row above the signal channel, not against the array's edges.
- **Shields between the two sides.** The array's channels and trunks carry a VSS shield between the P nets and the N nets (section Capacitor array). This is the change that moved the figures below.
- **Trunks.** Each trunk of the array ends at its net's deepest track: VG1's at 96 um and VG2's at 72 um down the 121.6 um array.

Figures of `signoff run signoff/resonator.toml` on commit d8f41ba, whose ring deck steps at most 0.5 ns (section Benches), on eight cores of this machine, beside the predictions of the model with this layout's parasitics view (the [drawn] table of views/if5m/design.toml; settling from `midtank.predict` at the transfers the bench gave):

| Figure | Corner | Extracted | Predicted | Row |
|---|---|---|---|---|
| f0 error (%) | tt | -0.872 | -0.731 | +-1 |
| f0 error (%) | ss_hot | -1.888 | -1.371 | +-1 |
| f0 error (%) | ff_cold | no value: decay not resolved | -0.442 | +-1 |
| f0 error (%) | ff 85 C, one run outside CI (below) | -1.400 | -1.082 | +-1 |
| f0 error (%), 20 mismatch samples | tt | -0.972 to -0.698 in 16; 4 give no value | | +-1 |
| f0 error (%), 200 mV kick | tt | -0.976 | | +-1 |
| Q | tt | -558 | -1232 | >= 20 |
| Q | ss_hot | -188 | -241 | >= 20 |
| Q | ff_cold | no value: decay not resolved | 996 | >= 20 |
| Q | ff 85 C, one run outside CI (below) | -420 | -588 | >= 20 |
| Q, 20 mismatch samples | tt | -663 to -402 in 16; 4 give no value | | >= 20 |
| settle1 (%) | tt | 0.729 at 439 mV | 0.396 | <= 0.1 |
| settle1 (%) | ss_hot | 1.504 at 427 mV | 0.890 | <= 0.1 |
| settle1 (%) | ff_cold | 0.319 at 446 mV | 0.146 | <= 0.1 |
| settle2 (%) | tt | 0.410 at 431 mV | 0.228 | <= 0.1 |
| settle2 (%) | ss_hot | 0.938 at 409 mV | 0.541 | <= 0.1 |
| settle2 (%) | ff_cold | 0.145 at 444 mV | 0.080 | <= 0.1 |
| supply (uA) | tt, ss_hot, ff_cold | 569.1, 573.1, 563.0 | | <= 800 |
| area (um2) | | 54,220 | 54,912 | <= 30,000 |

- The ring grows at tt and ss_hot. f0 misses its row at ss_hot and meets it at tt, in each of the 16 mismatch samples that give a figure and with the 200 mV kick, the last by 0.024 point.
- At ff 85 C with low R and C, a crossing of the specification's -40 C to 85 C that no row's corner takes, the ring fails f0, more than 1% low, and grows: -1.400% and Q -420 (ln r = 0.00184 +- 0.00003 a sample). That is one run outside CI, in a copy of the ff_cold run folder of the signoff run above with the temperature at 85 C, started from the ff_cold state with 20 periods at rest before the kick where the deck has two, because that corner has no state of its own; over the last of those periods the common mode moved by 0.06 mV and the differential outputs by 34 mV and 57 mV, a ring of the resonator's own under the kick's (row midtank:crossings). The model's [drawn] table has the miss and the growth there too, -1.082% and Q -588.
- At ff_cold the fit reads a decay of ln r = -0.000168 +- 0.000062 a sample, under three standard errors, so the bench gives neither f0 nor Q and the rows f0_corners and q_corners fail there on the missing value. Four of the 20 mismatch samples at tt give no value the same way: their rings grow by 0.0013 to 0.0015 a sample, with standard errors of 0.00043 to 0.00071.
- The shields between the sides halved the f0 error at every corner and the growth of the ring at tt against the first layout, in runs of both layouts with the ring deck's earlier step (section Results after extraction); the model said so before those runs (its [drawn] f0 moved from -1.387% to -0.731% at tt on the new view alone).
- The model holds f0 at tt (0.14 point) and Q at ss_hot (22%), and misses f0 at ss_hot by 0.52 point and Q at tt, where it sits on the right side of zero. Its settling reads 1.7 to 2.2 times low at every corner, where it was within its x1.5 band on the first layout: with the coupling between the sides mostly gone, what the model has not got weighs more (tests/report/test_predictions.py lists each case with its figures).

**Extracted elements and the cost of a period.** signoff extracts 539 devices, 4,398 capacitors and 11,858 resistors, 9,298 of them on VDD and VSS (first layout 539, 4,386 and 11,660, of them 9,089). The supply network is drawn as before: the merged contacts and fewer rail pieces of the architecture's compact floorplan are not done. A ring run at tt (the ring deck without a largest step, `ngspice -b run.sp` in a copy of a run folder of step 5b-3's signoff run, 13 periods, both runs at once on an otherwise idle machine) took 136 CPU s, 10.4 CPU s a period, and 143 CPU s with the first layout's extraction and start-up state, 11.0 a period. So this layout costs no more a period than the first, but both cost three times the 3.3 CPU s a period of the pinned CI run of dcde8d2 on the first layout, and twice the 5 of the architecture; the ring runs of that signoff run took 170 s to 209 s each, eight at once. We did not trace why the same netlist runs three times slower today; the schematic ring ran in 6.5 s, as before. No pinned run of this step finished (section Bench times and CI time).

**Where a period goes.** One-off runs of the ring deck at tt without a largest step (13 periods, `rusage all`, each in a copy of its run folder on this machine), with the extracted netlist as signoff wrote it and edited:

| Netlist | Equations | Fill-in non-zeroes | Iterations | CPU s: all, load, factor |
|---|---|---|---|---|
| schematic | 958 | | 17,017 | 6.3, 3.9, 0.8 |
| extracted, tap contacts at most 1.7 um apart (below) | 4,876 | 95,502 | 16,777 | 115, 34.7, 64.5 |
| the same, resistors over 100 kOhm taken out | 4,876 | 96,550 | 16,820 | 113, 32.9, 66.1 |
| the same, VDD and VSS shorted in the switch row (36 switches, 72 tap rings) | 4,693 | 70,947 | 16,789 | 91, 33.5, 45.7 |
| the same, VDD and VSS shorted everywhere | 3,816 | 33,022 | 16,956 | 65, 27.4, 25.4 |

- The extracted ring takes as many Newton iterations as the schematic; each costs about 18 times more.
- The supply networks take 43% of a period, and the tap rings of the switch row alone about a fifth: each switch has a P+ and an N+ ring of its own (architecture, Layout: every NMOS region and PMOS n-well has its own ring), and each contact of a ring joins its diffusion and its local interconnect, a loop of the network.
- Even with ideal supplies a period costs 5.0 CPU s here, the whole of the architecture's target.

Tried and left, on this layout: tap contacts spread along every ring side at most a given pitch apart, in place of a full contact row (`layout._ring`), each run through DRC, LVS and extraction (`signoff run --only drc,lvs,pex`):

| Pitch | Resistors (VSS, VDD) | Ring at tt, 13 periods | Settle deck at tt |
|---|---|---|---|
| full row, 0.34 um (this layout) | 11,858 (6,241, 3,057) | 127 CPU s | 484 s alone (above); first 30 ns 20.1 s |
| 1.7 um | 10,044 (5,190, 2,294) | 117 CPU s | 515 s; first 30 ns 22.9 s |
| 3.4 um | 8,562 (4,270, 1,732) | 110 CPU s | first 30 ns: at 70 ps after 3 minutes, stopped |

At 3.4 um a bulk terminal reaches its contact through up to 1.7 um of tap diffusion, about 2 kOhm, and the settle deck's time step collapses, as with the 10 um contacts of step 5b-1. At 1.7 um the ring saves 8% and the settle deck loses 6%, so the rings keep their full rows. Shared rings, one P+ and one N+ ring around a group of switches, would cut both the loops and the switch row's width; they are not built.

## Slow and cold

The supply and margin benches ran once on the schematic at ss -40 C, on the design of commit ad518f4 (`signoff sim signoff/resonator.toml supply --corner ss_hot --at temp=-40 --schematic`, and the same for margins): the supply current is 509.8 uA, and the least saturation margin of any OTA or bias device is 96.8 mV (MP3, the PMOS mirror that feeds the VCMI replica), over the 50 mV of design review row 4.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, rebuilt as its entry in signoff/resonator.toml says. signoff then runs the check or row the fault must fail, and the same on a clean copy. Each fault names the row that reads it at the least CPU (architecture, Planted faults): a ring row at three corners costs three ring runs, where the f0 and q rows cost 20 and settle1 three settle runs of about four ring runs each.

| Fault | Patch | Must fail | Figure in the copy | Clean figure | Caught |
|---|---|---|---|---|---|
| feedback_cap | every sub-unit of Cb of integrator 1 drawn and written 1.5% wider and longer (4.68 um), about 3% larger; the array's pitch widens to fit them, and LVS matches | f0_corners | +0.945% (tt), -0.093% (ss_hot), +1.498% (ff_cold): +1.82 and +1.80 points at tt and ss_hot | -0.872%, -1.888%, no value at ff_cold | no (listed): the row fails without the fault, so signoff finds it can catch nothing |
| clock_order | P1D and P2D switch with P1 and P2 | q_corners | Q -107.8 (tt), -102.1 (ss_hot), -85.0 (ff_cold): the ring grows at every corner | -558, -188, no value at ff_cold | no (listed): as feedback_cap |
| tail_halved | OTA tail at 7 of 14 fingers; the copy writes its own start-up state (`make views startup`) | q_corners | Q -77.3 (tt), -41.8 (ss_hot), -214.4 (ff_cold), f0 -6.07%, -9.70% and -3.43% | -558, -188, no value at ff_cold | no (listed): as feedback_cap |
| guard_ring | no tap in the P+ ring around the OTA's input quad | `make guard` | "cell ota: 16 input-pair gates not enclosed by a closed P+ tap ring" | every cell passes | yes |

Figures of signoff's faults check in `signoff run signoff/resonator.toml` on commit d8f41ba (the ring deck with its 0.5 ns step, eight cores), which caught 1 of 4 (OPEN, every miss on signoff/pending) after 1,083 s; the copies' figures are read from their run folders. The rows run on the extracted resonator, which misses f0 at ss_hot and Q at tt and ss_hot without any fault, and whose fit at ff_cold does not resolve the ring's slow decay and so gives no value, so signoff finds that a fault against those rows can catch nothing. At ff_cold each copy still moves its row past the limit or makes its ring grow, where the clean ring reads a slow decay that the fit does not resolve. The feedback_cap copy carries the fault in its layout as well as in its netlist. Without its own start-up state the tail_halved copy failed its start-up check in a one-off run (VG2's common mode moved 49 mV in the last start-up period, on the layout with sparse tap contacts tried in step 5b-1), because halving the tail moves the OTA's input common mode at rest. In step 4b, on the schematic, all three of the first faults were caught (feedback_cap 2.20% to 2.55%, clock_order 1.21% to 2.33% with a growing ring, tail_halved 0.42% at tt and 1.31% at ss_hot).
