# OTA and bias cell

The OTA is a fully differential folded cascode with an NMOS input pair (M1, M2) on a tail (M0), PMOS current sources (M3, M4), wide-swing PMOS and NMOS cascodes (M5 to M8) and NMOS sinks (M9, M10). The sinks' gates form the CMFB input, which the switched-capacitor common-mode feedback of the resonator drives. The output common mode follows VCM (0.9 V) through that loop. One bias cell serves both OTAs of the resonator.

The bias cell takes the 10 uA reference into a diode (MB0) whose gate line VBN biases the tails. The sinks run at the same current density and length as the tail, so VBN is also the reference level of the CMFB. A mirror of VBN (MB1) feeds the PMOS reference MP0 through the cascode MP4, whose gate is VCP, so MP0 sees the drain-source voltage of the sources M3 and M4 and the source current follows the finger ratio. Another mirror (MB2) feeds a long PMOS diode for the PMOS cascode gate VCP, and a PMOS mirror (MP2) feeds a long NMOS diode for the NMOS cascode gate VCN. VCMI is the gate of a diode-connected replica of one pair device (MN4, two fingers of the pair at about three quarters of its current density, so that it stays on 5 um fingers) stacked on a diode-connected replica of the tail (MN5), so VCMI = VGS(pair) + VGS(MN5) follows process and temperature. MN5 runs in weak inversion to keep VCMI low, because the PMOS mirror MP3 that feeds the stack loses its headroom first at slow and cold. Since step 4b a MOS capacitor MC (12 fingers of 5 um by 4 um, about 2 pF) holds VCMI, which the top plates of the sampling capacitors load at every phase edge in the resonator (resonator note, Charge injection); it carries no current, and the OTA benches and the model leave it out.

Every mirror is ratioed by equal 5 um fingers of equal length. The SKY130 models change with finger width, so a narrower reference finger would not carry the current density of the mirrored device, and the gm/ID tables are taken on 5 um fingers for the same reason.

## Ports

| Port | Cell | Direction | Description |
|---|---|---|---|
| VDD, VSS | both | supply | 1.8 V and ground |
| INP, INN | ota | input | differential input at VCMI |
| OUTP, OUTN | ota | output | differential output around 0.9 V |
| CMFB | ota | input | sink gate, driven by the common-mode feedback |
| VBN | ota | input | tail gate, from the bias cell's IBIAS line |
| VBP, VCP, VCN | both | ota input, bias output | PMOS source gate, PMOS cascode gate, NMOS cascode gate |
| IBIAS | bias | input | 10 uA reference into the diode MB0, also the VBN line |
| VCMI | bias | output | input common mode of the integrators |

## Hand sizing

The load is that of integrator 1 during its integration phase, with the capacitor values that the kT/C budget of the resonator suggests (C1 = Cin = 200 fF, Ca = Cb = 280 fF for a1 = a2 = 7/5) and 70 fF of pair gate and wiring capacitance on each virtual ground.

