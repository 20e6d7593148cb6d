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

- **Floorplan.** From the bottom: the capacitor array, with OTA 1 on its left and OTA 2 on its right as mirror images; the signal channel; one row of the 36 switches, integrator 1's on the left and integrator 2's on the right, each group with its top-plate switches at the outer end; the clock channel; the clock generator and the bias cell on the top edge. Each OTA is flipped so that its input tracks lie above its output tracks, and the bias cell sits over the gap between the two switch groups, where its lines drop to the signal channel.
- **Routing.** Every net runs on one met4 track a channel half, and every pin reaches its track on a met3 column (a via2 onto the pin's met2 track, a via3 onto the track). Pins below a channel use the tracks of its lower half and pins above it those of its upper half, so columns from below and from above never meet, and a net with tracks in both halves is joined by a column in a gap between two switches. Nets that keep clear of each other share a track. The array's met4 trunks rise 1.4 um before they turn to met3, clear of the MIM plates. A switch's short pin tracks are drawn on across the cell, and the switches' supply ties join on two met2 rails.
- **Shields.** In the signal channel the virtual grounds, the top-plate nets and the other lines are separate groups with a VSS track between each. The clock channel's eight lines lie between two VSS tracks, above the switch row, and no virtual-ground wire reaches it.
- **Outputs and virtual grounds.** No wire of an OTA output runs beside or over a virtual ground of its own integrator: their columns keep 4 um apart, integrator 2's virtual grounds run above the output lines in the lower half, where the array's output trunks end, and the junctions are placed for the fewest crossings of the two nets, one or two columns across a track for each pair (tests/test_top.py).
- **Supplies.** VDD and VSS straps of 1.6 um, on met5 up both sides and met4 along the top and bottom, VSS inside; every supply and shield track ends on its strap through a via4. Every port is labelled in the top cell, the signals on their met4 tracks and the supplies on met5.

### Area and parasitics

The cell is 215.6 um by 244.3 um, 52,679 um2 (signoff's resonator.area_um2), against the area row's 30,000 um2, which it misses. Its cells take 21,502 um2 of it. The rest is the signal channel (about 7,600 um2), the clock channel (3,200 um2), the space beside the OTAs down the sides of the array (9,500 um2), the space beside and over the clock generator and bias cell, and the supply straps. A denser floorplan would put switches beside the array under the OTAs and the bias cell beside the clock generator's narrow part; the channel router of `midtank.top` serves one row a channel side and does not do that yet.

The parasitic capacitance across each integrating capacitor is read from the netlist that signoff extracts with wire resistance, with the pieces of each net summed (`python -m midtank.parasitics build/signoff/resonator/netlists/resonator.spice`; tests/report/test_parasitics.py holds the worst under 0.2%). It counts the coupling between the capacitor's two nets beyond the top plate's met4 over the bottom plate that every sub-unit carries alike (2.32 fF a sub-unit), and the coupling of the virtual ground to the other side's output. Figures from the netlist that `signoff run` extracted in `.ci/run` on a clean clone of commit 1015084:

| Capacitor | Value (fF) | Across it (fF) | Share (%) | Limit (%) |
|---|---|---|---|---|
| C1, P side | 190.6 | 0.099 | 0.052 | 0.2 |
| C1, N side | 190.6 | 0.260 | 0.137 | 0.2 |
| C2, P side | 190.6 | 0.171 | 0.090 | 0.2 |
| C2, N side | 190.7 | 0.224 | 0.117 | 0.2 |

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

The writer draws the array from the placement map in the sized design. `midtank.capbank.check` refuses a map in which any sub-unit lacks a partner of the same capacitor and side at its point reflection through the centre, in which the P and N copies do not mirror about the vertical centre line, or whose dummy ring is not closed; `capbank.write_layout` runs it before drawing. The test is exact, not a centroid tolerance (tests/test_capbank.py moves one of eight sub-units of Ca by one pitch). The routing channels between rows alternate between bottom-plate nets on metal4 and top-plate nets on metal3, with a VSS guard track beside each row, so no OTA output runs beside or over a virtual-ground net. The array is 94.3 um by 115.8 um, 10,918 um2, as signoff's LVS reports it. With step 4a's 6.59 um sub-units Magic's extraction counted 2.48 fF between the plates of every sub-unit beyond the kit's model, the same on every sub-unit, so ratios held while every capacitor read about 3% large; the 4.61 um sub-units have not been measured that way yet.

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

Each bench is a plain ngspice deck in benches/ that instantiates `resonator`, feeds it from {vdd} with a 10 uA IBIAS from the same supply, a 0.9 V VCM and a 20 MHz CLK, and loads each side of OUT1 and OUT2 with 150 fF. signoff runs each in its own folder with one thread. CLK is high, and p1 active, from 12.5 ns to 37.5 ns of each period, so every whole period falls in p2, where integrator 2 holds its output. Counts are periods, never seconds.

- **ring** (benches/ring.sp, benches/ring_post.py): eight periods of start-up, one period of differential kick (100 mV, or 200 mV in the row f0_kick2), then the output of integrator 2 sampled once a period at whole periods for 14 periods and fitted with `midtank.measure.ring_fit`. It prints ring.f0_error_pct and ring.q. The deck runs at reltol = 1e-4: in one-off runs of the same deck the f0 error at the default 1e-3 moved by 0.6 percentage point between a largest time step of 0.2 ns and 0.05 ns, while at 1e-4 it stayed within 0.02 point from 0.05 ns to no limit. The architecture's count of 120 sampled periods was cut to 20 in step 4b, when every ring run cost about 1 CPU s a period on the schematic, and to 14 in step 5 for the extracted netlist, where a run costs 20 to 30 times that (section Bench times).
- **settle** (benches/settle.sp, benches/settle_post.py): inputs of +112.5 mV and -112.5 mV differential in periods 8 and 9 bring both outputs to -225 mV; the step of period 10 (+225 mV) moves integrator 1 by about +450 mV, and integrator 2 moves by a1 times that in the next p1. No output leaves +-225 mV, inside the 770 mV differential swing at which the PMOS cascodes leave saturation at ss 85 C. Three runs of the same stimulus: clocked, with integrator 1's first integration phase held 250 ns, and with integrator 2's held 250 ns; signoff runs the three at once (section Bench times). The end of a phase is where the first of its top-plate lines leaves its rail by 5% of VDD; the start is the CLK edge that begins it. The post script prints int1_error_pct and int2_error_pct with each transfer, and fails when a transfer is under 20% of the step, under 400 mV, or leaves the swing (tests/test_post.py). The rows settle1_transfer and settle2_transfer print the transfers at every corner.
- **supply** (benches/supply.sp): zero input, the average supply current, IBIAS included, over periods 8 to 18 (the architecture's 40 periods cut to 10 in step 5, section Bench times).
- **margins** (benches/margins.sp, written by benches/margins_deck.py): zero input, |VDS| - |VDSAT| of every OTA and bias device at the end of each integration phase. It reads devices by their schematic names, so it runs with `--schematic` only, and no row uses it.

The settle deck runs at reltol = 1e-5, vntol = 10 nV and abstol = 10 fA, and writes its values with twelve digits. Its numerical floor is shown once with the ideal-element stand-in tests/cases/ideal_resonator_cell.spice (gain-of-1e4 OTAs, 10 Ohm switches, phases from CLK): run as `ngspice -b run.sp` in a copy of signoff's tt run folder of the settle bench, with that file as cells.spice, every clocked value equalled its held value to the seven digits that ngspice's measure keeps, 2e-8 V on a 450 mV transfer, so the floor is below 1e-5 %. The least prediction that the report tests compare, 6e-6 % (integrator 2 at ff_cold), lies under ten times that floor, so there the test asks only that the figure be under the floor.

### Bench times

Each resonator bench ran once on the extracted netlist at ss_hot (review row 6), with KLU (`.option klu`, which took the ring bench at tt from more than 14 CPU minutes unfinished to 7.7, and on the schematic gives the same f0 error within 0.001 point):

| Bench | Periods a run | Wall time at ss_hot (min) |
|---|---|---|
| ring | 29 | 11.4 |
| settle | three transients of 12 periods, two of them with a held phase | 32.9 |
| supply | 48 | 19.1 |

The times are those of the run folders in `.ci/run` on commit 1015084 (from the deck's file time to the output's), with seven or eight runs sharing eight cores, so each is close to its CPU time. That `.ci/run` took 8,748 s on eight cores (spec check 4,561 s, faults check 3,642 s), and CI's own run of commit 089fc05 was stopped at its limit of 7,200 s in the faults check. Two things set that time:

- The settle runs, some 35 CPU minutes each: the spec check starts them after most of the f0 row's 20 ring samples, so they end the check.
- signoff gives each of the four faults a quarter of its workers, two of eight, so tail_halved's three settle runs take two rounds, and the faults check lasts as long as those.

Step 5 changed three things, period counts first as the architecture's section CI says; every other count and tolerance stays:

| Bench | Before | Now | What shows the figures hold |
|---|---|---|---|
| ring | 20 samples, 29 periods | 14 samples, 23 periods | The 27 ring.data files of the run on 1015084 (24 of the spec check, 3 of the clock_order copy), fitted again on their first 14 samples: f0 within 0.008 point and Q within 5.3%, except at ss_hot, where the ring grows fastest (0.06 point and 11%). Every fit keeps all 14 samples. A one-off run of the 14-sample deck at tt (extracted, 1015084) read -1.4751% and Q -425, as the refit. |
| supply | averaged over 40 periods, 48 run | over 10 periods, 18 run | A one-off run at tt on the extracted netlist of 1015084: 572.50 uA against the CI run's 572.6 uA, in 6.4 minutes against 18.6. |
| settle | three transients one after the other | the same three at once (benches/settle_runs.py) | The script splits benches/settle.sp at its '* RUN' lines and runs each part in its own folder with one ngspice thread. On the schematic at tt (`signoff sim ... --schematic`) both forms give 0.034172% and 0.022956%. On the extracted netlist of 1015084 at tt the three runs took 11.5 minutes together, against 35.6 for the deck in the CI run, and gave integrator 1 ending 1.2214% short of its held value against 1.2211%; every value agrees within 9 uV, of the order of the deck's reltol of 1e-5 (that run took its model header from `signoff sim`). In the CI run of commit 5cc25a5 the three runs gave the values of the deck's run on 1015084 to every digit, at all three corners. |

The settle runs are three ngspice processes in one signoff run, so at times more processes than cores are busy; each stays one thread.

Tried and left, in one-off runs at tt unless named:

- Four or six periods of start-up in the settle deck, on the schematic: settle1 at ss_hot read 0.0340% and 0.0376% against 0.0385% with eight, so the bias and common mode have not settled; the deck keeps eight.
- Looser settle tolerances, on the schematic: reltol 1e-4 reads settle1 at 0.0277% and 3e-5 at 0.0304%, against 0.0345% at 5e-6 and 0.0343% at 1e-5. With trtol = 1, reltol 5e-5 read 0.0344% in a quarter of the CPU time, but on the extracted netlist its first transient took as long as at 1e-5 (10.4 minutes for 600 ns). The deck keeps reltol 1e-5.
- Two settle runs instead of three, reading integrator 2's end in its held run one period after the previous p1 ended: integrator 2 then read 0.0017% against 0.0230% on the schematic at tt, since the clocked run's first 5% of the phase edge moves the output by about 0.1 mV. Left.
- `method=gear` in the ring deck, extracted: f0 -0.99% against -1.475% with the trapezoidal rule in the same run. The deck keeps the trapezoidal rule, with which all its checks were made.
- The 9,089 resistors of VDD and VSS shorted in the ring deck, extracted: 4.4 minutes against 9.2, with f0 -1.59% against -1.48%. Half of every extracted run goes to the supply networks. In the one switch cell whose nodes were read from the extraction (tgate_cmfb), the VSS nodes sit at the tap contacts of its guard ring, two a contact; cells drawn with fewer tap contacts might cut that, which was not tried.

Each bench carries a time limit in signoff/resonator.toml of two to four times its slowest run in the CI run below. The architecture's 50 minutes for CI and the 2-core run (`taskset -c 0,1`) of review row 6 are not met: see section CI time below.

### CI time

`.ci/run` on a clean clone of commit 5cc25a5, with these changes, unpinned on eight cores with an empty HOME: green after 4,878 s (81 minutes), against 8,748 s on commit 1015084.

| Stage | Time (s) |
|---|---|
| virtual environment | 30 |
| views | 32 |
| guard | 1 |
| tables | 54 |
| size | 63 |
| unit tests (416 passed) | 302 |
| signoff: spec check | 2,704 |
| signoff: faults check | 1,674 |
| signoff: the other checks | 2 |
| report tests (4 passed, 16 listed misses) | 16 |

In that run a ring run took 8 to 14 minutes, a supply run 7 to 9 and a settle run 15 to 19 (from the run folders' file times); the later ring runs shared the eight cores with the settle runs' nine processes. It is over the architecture's 50 minutes and under CI's limit of 120. A run on two cores (`taskset -c 0,1`) would take about four times as long and was not made; review row 6 stays open.

## Charge injection

The first ring runs read f0 0.6% high at tt, against -0.15% predicted, and showed what moves it (one-off runs of the ring bench at tt with parts replaced by ideal ones):

- VCMI, a 10 kOhm node in the replica, fell by 70 mV at every phase edge, when the top plates of the sampling capacitors switched onto it. With ideal switches from the top plates to VCMI (and an ideal clock) the f0 error fell by about 1 point. We take the cause to be the split of each such switch's channel charge between VCMI and the top plate, which depends on the resistance of the driven-plate path and so follows the signal. A 2 pF capacitor on VCMI lowered the f0 error by 0.2 point (0.60% to 0.39%, the real clock generator, reltol 1e-4), and the bias cell now holds one.
- The remaining shift is 0.36 to 1.17 points above the model at the three corners; the model has no charge injection. It is largest at ff_cold, where the f0_corners row reads 1.010% against the 1% limit (unmet, on signoff/pending).
- The f0 at the two kick amplitudes differs by under 0.1 point at tt, so the driven plates open after the top plates (design review row 1).

## Results on the schematic

Figures of `signoff run signoff/resonator.toml` in `.ci/run` on clean clones of commits ad518f4 and f03101f, which gave the same figures, on the schematic netlist, beside the predictions of `midtank.predict` (the model of `midtank size` at the same corner, each integrator at the transfer the bench gave it, MIM capacitors at signoff's pairing). The f0 and q rows' 20 mismatch samples run at tt; the rows f0_corners and q_corners give the three corners without mismatch. tests/report/test_predictions.py holds each pair to the architecture's bands and lists every miss.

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

signoff extracts the drawn resonator with wire resistance (parasitics = "rc"): 539 devices, 4,387 capacitors and 10,081 resistors, 9,089 of them on VDD and VSS. Every resonator bench now runs on that netlist. Figures of `signoff run signoff/resonator.toml` in `.ci/run` on a clean clone of commit 5cc25a5 (14 ring samples and 10 supply periods; the run of commit 1015084, with 20 and 40, read within 0.06 point of f0, 11% of Q and 1.1 uA, and gave the same settle values to every digit), beside the schematic figures of step 4b (section Results on the schematic) and the predictions of `midtank.predict`:

| Figure | Corner | Schematic, step 4b | Extracted | Predicted | Row |
|---|---|---|---|---|---|
| f0 error (%) | tt | 0.496 | -1.476 | -0.145 | +-1 |
| f0 error (%) | ss_hot | 0.216 | -3.393 | -0.140 | +-1 |
| f0 error (%) | ff_cold | 1.010 | -0.631 | -0.157 | +-1 |
| f0 error (%), 20 mismatch samples | tt | 0.311 to 0.649 | -1.634 to -1.277 | | +-1 |
| f0 error (%), 200 mV kick | tt | 0.402 | -1.789 | | +-1 |
| Q | tt | 318 | -426 (grows) | 630 | >= 20 |
| Q | ss_hot | 366 | -113 (grows) | 655 | >= 20 |
| Q | ff_cold | 243 | 904 | 579 | >= 20 |
| Q, 20 mismatch samples | tt | 245 to 313 | -603 to -284 (all grow) | | >= 20 |
| supply (uA) | tt | 524.3 | 572.5 | 544.5 | <= 800 |
| supply (uA) | ss_hot | 527.7 | 576.8 | 547.3 | <= 800 |
| supply (uA) | ff_cold | 519.0 | 564.7 | 539.7 | <= 800 |
| settle1 (%) | tt | 0.0343 at 456 mV | no figure: 212 mV transfer, 1.22% short of final | 0.006 | <= 0.1 |
| settle1 (%) | ss_hot | 0.0386 at 451 mV | no figure: 380 mV transfer, 1.7% short of final | 0.041 | <= 0.1 |
| settle1 (%) | ff_cold | 0.0439 at 463 mV | no figure: 197 mV transfer, 0.56% short of final | 0.00046 | <= 0.1 |
| settle2 (%) | tt | 0.0230 at 460 mV | no figure: 197 mV transfer, 0.73% short of final | 0.00025 | <= 0.1 |
| settle2 (%) | ss_hot | 0.0135 at 452 mV | no figure: 55 mV transfer | 0.0033 | <= 0.1 |
| settle2 (%) | ff_cold | 0.0210 at 473 mV | no figure: 178 mV transfer, 0.18% short of final | 8.6e-06 | <= 0.1 |
| area (um2) | | | 52,679 | | <= 30,000 |

- The supply current rose by 46 uA to 49 uA and meets its row with 223 uA to spare; the model reads 5% low. Part of the rise is the clock generator charging the wiring of its lines: its bench draws 26 uA more at tt with 120 fF a line than with 30 fF.
- f0 and Q meet their rows only at ff_cold, where the OTA is fastest.

The extracted resonator misses f0 at tt and ss_hot and its ring grows there, so Q is negative; at ff_cold it meets both rows. One-off runs of the ring bench at tt (`ngspice -b run.sp` in copies of signoff's run folder, with the extracted netlist of this layout edited; in the four runs with part of the capacitance the resistors are shorted) show where it comes from:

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
- The resonator rings from its start-up at every corner (it grows at tt and ss_hot and decays slowly at ff_cold), so the settle bench's first transfers miss their 400 mV floor and the bench gives no figure. Its values still show the cause: at the end of its phase integrator 1 is 1.22% (tt), 1.7% (ss_hot) and 0.56% (ff_cold) of its transfer short of the value it reaches when the phase is held, against 0.034% to 0.044% on the schematic (settle.values of the CI run). The settling predictions at the transfers of step 4b stand in the table for comparison.

## Slow and cold

The supply and margin benches ran once on the schematic at ss -40 C, on the design of commit ad518f4 (`signoff sim signoff/resonator.toml supply --corner ss_hot --at temp=-40 --schematic`, and the same for margins): the supply current is 509.8 uA, and the least saturation margin of any OTA or bias device is 96.8 mV (MP3, the PMOS mirror that feeds the VCMI replica), over the 50 mV of design review row 4.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, rebuilt as its entry in signoff/resonator.toml says. signoff then runs the check or row the fault must fail, and the same on a clean copy.

| Fault | Patch | Must fail | Figure in the copy | Clean figure | Caught |
|---|---|---|---|---|---|
| feedback_cap | Cb of integrator 1 written 1.5% wider and longer in the netlist, about 3% larger | f0_corners | -1.473% (tt), -3.393% (ss_hot), -0.629% (ff_cold): the copy's extracted netlist holds the sized Cb (every MIM 4.61 um), so its figures are the clean ones | -1.476%, -3.393%, -0.631% | no (listed): the row fails without the fault, so signoff finds it can catch nothing |
| clock_order | P1D and P2D switch with P1 and P2 | f0_corners | -0.540% (tt), -2.507% (ss_hot), +0.765% (ff_cold); the ring grows at all three, Q -73 to -89 | -1.476%, -3.393%, -0.631% | no (listed): as feedback_cap |
| tail_halved | OTA tail at 7 of 14 fingers | settle1 | no figure at any corner: integrator 1's transfers are 287, 283 and 300 mV, and it ends 6.5% (tt), 10.8% (ss_hot) and 3.7% (ff_cold) short of its held final value | no figure at any corner (1.22%, 1.7% and 0.56% short) | no (listed): as feedback_cap |
| guard_ring | no tap in the P+ ring around the OTA's input quad | `make guard` | "cell ota: 16 input-pair gates not enclosed by a closed P+ tap ring" | every cell passes | yes |

Figures of signoff's faults check in `.ci/run` on commit 5cc25a5, which caught 1 of 4 (OPEN, every miss on signoff/pending) after 1,674 s; the copies' figures are read from their run folders with benches/ring_post.py and settle.values. Each fault copy runs its benches two at a time, and signoff stops a fault after 60 minutes. In the run on commit 1015084 feedback_cap ran the 23 runs of the f0 row and tail_halved its settle runs one transient after another, and both were stopped at 60 minutes; now feedback_cap runs the three corners of f0_corners and each settle run's three transients go at once (section Bench times), and every copy finished. The rows now run on the extracted resonator, which misses f0 and settle1 at tt and ss_hot without any fault, so signoff finds that a fault against those rows can catch nothing. The feedback_cap copy rebuilds its netlists only: a larger sub-unit does not fit the array's pitch and the layout writer's DRC stops it, so the drawn array keeps the sized Cb and the extracted resonator does not carry the fault. That fault needs a layout of its own, such as a wider pitch for the whole array with Cb's plates alone drawn larger. The clock_order copy's growing ring (Q -73 at ff_cold against 904 clean) is its clearest mark after extraction; f0_corners, the row it was planted against (design review R3-2), misses it. In step 4b, on the schematic, all three of the first faults were caught (feedback_cap 2.20% to 2.55%, clock_order 1.21% to 2.33% with a growing ring, tail_halved 0.42% at tt and 1.31% at ss_hot).
