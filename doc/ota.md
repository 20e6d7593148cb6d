# OTA and bias cell

The OTA is a fully differential folded cascode with an NMOS input pair (M1, M2) on a tail (M0), PMOS current sources (M3, M4), wide-swing PMOS and NMOS cascodes (M5 to M8) and NMOS sinks (M9, M10). The sinks' gates form the CMFB input, which the switched-capacitor common-mode feedback of the resonator drives. The output common mode follows VCM (0.9 V) through that loop. One bias cell serves both OTAs of the resonator.

The bias cell takes the 10 uA reference into a diode (MB0) whose gate line VBN biases the tails. The sinks run at the same current density and length as the tail, so VBN is also the reference level of the CMFB. Mirrors of VBN feed a PMOS diode for VBP and a long PMOS diode for the PMOS cascode gate VCP. A PMOS mirror feeds a long NMOS diode for the NMOS cascode gate VCN. VCMI is the gate of a diode-connected replica of one pair device (MN4, at the pair's current density) stacked on a diode-connected replica of the tail (MN5), so VCMI = VGS(pair) + VGS(MN5) follows process and temperature. MN5 runs in weak inversion to keep VCMI low, because the PMOS mirror MP3 that feeds the stack loses its headroom first at slow and cold.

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
- Transconductance: gm = 2 pi 190 MHz x 600 fF = 0.72 mS at the weakest corner. We run each pair device at 60 uA and a gm/ID near 15 S/A for 0.9 mS at typical, and at a length of 0.5 um, where the pair's width (21 um a side) keeps the input capacitance within the 70 fF assumed above.
- Gain: finite gain shifts f0 and lowers Q. 60 dB keeps the f0 shift near a quarter of the 0.82% that the design equations give at A = 300. The PMOS side of the output resistance is gm5 ro5 (ro1 || ro3) and the NMOS side gm7 ro7 ro9. With sources and sinks at lengths of 0.5 um and 1 um and cascodes at 0.3 um and 0.5 um the gain is 64 dB to 69 dB over the sizing corners.
- Currents: 120 uA tail, 100 uA in each PMOS source, 40 uA in each output branch, so each side can sink or source 40 uA while slewing. The OTA draws 156 uA to 174 uA, and two OTAs with the 50 uA of the bias cell leave more than 200 uA of the 800 uA row for the clock generator and the switches.
- Phase margin: the non-dominant pole sits at the folding node, where the PMOS source (30 um) and the pair drain load the cascode's source. The PMOS cascode length trades this pole against gain. On the extracted OTA at ss -40 C, 0.35 um gave a phase margin of 62.2 degrees and 0.3 um gives 64.1 degrees, while the gain at ff 85 C falls from 64.8 dB to 63.7 dB (OTA bench, `signoff sim signoff/resonator.toml ota --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=85`). We took 0.3 um. At 0.25 um the phase margin reached 66.1 degrees but the gain fell to 62.3 dB.
- Wide swing: VCP is set so that the PMOS sources keep at least 151 mV above their saturation voltage, and VCN so that the sinks keep at least 113 mV. At typical each output can move from 0.41 V (VDS9 + VDSAT7) to 1.33 V (VDD - VDS3 - VDSAT5) before a device leaves saturation, from the operating-point run below.

| Group | Devices | Type | W per finger (um) | L (um) | Fingers | Current (uA) |
|---|---|---|---|---|---|---|
| pair | M1, M2 | nfet_01v8 | 5.25 | 0.5 | 4 | 60 |
| tail | M0 | nfet_01v8 | 4.2 | 1.0 | 4 | 120 |
| source | M3, M4 | pfet_01v8 | 5.0 | 0.5 | 6 | 100 |
| pcascode | M5, M6 | pfet_01v8 | 5.0 | 0.3 | 4 | 40 |
| ncascode | M7, M8 | nfet_01v8 | 3.5 | 0.5 | 2 | 40 |
| sink | M9, M10 | nfet_01v8 | 2.8 | 1.0 | 2 | 40 |
| reference, mirror | MB0, MB1, MB2 | nfet_01v8 | 1.4 | 1.0 | 1 | 10 |
| pdiode, pmirror | MP0, MP2, MP3 | pfet_01v8 | 3.0 | 0.5 | 1 | 10 |
| pcascode_diode | MP1 | pfet_01v8 | 1.2 | 1.0 | 1 | 10 |
| ncascode_diode | MN3 | nfet_01v8 | 1.0 | 3.0 | 1 | 10 |
| pair_replica | MN4 | nfet_01v8 | 3.5 | 0.5 | 1 | 10 |
| tail_replica | MN5 | nfet_01v8 | 4.2 | 1.0 | 6 | 10 |

The sizes live in designs/hand.toml, which `midtank build` turns into the netlists and the layouts.

## OTA bench

benches/ota_ac.sp biases the OTA from the bias cell and 10 uA, drives the inputs at VCMI, and loads each output with 600 fF. A DC servo through a 1e9 s low-pass holds the differential output at zero, so offsets can't rail the open-loop OTA, and a bench common-mode loop drives CMFB from the output common mode. It prints the DC gain at 100 Hz, the unity-gain frequency, the phase margin there, the OTA's own supply current and the tail's drain-source voltage. The tail row asks for 300 mV, which is the largest tail saturation voltage of the five sizing corners (248 mV at ss 85 C, table below) plus 50 mV.

## Layout

`midtank build` draws both cells with Magic's sky130 device generators and writes the Magic script, the .mag views and the GDS under build/hand/layout/. The PMOS devices of the OTA sit in one n-well inside a closed N+ ring tied to VDD, in the order M3 M5 | M6 M4. The NMOS row has three closed P+ rings tied to VSS: M9, M7 and half of M0 on the left, the input quad M1 M2 | M2 M1 in the centre (each piece half of its device's fingers, so the two devices share a centroid), and the mirror image on the right. The gate pads face a routing channel between the rows, with one metal2 track per net and a metal1 column from every terminal to its track. The OTA is 34.1 um x 24.7 um (840 um2) and the bias cell 405 um2, as signoff's LVS reports them.