- Feedback factor: beta = C1 / (C1 + Cin + Cb + Cp) = 200 / 750 = 0.267.
- Load per side: C_Leff = Ca + C_out + C1 (1 - beta) + C_OTA = 280 + 150 + 147 + 20 = 600 fF, where C_out is the 150 fF per side that OUT1 and OUT2 must drive.
- Settling: 0.1% needs ln(1000) = 6.9 time constants in the 22 ns left of a half period, so tau = C_Leff / (beta gm) must be at most 3.2 ns. The open-loop unity-gain frequency with the load on the output must then be at least 6.9 / (2 pi beta 22 ns) = 187 MHz, which gives the 190 MHz row.
- Transconductance: gm = 2 pi 190 MHz x 600 fF = 0.72 mS at the weakest corner. The tail carries 140 uA (14 fingers against the one-finger reference), so each pair device runs at 70 uA. The pair has eight 5 um fingers at 0.25 um a side, the same gate area as 20 um at 0.5 um, so its input capacitance is unchanged, while its gm rises to 1.24 mS at ss 85 C (0.89 mS at 0.5 um). The switches and the common-mode sense capacitors of the resonator take that margin (resonator note, section Switches).
- Gain: finite gain shifts f0 and lowers Q. 60 dB keeps the f0 shift near a quarter of the 0.82% that the design equations give at A = 300. The PMOS side of the output resistance is gm5 ro5 (ro1 || ro3) and the NMOS side gm7 ro7 ro9. With sources and sinks at lengths of 0.5 um and 1 um and cascodes at 0.3 um and 0.5 um the gain is 63.7 dB to 66.1 dB over the sizing corners after extraction.
- Currents: 40 uA into the three-finger PMOS reference gives 93 uA in each seven-finger source, so each output branch carries about 23 uA. The OTA draws 183 uA to 189 uA, and two OTAs with the 86 uA that the bias cell draws by its finger ratios leave about 340 uA of the 800 uA row for the clock generator and the switches. The branch current also sets the slewing current of each output, which the settle bench must show to be enough.
- Phase margin: the non-dominant pole sits at the folding node, where the PMOS source (35 um) and the pair drain load the cascode's source. A PMOS cascode length of 0.3 um keeps this pole at 0.8 GHz to 1.1 GHz in the model, about three times the unity-gain frequency.
- Wide swing: VCP is set so that the PMOS sources keep at least 122 mV above their saturation voltage, and VCN so that the sinks keep at least 159 mV. At typical each output can move from 0.40 V (VDS9 + VDSAT7) to 1.33 V (VDD - VDS3 - VDSAT5) before a device leaves saturation, from the operating-point run below.

| Group | Devices | Type | W per finger (um) | L (um) | Fingers | Current at typical (uA) |
|---|---|---|---|---|---|---|
| pair | M1, M2 | nfet_01v8 | 5 | 0.25 | 8 | 69 |
| tail | M0 | nfet_01v8 | 5 | 1.0 | 14 | 139 |
| source | M3, M4 | pfet_01v8 | 5 | 0.5 | 7 | 93 |
| pcascode | M5, M6 | pfet_01v8 | 5 | 0.3 | 4 | 24 |
| ncascode | M7, M8 | nfet_01v8 | 5 | 0.5 | 2 | 24 |
| sink | M9, M10 | nfet_01v8 | 5 | 1.0 | 3 | 24 |
| reference, mirror | MB0, MB2 | nfet_01v8 | 5 | 1.0 | 1 | 10 |
| vbp_mirror | MB1 | nfet_01v8 | 5 | 1.0 | 4 | 40 |
| pdiode, pdiode_cascode | MP0, MP4 | pfet_01v8 | 5 | 0.5, 0.3 | 3, 4 | 40 |
| pmirror | MP2, MP3 | pfet_01v8 | 5 | 0.5 | 1 | 13 |
| pcascode_diode | MP1 | pfet_01v8 | 5 | 3.0 | 1 | 10 |
| ncascode_diode | MN3 | nfet_01v8 | 1.5 | 3.0 | 1 | 13 |
| pair_replica | MN4 | nfet_01v8 | 5 | 0.25 | 2 | 13 |
| tail_replica | MN5 | nfet_01v8 | 5 | 1.0 | 8 | 13 |

The sizes live in designs/hand.toml, which `midtank build` turns into the netlists and the layouts. The NMOS cascode-gate diode MN3 is the one device narrower than 5 um: a 5 um finger at the table's longest length would need about 40 uA to reach VCN, so it stays at 1.5 um and 13 uA, and the model reads VCN about 30 mV low (OTA model, below).

## OTA bench

benches/ota_ac.sp biases the OTA from the bias cell and 10 uA, drives the inputs at VCMI, and loads each output with 600 fF. A DC servo through a 1e9 s low-pass holds the differential output at zero, so offsets can't rail the open-loop OTA, and a bench common-mode loop drives CMFB from the output common mode. It prints the DC gain at 100 Hz, the unity-gain frequency, the phase margin there, the OTA's own supply current and the tail's drain-source voltage. The tail row asks for 300 mV, which is more than the largest tail saturation voltage of the five sizing corners (140 mV at ss 85 C, table below) plus 50 mV.

## Layout

