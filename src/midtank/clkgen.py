import math

from .cells import L_MIN, SIZE_STEP, SWITCH_KINDS, W_MIN, Cell, Device, Size, Switch
from .errors import MidtankError

PORTS = ("VDD", "VSS", "CLK", "P1", "P1B", "P2", "P2B", "P1D", "P1DB", "P2D", "P2DB")

# Switches on each phase line, both sides of the resonator; the complement line drives their pfets
LOADS = {
    "P1": (("top", 4), ("cmfb", 8)),
    "P2": (("top", 4), ("cmfb", 8)),
    "P1D": (("input", 2), ("output", 2), ("vcm", 2)),
    "P2D": (("vcm", 4), ("output", 2)),
}

# Gate capacitance of an on device per um of width, overlap plus area times L: cgg of the tt 27 C gm/ID
# tables at VGS 1.8 V, VDS 0 and VSB 0, fitted over L from 0.15 um to 1 um (1.52 fF/um and 1.36 fF/um at
# 0.15 um). The switches' low-threshold devices have the same oxide; their tables give cgg within 2% of
# these figures at 0.15 um and 0.35 um.
GATE_OVERLAP = {"nfet": 0.35e-15, "pfet": 0.24e-15}  # F/um
GATE_AREA = {"nfet": 7.8e-15, "pfet": 7.47e-15}  # F/um2
ROUTING = 30e-15  # F, estimated routing of each phase line to its switches

# GATE SIZING
FANOUT = 4  # line drivers and the gates ahead of them
FAST_FANOUT = 2  # complement predrivers and the clock input, to keep the skew between lines small
P_RATIO = 2.0  # pfet to nfet width of a gate
W_FINGER_MAX = {"nfet": 4.0, "pfet": 6.0}  # um, so the two rows come out about as wide
DRIVER_W_MAX = 40.0  # um of nfet in one final driver

# DELAYS
# Each delay is two inverters whose timed edge rises through a weak pfet and falls through a strong
# nfet. Timed by a pfet of about 0.35 um, such a delay changes some 1.2 times between ff -40 C and
# ss 85 C, against about 1.45 for minimum-length inverters, so the non-overlap and the order keep their
# margins at both ends. The weak pfet charges a pfet gate capacitor tied to VDD, which stays in
# inversion over the part of the rise that counts, so the wiring adds only about a quarter. The order
# delay holds the driven-plate phase after its top-plate phase, and the feedback delay holds the other
# phase off after it.
DELAY_NFET = Size(1.0, L_MIN, 1)
DELAY_PFET = Size(W_MIN["pfet"], L_MIN, 1)  # second stage, whose timed edge falls
DELAY_CAP = Size(6.0, 0.5, 1)  # about 24 fF
ORDER_PFET = Size(1.8, 0.35, 1)
FEEDBACK_PFET = Size(0.68, 0.35, 1)
CLOCK_PASS = Size(3.0, L_MIN, 1)  # matches the delay of the clock inverter on the other branch


def line_load(phase: str, switches: dict[str, Switch]) -> tuple[float, float]:
    """Gate capacitance on a phase line and on its complement, F, routing included."""
    if phase not in LOADS:
        raise MidtankError(f"unknown phase '{phase}'; the phases are {', '.join(LOADS)}")
    nfet = pfet = ROUTING
    for kind, count in LOADS[phase]:
        if kind not in switches:
            raise MidtankError(f"clkgen: no size for the {kind} switch on {phase}")
        nfet += count * gate_capacitance("nfet", switches[kind].nfet)
        pfet += count * gate_capacitance("pfet", switches[kind].pfet)
    return nfet, pfet


def gate_capacitance(kind: str, size: Size) -> float:
    return size.w * size.fingers * (GATE_OVERLAP[kind] + GATE_AREA[kind] * size.l)


def _per_um(kind: str) -> float:
    return GATE_OVERLAP[kind] + GATE_AREA[kind] * L_MIN


def _size(width: float, kind: str) -> Size:
    width = max(width, W_MIN[kind])
    fingers = math.ceil(width / W_FINGER_MAX[kind] - 1e-9)
    per_finger = max(W_MIN[kind], round(width / fingers / SIZE_STEP) * SIZE_STEP)
    return Size(round(per_finger, 2), L_MIN, fingers)


# GATES

