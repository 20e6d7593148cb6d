"""The resonator top cell: two OTAs, the bias cell, the clock generator, the switches and the capacitor array.

Integrator 1 samples INP and OUT2 on p1 and integrates on p2; integrator 2 samples OUT1 on p2 and
integrates on p1. Top plates go to VCMI on the sampling phase and to the virtual ground on the
integration phase, on p1 and p2; the driven plates switch on the delayed phases p1d and p2d, so the
top-plate switch has opened before the driven plate moves. Each OTA's refresh capacitors of the
switched-capacitor common-mode loop join its outputs and its CMFB node while it does not integrate,
and go to VCM and VBN (the IBIAS node, the gate voltage of the OTA's tail and sinks) while it does.
"""

from .cells import Design
from .errors import MidtankError

PORTS = ("VDD", "VSS", "CLK", "IBIAS", "VCM", "INP", "INN", "OUT1P", "OUT1N", "OUT2P", "OUT2N")

# Phase lines and their complements: a switch's nfet takes the phase, its pfet the complement
PHASES = {"1": ("P1", "P1B"), "2": ("P2", "P2B"), "1d": ("P1D", "P1DB"), "2d": ("P2D", "P2DB")}

# Each switch a side, as (name, kind, phase, terminal A, terminal B); {s} is the side (P or N) and {o}
# the other side. The feedback from integrator 2 is crossed, which makes the loop's feedback negative.
SWITCHES = (
    # integrator 1: Cin and Cb share their top plate
    ("T1R{s}", "top", "1", "TOP1{s}", "VCMI"),
    ("T1G{s}", "top", "2", "TOP1{s}", "VG1{s}"),
    ("IN{s}", "input", "1d", "IN{s}", "DIN{s}"),
    ("DIN{s}", "vcm", "2d", "DIN{s}", "VCM"),
    ("FB{s}", "output", "1d", "OUT2{o}", "DFB{s}"),
    ("DFB{s}", "vcm", "2d", "DFB{s}", "VCM"),
    # integrator 2
    ("T2R{s}", "top", "2", "TOP2{s}", "VCMI"),
    ("T2G{s}", "top", "1", "TOP2{s}", "VG2{s}"),
    ("A{s}", "output", "2d", "OUT1{s}", "DA{s}"),
    ("DA{s}", "vcm", "1d", "DA{s}", "VCM"),
    # common-mode refresh of OTA 1 (integrates on p2) and OTA 2 (integrates on p1)
    ("R1T{s}", "cmfb", "1", "RT1{s}", "CM1"),
    ("R1B{s}", "cmfb", "1", "RB1{s}", "OUT1{s}"),
    ("R1V{s}", "cmfb", "2", "RT1{s}", "IBIAS"),
    ("R1M{s}", "cmfb", "2", "RB1{s}", "VCM"),
    ("R2T{s}", "cmfb", "2", "RT2{s}", "CM2"),
    ("R2B{s}", "cmfb", "2", "RB2{s}", "OUT2{s}"),
    ("R2V{s}", "cmfb", "1", "RT2{s}", "IBIAS"),
    ("R2M{s}", "cmfb", "1", "RB2{s}", "VCM"),
)


def switch_count(kind: str, phase: str) -> int:
    """Switches of a kind on a phase line, both sides."""
    return 2 * sum(1 for _, k, p, _, _ in SWITCHES if k == kind and p == phase)


def subckt(design: Design) -> str:
    """The top cell as a subcircuit; the subcells come from their own netlists."""
    if not design.switches or design.bank is None:
        raise MidtankError(f"{design.path}: the resonator needs a sized design with [switches] and [capbank]")
    from . import capbank

    lines = [f".subckt resonator {' '.join(PORTS)}"]
    lines.append("Xbias VDD VSS IBIAS VBP VCP VCN VCMI bias")
    # The OTA's INN drives OUTP inverting, so the virtual ground on the P side takes INN.
    for stage in ("1", "2"):
        lines.append(f"Xota{stage} VDD VSS VG{stage}N VG{stage}P OUT{stage}P OUT{stage}N CM{stage} IBIAS VBP VCP VCN ota")
    lines.append("Xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clkgen")
    lines.append(f"Xcap {' '.join(capbank.PORTS)} capbank")
    for side, other in (("P", "N"), ("N", "P")):
        for name, kind, phase, a, b in SWITCHES:
            gate, gate_bar = PHASES[phase]
            a, b = (net.format(s=side, o=other) for net in (a, b))
            lines.append(f"XS{name.format(s=side)} VDD VSS {a} {b} {gate} {gate_bar} tgate_{kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