## Results

Extracted layout, from `signoff run signoff/resonator.toml` for tt, ss_hot and ff_cold and from `signoff sim signoff/resonator.toml ota --corner CORNER --at temp=T` for the two crossing corners:

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Current (uA) | Tail VDS (mV) |
|---|---|---|---|---|---|
| tt 27 C | 66.3 | 226 | 72.1 | 166 | 600 |
| ss_hot (ss 85 C) | 65.6 | 205 | 73.0 | 174 | 581 |
| ff_cold (ff -40 C) | 67.2 | 259 | 69.9 | 156 | 629 |
| ss -40 C | 69.3 | 259 | 64.1 | 159 | 656 |
| ff 85 C | 63.7 | 201 | 75.5 | 171 | 554 |
| row | >= 60 | >= 190 | >= 60 | <= 200 | >= 300 |

The ss runs carry high capacitance and resistance and the ff runs low, as in the specification's corner table. The thinnest margins are the unity-gain frequency at ff 85 C (6%) and the phase margin at ss -40 C (4 degrees). Extraction costs 3% to 6% of unity-gain frequency and 5 to 7 degrees of phase margin against the schematic.

Schematic, from `signoff sim signoff/resonator.toml ota --schematic --corner CORNER --at temp=T`:

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Current (uA) | Tail VDS (mV) |
|---|---|---|---|---|---|
| tt 27 C | 66.3 | 234 | 77.1 | 166 | 600 |
| ss 85 C | 65.6 | 211 | 78.0 | 174 | 581 |
| ss -40 C | 69.3 | 275 | 70.8 | 159 | 656 |
| ff -40 C | 67.2 | 269 | 75.2 | 156 | 629 |
| ff 85 C | 63.7 | 206 | 79.6 | 171 | 554 |

### Operating point

benches/ota_op.sp prints |VDS| and |VDSAT| of every device that is not diode-connected, from `signoff sim signoff/resonator.toml ota_op --schematic --corner CORNER --at temp=T`. The table gives VDS - VDSAT in mV.

| Device | tt 27 C | ss 85 C | ss -40 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|
| M0 tail | 391 | 332 | 480 | 464 | 318 |
| M1, M2 pair | 731 | 692 | 727 | 770 | 734 |
| M3, M4 source | 163 | 174 | 155 | 151 | 175 |
| M5, M6 PMOS cascode | 449 | 395 | 522 | 516 | 391 |
| M7, M8 NMOS cascode | 472 | 395 | 519 | 556 | 433 |
| M9, M10 sink | 143 | 156 | 180 | 133 | 113 |
| MB1 mirror to VBP | 421 | 447 | 346 | 390 | 499 |
| MB2 mirror to VCP | 153 | 142 | 116 | 165 | 199 |
| MP2 mirror to VCN | 511 | 427 | 532 | 599 | 503 |
| MP3 mirror to VCMI | 167 | 171 | 68 | 148 | 254 |

Every device keeps more than 50 mV. The tail's saturation voltage is 209, 248, 174, 164 and 235 mV at these corners. VCMI is 1.42 V at typical and moves from 1.32 V (ff 85 C) to 1.55 V (ss -40 C). Each pair device carries 60 uA to 68 uA with a gm of 0.84 mS (ff 85 C) to 1.18 mS (ss -40 C).

This bench reads device quantities by their schematic names, so it runs on the schematic only, and signoff leaves it out of `signoff run` because no row uses it.