class _Builder:
    def __init__(self):
        self.devices: list[Device] = []

    def _pair(self, name: str, n: Size, p: Size, net_in: str, net_out: str) -> float:
        self.devices += [Device(f"N{name}", "nfet", n, net_out, net_in, "VSS", "VSS"),
                         Device(f"P{name}", "pfet", p, net_out, net_in, "VDD", "VDD")]
        return gate_capacitance("nfet", n) + gate_capacitance("pfet", p)

    def inverter(self, name: str, net_in: str, net_out: str, load: float, fanout: float = FANOUT) -> float:
        """Inverter with the given fanout into load; returns its input capacitance."""
        wn = min(load / fanout / (_per_um("nfet") + P_RATIO * _per_um("pfet")), DRIVER_W_MAX)
        return self._pair(name, _size(wn, "nfet"), _size(P_RATIO * wn, "pfet"), net_in, net_out)

    def nor(self, name: str, first: str, second: str, net_out: str, load: float) -> float:
        """Two-input NOR with the drive of an inverter at FANOUT; second is the input next to the output."""
        wn = load / FANOUT / (_per_um("nfet") + P_RATIO * _per_um("pfet"))
        n, p = _size(wn, "nfet"), _size(2 * P_RATIO * wn, "pfet")
        middle = f"{net_out}S"
        self.devices += [Device(f"N{name}A", "nfet", n, net_out, first, "VSS", "VSS"),
                         Device(f"N{name}B", "nfet", n, net_out, second, "VSS", "VSS"),
                         Device(f"P{name}A", "pfet", p, middle, first, "VDD", "VDD"),
                         Device(f"P{name}B", "pfet", p, net_out, second, middle, "VDD")]
        return gate_capacitance("nfet", n) + gate_capacitance("pfet", p)

    def delay(self, name: str, net_in: str, net_out: str, pfet: Size) -> float:
        """Delays a falling net_in to a falling net_out; the rising edge passes quickly."""
        middle = f"{name}1"
        load = self._pair(f"{name}1", DELAY_NFET, pfet, net_in, middle)
        self.devices.append(Device(f"P{name}C", "pfet", DELAY_CAP, "VDD", middle, "VDD", "VDD"))
        self._pair(f"{name}2", DELAY_NFET, DELAY_PFET, middle, net_out)
        return load

    def pass_gate(self, name: str, net_in: str, net_out: str, size: Size):
        self.devices += [Device(f"N{name}", "nfet", size, net_out, "VDD", net_in, "VSS"),
                         Device(f"P{name}", "pfet", size, net_out, "VSS", net_in, "VDD")]


def _branch(build: _Builder, phase: int, clock: str, switches: dict[str, Switch]) -> float:
    """One phase and its delayed copy; returns the load on the clock input."""
    top, late = f"P{phase}", f"P{phase}D"
    other = 3 - phase
    enable = f"E{phase}"

    # line drivers
    top_n, top_p = line_load(top, switches)
    late_n, late_p = line_load(late, switches)
    top_driver = build.inverter(top, f"A{phase}", top, top_n)
    top_b_driver = build.inverter(f"{top}B", f"B{phase}", f"{top}B", top_p)
    late_driver = build.inverter(late, f"AD{phase}", late, late_n)
    late_b_driver = build.inverter(f"{late}B", f"BD{phase}", f"{late}B", late_p)

    # predrivers
    b_gate = build.inverter(f"B{phase}", f"A{phase}", f"B{phase}", top_b_driver, FAST_FANOUT)
    bd_gate = build.inverter(f"BD{phase}", f"AD{phase}", f"BD{phase}", late_b_driver, FAST_FANOUT)
    a_gate = build.inverter(f"A{phase}", enable, f"A{phase}", top_driver + b_gate)

    # the delayed phase rises with its phase and falls after the order delay
    held = f"E{phase}D"
    order = build.delay(f"O{phase}", enable, held, ORDER_PFET)
    ad_gate = build.nor(f"AD{phase}", enable, held, f"AD{phase}", late_driver + bd_gate)

    # enable, held off while the other delayed phase is on
    build.delay(f"F{other}", f"P{other}D", f"F{other}", FEEDBACK_PFET)
    return build.nor(f"E{phase}", clock, f"F{other}", enable, a_gate + order + ad_gate)


def cell(switches: dict[str, Switch]) -> Cell:
    for kind in SWITCH_KINDS:
        if kind not in switches:
            raise MidtankError(f"clkgen: no size for the {kind} switch")
    build = _Builder()
    first = _branch(build, 1, "CLKB", switches)
    _branch(build, 2, "CLKD", switches)
    build.inverter("CLKB", "CLK", "CLKB", first, FAST_FANOUT)
    build.pass_gate("CLKD", "CLK", "CLKD", CLOCK_PASS)
    return Cell("clkgen", PORTS, tuple(build.devices))
