# Resonator

The resonator is the two-integrator LDI loop of the midtank architecture (section The resonator), built from two of the OTAs of the OTA design note, one bias cell, the switches, the clock generator and the capacitor array. Every one of these cells is drawn and passes DRC, LVS and extraction in `signoff run`. The resonator top cell that joins them is a schematic netlist, measured on the schematic at tt, ss_hot and ff_cold; it is not drawn yet. The sizes come from the sized design views/if5m/design.toml, which `midtank size specs/if5m.toml` writes (design equations note, section kT/C budget and the first sizing) and `midtank build` turns into netlists and layouts.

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

The delays rely on the junction and wiring capacitance of the drawn cell: on the schematic netlist, which has no diffusion areas, the same bench gives a non-overlap of 0.72 ns to 0.92 ns and an order of 0.21 ns to 0.27 ns at the three row corners, under both rows. The rows are judged after extraction. The routing from the clock generator to the switches is an estimate until the resonator layout exists.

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

- **ring** (benches/ring.sp, benches/ring_post.py): eight periods of start-up, one period of differential kick (100 mV, or 200 mV in the row f0_kick2), then the output of integrator 2 sampled once a period at whole periods for 20 periods and fitted with `midtank.measure.ring_fit`. It prints ring.f0_error_pct and ring.q. The deck runs at reltol = 1e-4: in one-off runs of the same deck the f0 error at the default 1e-3 moved by 0.6 percentage point between a largest time step of 0.2 ns and 0.05 ns, while at 1e-4 it stayed within 0.02 point from 0.05 ns to no limit. The architecture's count of 120 sampled periods was cut to 20, because every ring run costs about 1 CPU s a period at that tolerance and CI runs it 84 times (20 mismatch samples, the corners and the kick, and the fault copies); 20 samples leave 20 of 20 above the fit's envelope bound.
- **settle** (benches/settle.sp, benches/settle_post.py): inputs of +112.5 mV and -112.5 mV differential in periods 8 and 9 bring both outputs to -225 mV; the step of period 10 (+225 mV) moves integrator 1 by about +450 mV, and integrator 2 moves by a1 times that in the next p1. No output leaves +-225 mV, inside the 770 mV differential swing at which the PMOS cascodes leave saturation at ss 85 C. Three runs of the same stimulus: clocked, with integrator 1's first integration phase held 250 ns, and with integrator 2's held 250 ns. The end of a phase is where the first of its top-plate lines leaves its rail by 5% of VDD; the start is the CLK edge that begins it. The post script prints int1_error_pct and int2_error_pct with each transfer, and fails when a transfer is under 20% of the step, under 400 mV, or leaves the swing (tests/test_post.py). The rows settle1_transfer and settle2_transfer print the transfers at every corner.
- **supply** (benches/supply.sp): zero input, the average supply current, IBIAS included, over periods 8 to 48.
- **margins** (benches/margins.sp, written by benches/margins_deck.py): zero input, |VDS| - |VDSAT| of every OTA and bias device at the end of each integration phase. It reads devices by their schematic names, so it runs with `--schematic` only, and no row uses it.

The settle deck runs at reltol = 1e-5, vntol = 10 nV and abstol = 10 fA, and writes its values with twelve digits. Its numerical floor is shown once with the ideal-element stand-in tests/cases/ideal_resonator_cell.spice (gain-of-1e4 OTAs, 10 Ohm switches, phases from CLK): run as `ngspice -b run.sp` in a copy of signoff's tt run folder of the settle bench, with that file as cells.spice, every clocked value equalled its held value to the seven digits that ngspice's measure keeps, 2e-8 V on a 450 mV transfer, so the floor is below 1e-5 %. The least prediction that the report tests compare, 6e-6 % (integrator 2 at ff_cold), lies under ten times that floor, so there the test asks only that the figure be under the floor.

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

## Slow and cold

The supply and margin benches ran once on the schematic at ss -40 C, on the design of commit ad518f4 (`signoff sim signoff/resonator.toml supply --corner ss_hot --at temp=-40 --schematic`, and the same for margins): the supply current is 509.8 uA, and the least saturation margin of any OTA or bias device is 96.8 mV (MP3, the PMOS mirror that feeds the VCMI replica), over the 50 mV of design review row 4.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, rebuilt with `make views` (the feedback_cap copy rebuilds its netlists only, because a larger sub-unit does not fit the array's pitch and the layout writer's DRC stops it). signoff then runs the row the fault must fail, and the same row on a clean copy.

| Fault | Patch | Row | Figure in the copy | Clean figure | Caught |
|---|---|---|---|---|---|
| feedback_cap | Cb of integrator 1 written 1.5% wider and longer, about 3% larger | f0 | 2.20% to 2.55% (20 mismatch samples at tt) | 0.31% to 0.65% | yes |
| clock_order | P1D and P2D switch with P1 and P2 | f0 | 1.21% to 2.33%; the ring grows, Q negative | 0.31% to 0.65% | yes |
| tail_halved | OTA tail at 7 of 14 fingers | settle1 | 0.42% (tt), 1.31% (ss_hot), 0.066% (ff_cold) | 0.034% to 0.044% | yes |

Figures of signoff's faults check in `.ci/run` on commits ad518f4 and f03101f, the same in both (3 of 3 caught). The feedback_cap copy moves f0 by about +1.9 points, as planned. In the clock_order copy the driven plates open while the top plates still conduct, and the resonator rings up; the ring bench's post script then fits the growing ring and prints its f0 and a negative Q (design equations note, Ring fit). The tail_halved copy's settling is the second point of the settling model: 0.44% and 1.26% predicted at tt and ss_hot, inside the factor of 1.5; at ff_cold the model's 0.105% against 0.066% lies just outside it (a listed miss). The planned 0.03% to 0.13% came before the model took the high MIM corner and the switches' gate capacitance.

In `.ci/run` on commit f03101f, on 2 cores (`taskset`), the faults check took 983 s of the 2,072 s of signoff, and the whole run 3,071 s, 51 minutes, over the architecture's 50 (section CI): virtual environment 37 s, views 28 s, tables 298 s, size 113 s, unit tests 479 s, signoff 2,072 s, report tests 44 s. The ring bench's sample count was cut from 120 to 20 already; the counts are set again from timed runs on the extracted netlist in step 5.
