# Resonator

The resonator is the two-integrator LDI loop of the midtank architecture (section The resonator), built from two of the OTAs of the OTA design note and one bias cell. Only the OTA and the bias cell are drawn today. This note holds the rules that the resonator's benches and equations must follow once they are built.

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