`midtank build` draws both cells with Magic's sky130 device generators and writes the Magic script, the .mag views and the GDS under build/if5m/layout/ (from the sized design views/if5m/design.toml, which carries these sizes). The PMOS devices of the OTA sit in one n-well inside a closed N+ ring tied to VDD, in the order M3 M5 | M6 M4. The NMOS row has three closed P+ rings tied to VSS: M9, M7 and half of M0 on the left, the input quad M1 M2 | M2 M1 in the centre (each piece half of its device's fingers, so the two devices share a centroid), and the mirror image on the right. The gate pads face a routing channel between the rows, with one metal2 track per net and a metal1 column from every terminal to its track. The OTA covers 1282 um2 and the bias cell 630 um2, as signoff's LVS reports them.

## Results

Extracted layout (capacitance only), from `signoff sim signoff/resonator.toml ota --corner CORNER --at temp=T`, with the pair of eight fingers at 0.25 um:

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Current (uA) | Tail VDS (mV) |
|---|---|---|---|---|---|
| tt 27 C | 65.1 | 310 | 65.3 | 187 | 589 |
| ss_hot (ss 85 C) | 64.8 | 272 | 65.8 | 188 | 568 |
| ff_cold (ff -40 C) | 65.1 | 361 | 65.1 | 185 | 619 |
| ss -40 C | 66.1 | 350 | 64.0 | 184 | 649 |
| ff 85 C | 63.7 | 278 | 67.0 | 189 | 537 |
| row | >= 60 | >= 190 | >= 60 | <= 200 | >= 300 |

The ss runs carry high capacitance and resistance and the ff runs low, as in the specification's corner table. The thinnest margins are the supply current at ff 85 C (5%) and the phase margin at ss -40 C (4 degrees). Extraction costs about 6% of unity-gain frequency and 7 to 8 degrees of phase margin against the schematic, more than with the 0.5 um pair, because the shorter pair moves the folding-node pole down to about 0.8 GHz while the unity-gain frequency rises.

Schematic, from `signoff sim signoff/resonator.toml ota --schematic --corner CORNER --at temp=T`:

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Current (uA) | Tail VDS (mV) |
|---|---|---|---|---|---|
| tt 27 C | 65.1 | 329 | 72.8 | 187 | 589 |
| ss 85 C | 64.8 | 289 | 73.5 | 188 | 568 |
| ss -40 C | 66.1 | 372 | 71.6 | 184 | 649 |
| ff -40 C | 65.1 | 383 | 72.3 | 185 | 619 |
| ff 85 C | 63.7 | 293 | 74.2 | 189 | 537 |

### Operating point

