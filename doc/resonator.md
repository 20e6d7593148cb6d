# Resonator

The resonator is the two-integrator LDI loop of the midtank architecture (section The resonator), built from two of the OTAs of the OTA design note, one bias cell, the switches, the clock generator and the capacitor array. Every one of these cells is drawn and passes DRC, LVS and extraction in `signoff run`; the resonator top cell that joins them is not drawn yet. The sizes come from the sized design views/if5m/design.toml, which `midtank size specs/if5m.toml` writes (design equations note, section kT/C budget and the first sizing) and `midtank build` turns into netlists and layouts.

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

## Settle bench

The settle step moves the output of each integrator by at least 400 mV differential at every corner, which is the swing of the HD3 row. A smaller step would settle linearly and hide the slewing of the pair. The sizing equation for settling uses the same step.

## Switches

Every switch is a transmission gate of low-threshold devices, nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um (its least length), in whole 5 um fingers, with the body ties inside the cell. The nfet gate G takes the phase and the pfet gate GB its complement. A standard-threshold gate was tried first: near 1 V at ss -40 C one finger of each device has some 40 kOhm in the gm/ID tables, and sixteen fingers of each still miss the bound, while the low-threshold pair of one finger each has about 2 kOhm there (a one-off ngspice DC run of one finger of each device from 0.6 V to 1.2 V).

| Kind | Cell | Use | Node voltages | nfet + pfet fingers | Allowed (kOhm) |
|---|---|---|---|---|---|
| top | tgate_top | top plates to VCMI and to the virtual ground | VCMI, 1.27 V to 1.53 V | 1 + 3 | 0.761 |
| vcm | tgate_vcm | driven plates to VCM | 0.90 V | 2 + 1 | 0.761 |
| input | tgate_input | INP and INN into Cin | 0.70 V to 1.10 V | 1 + 4 | 0.761 |
| output | tgate_output | OUT1 into Ca, OUT2 into Cb | 0.70 V to 1.10 V | 1 + 4 | 0.761 |
| cmfb | tgate_cmfb | common-mode refresh capacitors | 0.64 V to 1.10 V | 1 + 1 | 7.895 |

The allowed resistance is the bound that sizing held each kind to (design equations note). benches/tgate.sp puts 10 mV across each kind at nine node voltages over its range and prints the worst on-resistance and the values at both ends. The rows tgate_*_ron of signoff/resonator.toml hold each kind at or below its allowed value after extraction at tt, ss_hot and ff_cold, and tests/test_tgate.py holds those limits equal to the sized design. Worst on-resistance in kOhm, extracted cells, from `signoff sim signoff/resonator.toml tgate --corner CORNER --at temp=T`:

| Kind | tt 27 C | ss_hot | ff_cold | ss -40 C | ff 85 C | Allowed |
|---|---|---|---|---|---|---|
| top | 0.439 | 0.544 | 0.340 | 0.472 | 0.419 | 0.761 |
| vcm | 0.287 | 0.416 | 0.190 | 0.426 | 0.234 | 0.761 |
| input, output | 0.418 | 0.535 | 0.318 | 0.674 | 0.340 | 0.761 |
| cmfb | 1.400 | 1.791 | 1.058 | 2.200 | 0.929 | 7.895 |

The tables read 3% to 10% low against this bench at both ends of each range at tt (tests/test_tgate.py holds them within 20%), so sizing keeps each kind's table figure within 90% of its bound. Without that margin the input and output switches came out at two nfet and three pfet fingers, which read 0.754 kOhm in the tables and 0.772 kOhm in the bench at ss -40 C, over their bound.

## Capacitor array

`capbank` holds every capacitor of both integrators and both sides and the common-mode capacitors in one array of equal cap_mim_m3_1 sub-units, 6.59 um square (91.9 fF by the generator's 2 fF/um2 and 0.19 fF/um, 90.9 fF in the kit's model), two to a unit of 183.3 fF. One closed ring of dummies, both plates on VSS, surrounds it. The top plate of every capacitor faces the high-impedance side.