benches/ota_op.sp prints |VDS| and |VDSAT| of every device that is not diode-connected, from `signoff sim signoff/resonator.toml ota_op --schematic --corner CORNER --at temp=T` (the margins are read from the run's log). The table gives VDS - VDSAT in mV.

| Device | tt 27 C | ss 85 C | ss -40 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|
| M0 tail | 470 | 429 | 553 | 523 | 400 |
| M1, M2 pair | 787 | 764 | 800 | 815 | 779 |
| M3, M4 source | 159 | 170 | 122 | 143 | 193 |
| M5, M6 PMOS cascode | 432 | 386 | 508 | 492 | 370 |
| M7, M8 NMOS cascode | 494 | 424 | 561 | 575 | 443 |
| M9, M10 sink | 192 | 220 | 171 | 159 | 205 |
| MB1 mirror to VBP | 521 | 570 | 428 | 464 | 611 |
| MB2 mirror to VCP | 243 | 261 | 200 | 227 | 290 |
| MP0 PMOS reference | 133 | 139 | 99 | 121 | 164 |
| MP4 reference cascode | 692 | 579 | 881 | 831 | 524 |
| MP2 mirror to VCN | 542 | 471 | 563 | 616 | 533 |
| MP3 mirror to VCMI | 215 | 237 | 107 | 179 | 312 |

Every device keeps more than 50 mV. The tail's saturation voltage is 119, 140, 96, 95 and 137 mV at these corners. VCMI is 1.39 V at typical and moves from 1.28 V (ff 85 C) to 1.52 V (ss -40 C). Each pair device carries 69 uA with a gm of 1.24 mS (ss 85 C) to 1.66 mS (ff -40 C).

This bench reads device quantities by their schematic names, so it runs on the schematic only, and signoff leaves it out of `signoff run` because no row uses it.

## OTA model

`midtank.ota` predicts the OTA from the gm/ID tables alone. It solves the bias cell and the OTA's operating point from the drawn sizes (the diodes, the cascoded PMOS reference, the replica stack, then the folding nodes with the outputs at 0.9 V), looks up each device's small-signal values at that point, and returns the DC gain, the unity-gain frequency with a given load, the folding-node pole and the phase margin from those two poles, the input-referred noise, the supply current, the gate area and the saturation margin of every device. The noise counts the pair, the PMOS sources and the sinks per side, 8kT/gm1 (gamma1 + gamma3 gm3/gm1 + gamma9 gm9/gm1) plus each device's flicker density carried from 1 kHz with its own slope. The flicker term is not small at 5 MHz: the nfet's flicker density falls only as f^-0.84, and at typical it is as large as the thermal term in the model. `ota.size` goes the other way, from the gm/ID, length and current of each group to whole 5 um fingers, with the bias cell following by current density. `midtank model designs/hand.toml` prints the model at the five sizing corners.

The model was compared with ngspice on the schematic (benches/ota_ac.sp and benches/ota_noise.sp, run by tests/test_ota.py at tt and by a one-off run of the same functions at the other corners):

| Corner | Gain (dB) model / ngspice | UGF (MHz) | Current (uA) | PM (deg) | Static-case noise (nV/rtHz) |
|---|---|---|---|---|---|
| tt 27 C | 65.7 / 65.1 | 340 / 329 | 187 / 187 | 69.5 / 72.8 | 45.7 / 47.2 |
| ss 85 C | 66.0 / 65.5 | 298 / 291 | 188 / 188 | 69.5 / 73.2 | 50.0 / 51.8 |
| ss -40 C | 67.5 / 66.9 | 389 / 379 | 184 / 183 | 67.7 / 71.2 | 38.3 / 42.7 |
| ff -40 C | 65.1 / 64.3 | 397 / 377 | 185 / 185 | 69.8 / 72.6 | 38.8 / 43.3 |
| ff 85 C | 63.6 / 62.9 | 305 / 290 | 189 / 189 | 71.5 / 74.5 | 49.5 / 52.5 |

The tests hold the typical corner to 3 dB of gain, 20% of unity-gain frequency, 5% of current, 5 degrees of phase margin, 20% of noise and 30 mV of saturation margin on the OTA's devices and the bias mirrors. The margins of the NMOS cascodes and sinks are the least accurate, 14 mV to 34 mV off over the five corners, because the model reads VCN from the narrow diode MN3. The model reads the schematic's operating point without junction capacitances, as the schematic has none, so the extracted phase margin is 7 to 8 degrees below the ngspice schematic figure and 4 to 6 degrees below the model's.

### Static noise case

benches/ota_noise.sp holds integrator 1 in a static feedback configuration: 200 fF input capacitors, 200 fF integrating capacitors with 1 GOhm across each, 280 fF for Cb on each virtual ground and 430 fF on each output. The resistors return each output to the opposite input through a bench source that shifts it by VCMI - VCM, so the inputs sit at VCMI as in the resonator, and they are noiseless. The bench prints every device's VDS and VDSAT, and the test fails it when a device is not saturated, before it reads the input-referred density at 5 MHz. That density is the OTA's own input noise times (Cin + C1 + Cb + Cp) / Cin, independent of the OTA's gain, which is the form the model predicts. The bench holds every device saturated at all five sizing corners (tests/test_ota.py).

## gm/ID tables

`make tables` (`midtank tables --pdk sky130`) sweeps nfet_01v8 and pfet_01v8, and the low-threshold nfet_01v8_lvt and pfet_01v8_lvt of the switches, at the five sizing corners, one ngspice process per device and corner. Each run sweeps VGS (20 mV steps) and VDS (50 mV steps) at ten source-bulk voltages up to 1.8 V, because the nfet of a switch to VCMI sits at VSB 1.27 V to 1.53 V, with one 5 um finger for each of 21 lengths from 0.15 um to 4 um (five lengths near the least length for the low-threshold devices), and adds .noise points at 1 kHz and 1 MHz for the thermal factor, the flicker density and its slope. The tables go to build/tables/sky130/ and are never committed. The last run took 408 s of ngspice CPU time for the twenty sweeps (`make tables` prints each sweep's time). Against a direct ngspice .op of a three-finger device at three points between grid points, gm, gds and cgg agree within 2% (tests/test_tables.py).