| Capacitor | Sub-units a side | Top plate | Bottom plate |
|---|---|---|---|
| C1 | 2 | VG1 | OUT1 |
| Cin | 2 | TOP1 | DIN |
| Cb | 2 | TOP1 (with Cin) | DFB |
| C2 | 2 | VG2 | OUT2 |
| Ca | 4 | TOP2 | DA |
| Cs1, Cs2 (sense) | 2 | CM1, CM2 | OUT1, OUT2 |
| Cr1, Cr2 (refresh) | 2 | RT1, RT2 | RB1, RB2 |

The writer draws the array from the placement map in the sized design. `midtank.capbank.check` refuses a map in which any sub-unit lacks a partner of the same capacitor and side at its point reflection through the centre, in which the P and N copies do not mirror about the vertical centre line, or whose dummy ring is not closed; `capbank.write_layout` runs it before drawing. The test is exact, not a centroid tolerance (tests/test_capbank.py moves one of eight sub-units of Ca by one pitch). The routing channels between rows alternate between bottom-plate nets on metal4 and top-plate nets on metal3, with a VSS guard track beside each row, so no OTA output runs beside or over a virtual-ground net. The array is 114.1 um by 105.1 um, 11,990 um2, as signoff's LVS reports it. Magic's extraction counts 2.48 fF between the plates of every sub-unit beyond the kit's model, the same on every sub-unit, so ratios hold while every capacitor reads about 3% large in the extracted netlist.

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

benches/clkgen.sp loads every line with the drawn switch cells of the table, then sweeps a replica of each switch kind at its node voltages against both its gate voltages (0.1 V steps, 5 mV across) and runs one period after half a period of start-up. The post script (`midtank.timing`) follows the conductance of every switch through the transient and takes every timing at the switches: open below 1% of the on-value, starting to open below 90%, fully on above 90%. Extracted cells, from `signoff run signoff/resonator.toml` for the row corners and `signoff sim signoff/resonator.toml clkgen --corner CORNER --at temp=T` for the crossing corners:

| Corner | Non-overlap (ns) | Order (ns) | Active (ns) | Driven plate on after top plate (ns) | Supply (uA) |
|---|---|---|---|---|---|
| tt 27 C | 1.301 | 0.423 | 22.915 | 0.145 | 93.5 |
| ss_hot | 1.451 | 0.473 | 22.670 | 0.158 | 94.1 |
| ff_cold | 1.144 | 0.370 | 23.159 | 0.133 | 92.6 |
| ss -40 C | 1.562 | 0.481 | 22.570 | 0.180 | 89.5 |
| ff 85 C | 1.083 | 0.365 | 23.194 | 0.122 | 102.8 |
| row | >= 1 | >= 0.3 | >= 22 | | <= 150 |

The active time row is the 22 ns that the settling equation takes. At ss_hot the non-overlap, the order, the switch edges and the lag of the driven plate take 2.33 ns of the 25 ns half period. The worst non-overlap at ss_hot is an output switch at 1.1 V on P1D opening against a refresh switch at VBN on P2 closing.

The delays rely on the junction and wiring capacitance of the drawn cell: on the schematic netlist, which has no diffusion areas, the same bench gives a non-overlap of 0.72 ns to 0.92 ns and an order of 0.21 ns to 0.27 ns at the three row corners, under both rows. The rows are judged after extraction. The routing from the clock generator to the switches is an estimate until the resonator layout exists.

## Supply budget

| Part | Current (uA) | From |
|---|---|---|
| OTA 1 | 184 to 189 | OTA bench, extracted, five corners (OTA design note) |
| OTA 2 | 184 to 189 | the same |
| bias cell with IBIAS | 86 to 88 | OTA bench (bias_ua), extracted, five corners |
| clock generator with every switch gate | 90 to 103 | clkgen bench, extracted, five corners |
| total | 542 (ss -40 C) to 569 (ff 85 C) | sum at each corner |
| row | <= 800 | |

The rows on the parts leave the total within 638 uA even where each part sits at its own limit (two OTAs at 200 uA, the bias cell at 88 uA, the clock generator at 150 uA). The switches draw no static current.
