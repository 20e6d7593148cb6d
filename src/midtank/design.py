import math
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np
from scipy import linalg

from .errors import MidtankError

BOLTZMANN = 1.380649e-23
MIM_LOW = 0.89  # cap_mim_m3_1 at the low corner, 1.78 against 2.0 fF/um2
MIM_HIGH = 1.115  # cap_mim_m3_1 at the high corner, 2.23 against 2.0 fF/um2 (sw_cap_mim_ca of the kit's corners)


def kelvin(celsius: float) -> float:
    return celsius + 273.15


# CRITERION

def q_criterion(f0: float, bandwidth: float) -> float:
    """The Q that keeps the in-band quantization noise near its ideal: Q >> sqrt(3) f0/BW."""
    return math.sqrt(3) * f0 / bandwidth


# CAPACITOR RATIOS

@dataclass(frozen=True)
class Ratio:
    ca: int  # units a side
    c2: int
    cb: int
    c1: int
    cin: int

    @property
    def a1(self) -> Fraction:
        return Fraction(self.ca, self.c2)

    @property
    def a2(self) -> Fraction:
        return Fraction(self.cb, self.c1)

    @property
    def b(self) -> Fraction:
        return Fraction(self.cin, self.c1)

    @property
    def units(self) -> int:
        return self.ca + self.c2 + self.cb + self.c1 + self.cin

    @property
    def swing(self) -> float:
        """|V2| / |V1| at fs/4."""
        return float(self.a1) / math.sqrt(2)


def ratios(most: int = 12, b: int = 1) -> list[Ratio]:
    """Every unit choice with a1 a2 = 2 exactly, in lowest terms, fewest units first."""
    found = []
    for c1 in range(1, most + 1):
        for cb in range(1, most + 1):
            for c2 in range(1, most + 1):
                for ca in range(1, most + 1):
                    if ca * cb != 2 * c2 * c1:
                        continue
                    if math.gcd(ca, c2) != 1 or math.gcd(cb, c1) != 1:
                        continue
                    found.append(Ratio(ca, c2, cb, c1, b * c1))
    return sorted(found, key=lambda ratio: (ratio.units, abs(math.log(ratio.swing))))


def f0_shift_pct(product_error: float) -> float:
    """f0 shift for a relative error in a1 a2 around 2: cos(theta) = 1 - a1 a2 / 2."""
    theta = math.acos(1 - 2 * (1 + product_error) / 2)
    return (theta / (math.pi / 2) - 1) * 100


# RESONANCE

@dataclass(frozen=True)
class Resonance:
    theta: float  # pole angle, rad a sample
    radius: float

    @property
    def f0_ratio(self) -> float:
        """f0 over fs/4."""
        return self.theta / (math.pi / 2)

    @property
    def f0_error_pct(self) -> float:
        return (self.f0_ratio - 1) * 100

    @property
    def q(self) -> float:
        """theta/(2 ln(1/r)), negative for a growing ring."""
        if self.radius == 1:
            return math.inf
        return self.theta / (2 * math.log(1 / self.radius))


def _leaks(gain, s1: float, s2: float, held: tuple[float, float] = (0.0, 0.0)) -> tuple[list[float], list[float]]:
    """Leak pole and gain factor of each integrator for one gain or one gain each. held is the part of
    S_i that stays on the virtual ground through the hold (its wiring and the OTA's input), whose charge
    at -x/A is kept from one phase to the next, where the sampling capacitors' is reset."""
    gains = (gain, gain) if np.isscalar(gain) else tuple(gain)
    if len(gains) != 2 or min(gains) <= 0:
        raise MidtankError(f"gain must be positive, one value or two: {gain!r}")
    poles, factors = [], []
    for amplifier, share, kept in zip(gains, (s1, s2), held):
        if amplifier == math.inf:
            poles.append(1.0)
            factors.append(1.0)
            continue
        poles.append((1 + (1 + kept) / amplifier) / (1 + (1 + share) / amplifier))
        factors.append(1 / (1 + (1 + share) / amplifier))
    return poles, factors


@dataclass(frozen=True)
class Transfer:
    """One integrator's charge transfer as fractions of its settled step: missing at its output at the end
    of the phase, missing on the next stage's sampling capacitor then, and arriving late in the hold.

    The next stage's capacitor starts the phase empty and charges to the output's starting value, x:
    behind is the part of x it still lacks at the end, disturbance the output's own deviation then per x,
    and shift the change of the held output per x, from the charge that the disturbance leaves behind the
    top switch."""
    missing: float = 0.0
    missing_next: float = 0.0
    late: float = 0.0
    behind: float = 0.0
    shift: float = 0.0
    disturbance: float = 0.0

    @property
    def lost(self) -> float:
        return self.missing - self.late


SETTLED = Transfer()
RADIUS_ROUNDING = 1e-12  # a pole radius this close to one is on the unit circle


def loop_matrix(a1: float, a2: float, gain, s1: float, s2: float,
                transfers: tuple[Transfer, Transfer] = (SETTLED, SETTLED),
                held: tuple[float, float] = (0.0, 0.0)) -> np.ndarray:
    """State matrix of the loop over one period, on (x1, x2, v1): each integrator's output after its hold
    and the sample of integrator 1 that integrator 2 took.

    Integrator 2 integrates first, from v1, and integrator 1 takes its sample; integrator 1 then
    integrates the sample of integrator 2, which takes v1. Each step is (p - 1) x + g a v, of which
    1 - missing_next reaches the next stage's capacitor and 1 - missing + late stays at the output."""
    (p1, p2), (g1, g2) = _leaks(gain, s1, s2, held)
    first, second = transfers
    # integrator 2 from v1
    start2 = np.array([0.0, 1.0, 0.0])
    step2 = np.array([0.0, p2 - 1, g2 * a1])
    x2 = (1 + second.shift) * start2 + (1 - second.missing + second.late) * step2
    v2 = (1 - second.behind) * start2 + (1 - second.missing_next) * step2

    # integrator 1 from v2
    start1 = np.array([1.0, 0.0, 0.0])
    step1 = np.array([p1 - 1, 0.0, 0.0]) - g1 * a2 * v2
    x1 = (1 + first.shift) * start1 + (1 - first.missing + first.late) * step1
    v1 = (1 - first.behind) * start1 + (1 - first.missing_next) * step1
    return np.array([x1, x2, v1])


def resonance(a1: float, a2: float, gain, s1: float, s2: float,
              transfers: tuple[Transfer, Transfer] = (SETTLED, SETTLED),
              held: tuple[float, float] = (0.0, 0.0)) -> Resonance:
    """Poles of the LDI loop with finite gain and each integrator's incomplete transfer; gain is one value
    or one for each integrator, and held the share of S_i that the virtual ground keeps."""
    roots = np.linalg.eigvals(loop_matrix(a1, a2, gain, s1, s2, transfers, held))
    upper = roots[np.argmax(roots.imag)]
    if upper.imag <= 0:
        raise MidtankError("the loop has real poles: no resonance")
    radius = float(abs(upper))
    return Resonance(float(np.angle(upper)), 1.0 if abs(radius - 1) < RADIUS_ROUNDING else radius)


# SETTLING

@dataclass(frozen=True)
class Integrator:
    """One integrator in its integration phase; capacitances in F, a side."""
    c_integrate: float
    c_sampling: float  # every sampling capacitor switched onto the virtual ground
    c_parasitic: float  # OTA input and wiring on the virtual ground
    c_next: float  # the next stage's sampling capacitor on the output
    c_load: float  # external load and the common-mode sense capacitor on the output
    c_ota: float = 0.0  # the OTA's own output capacitance
    r_switch: float = 0.0  # both switches in series with the sampling capacitors
    r_next: float = 0.0  # both switches in series with the next stage's sampling capacitor
    r_drive: float = 0.0  # the driven-plate side's part of r_switch
    r_next_drive: float = 0.0  # the output side's part of r_next
    c_top: float = 0.0  # top-plate net to ground, between the sampling capacitors and the top switch
    c_drive: float = 0.0  # driven-plate net to ground
    c_next_top: float = 0.0  # the next stage's top-plate net
    c_next_drive: float = 0.0  # the next stage's driven-plate net

    @property
    def beta(self) -> float:
        return self.c_integrate / (self.c_integrate + self.c_sampling + self.c_parasitic)

    @property
    def c_effective(self) -> float:
        return self.c_load + self.c_next + self.c_ota + self.c_integrate * (1 - self.beta)


@dataclass(frozen=True)
class Amplifier:
    gm: float  # pair transconductance, S
    i_slew: float  # differential output slewing current, A
    v_linear: float  # differential input below which the pair is linear, V
    pole2: float = math.inf  # non-dominant pole, Hz


@dataclass(frozen=True)
class Settling:
    error: float  # fraction of the step left at the end, at the output
    tau: float
    slew_time: float
    linear_time: float
    error_next: float = 0.0  # the same on the next stage's sampling capacitor


NODE_FLOOR = 1e-18  # F to ground on every node, so two plates joined by a capacitor alone still solve


class _Network:
    """Nodal equations C dv/dt = -G v of a small linear circuit; a zero resistance joins its nodes."""

    def __init__(self, names: list[str]):
        self.parent = {name: name for name in names}
        self.elements = []

    def _root(self, name: str) -> str:
        while self.parent[name] != name:
            name = self.parent[name]
        return name

    def join(self, a: str, b: str):
        a, b = self._root(a), self._root(b)
        if a != b:
            if b == "0":
                a, b = b, a
            self.parent[b] = a

    def add(self, kind: str, a: str, b: str, value: float):
        if kind == "r" and value <= 0:
            self.join(a, b)
        elif value > 0 or kind == "gm":
            self.elements.append((kind, a, b, value))

    def matrices(self) -> tuple[list[str], np.ndarray, np.ndarray]:
        nodes = sorted({self._root(name) for name in self.parent} - {"0"})
        index = {name: position for position, name in enumerate(nodes)}
        size = len(nodes)
        capacitance = np.eye(size) * NODE_FLOOR
        conductance = np.zeros((size, size))
        for kind, a, b, value in self.elements:
            a, b = index.get(self._root(a)), index.get(self._root(b))
            if kind == "gm":
                # a current of value v(b) out of node a
                if a is not None and b is not None:
                    conductance[a, b] += value
                continue
            matrix, amount = (capacitance, value) if kind == "c" else (conductance, 1 / value)
            for first, second, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if first is not None and second is not None:
                    matrix[first, second] += sign * amount
        return nodes, capacitance, conductance

    def index(self, nodes: list[str], name: str) -> int | None:
        root = self._root(name)
        return None if root == "0" else nodes.index(root)


def _ota(network: _Network, amplifier: Amplifier):
    if math.isfinite(amplifier.pole2):
        network.add("c", "current", "0", 1 / (2 * math.pi * amplifier.pole2))
        network.add("gm", "current", "current", 1.0)
        network.add("gm", "current", "ground", -amplifier.gm)
        network.add("gm", "out", "current", 1.0)
    else:
        network.add("gm", "out", "ground", amplifier.gm)


def _integration(integrator: Integrator, amplifier: Amplifier) -> _Network:
    """The integration phase: the sampling capacitors between their driven and top plates, the next
    stage's capacitor between its driven and top plates; a zero resistance joins its nodes."""
    network = _Network(["0", "drive", "top", "ground", "out", "next_drive", "next_top", "current"])
    c_out = integrator.c_load + integrator.c_ota
    network.add("r", "drive", "0", integrator.r_drive)
    network.add("r", "top", "ground", integrator.r_switch - integrator.r_drive)
    network.add("c", "drive", "0", integrator.c_drive)
    network.add("c", "drive", "top", integrator.c_sampling)
    network.add("c", "top", "0", integrator.c_top)
    network.add("c", "ground", "0", integrator.c_parasitic)
    network.add("c", "ground", "out", integrator.c_integrate)
    network.add("c", "out", "0", c_out)
    network.add("r", "out", "next_drive", integrator.r_next_drive)
    network.add("c", "next_drive", "0", integrator.c_next_drive)
    network.add("c", "next_drive", "next_top", integrator.c_next)
    network.add("c", "next_top", "0", integrator.c_next_top)
    network.add("r", "next_top", "0", integrator.r_next - integrator.r_next_drive)
    _ota(network, amplifier)
    return network


def _hold(integrator: Integrator, amplifier: Amplifier) -> _Network:
    """The hold that follows: the top switch and the next stage's capacitor are open."""
    network = _Network(["0", "ground", "out", "current"])
    network.add("c", "ground", "0", integrator.c_parasitic)
    network.add("c", "ground", "out", integrator.c_integrate)
    network.add("c", "out", "0", integrator.c_load + integrator.c_ota)
    _ota(network, amplifier)
    return network


def _evolve(network: _Network, state: dict[str, float], time: float) -> dict[str, float]:
    """Node voltages after the given time from the given ones; nodes not named start at zero."""
    nodes, capacitance, conductance = network.matrices()
    start = np.zeros(len(nodes))
    for name, value in state.items():
        position = network.index(nodes, name) if name in network.parent else None
        if position is not None:
            start[position] = value
    if time > 0:
        start = linalg.expm(-np.linalg.solve(capacitance, conductance) * time) @ start
    return {name: (0.0 if network.index(nodes, name) is None else float(start[network.index(nodes, name)]))
            for name in network.parent}


def _response(integrator: Integrator, amplifier: Amplifier, time: float, hold: float = 0.0) -> Transfer:
    """A unit charge on the sampling capacitors at the start of the phase, from the nodal equations of
    the integration phase and then of the hold: the fractions of the settled step missing at the output
    and on the next stage's capacitor at the end of the phase, and the part that reaches the output in
    the hold. The driven plates start one charge over c_sampling below their end value."""
    network = _integration(integrator, amplifier)
    nodes, capacitance, _ = network.matrices()
    drive = network.index(nodes, "drive")
    top = network.index(nodes, "top")
    ground = network.index(nodes, "ground")
    if drive is not None:
        start = {"drive": -1 / integrator.c_sampling}
    elif top is not None and top != ground:
        # the driven plate already at VCM: the charge sits on the top node and whatever is on it
        start = {"top": 1 / capacitance[top, top]}
    else:
        # both switches ideal: the charge spreads over the virtual ground and the output at once
        out = network.index(nodes, "out")
        grounded = capacitance[ground, ground] - capacitance[ground, out] ** 2 / capacitance[out, out]
        start = {"ground": 1 / grounded}
        start["out"] = -start["ground"] * capacitance[ground, out] / capacitance[out, out]
    final = -1 / integrator.c_integrate

    def sample(state: dict) -> float:
        # the charge the next stage takes: its capacitor's and that of its top-plate net, which joins the
        # capacitor's top plate on the next stage's virtual ground
        spread = integrator.c_next_top / integrator.c_next if integrator.c_next > 0 else 0.0
        return state["next_drive"] - state["next_top"] - spread * state["next_top"]

    end = _evolve(network, start, time)
    missing = (final - end["out"]) / final
    missing_next = (final - sample(end)) / final
    late = behind = shift = disturbance = 0.0
    if hold > 0:
        hold_network = _hold(integrator, amplifier)
        keep = ("ground", "out", "current")
        held = _evolve(hold_network, {name: end[name] for name in keep}, hold)
        late = (held["out"] - end["out"]) / final

        # the next stage's capacitor, empty at the start, against an output at one
        drive_apart = network.index(nodes, "next_drive") not in (None, network.index(nodes, "out"))
        top_apart = network.index(nodes, "next_top") is not None
        if drive_apart or top_apart:
            empty = {"next_drive": -1.0} if drive_apart else {"next_top": 1.0}
            charged = _evolve(network, empty, time)
            behind = -sample(charged)
            disturbance = charged["out"]
            shift = _evolve(hold_network, {name: charged[name] for name in keep}, hold)["out"]
    return Transfer(missing, missing_next, late, behind, shift, disturbance)


def _linear_error(integrator: Integrator, amplifier: Amplifier, time: float) -> tuple[float, float]:
    """Error left of a unit step at the given time at the output and on the next sampling capacitor."""
    if time <= 0:
        return 1.0, 1.0
    response = _response(integrator, amplifier, time)
    return abs(response.missing), abs(response.missing_next)


def transfer(integrator: Integrator, amplifier: Amplifier, available: float, hold: float) -> Transfer:
    """Small-signal transfer of an integrator over its phase and the hold after it, for the loop's poles."""
    if available <= 0 or hold < 0:
        raise MidtankError("the phase must be positive and the hold at least zero")
    return _response(integrator, amplifier, available, hold)


def settling(integrator: Integrator, amplifier: Amplifier, step: float, available: float) -> Settling:
    """Settling error of a differential output step in the available time: slewing, then linear."""
    if step <= 0 or available <= 0:
        raise MidtankError("the settle step and the available time must be positive")
    beta = integrator.beta
    tau = integrator.c_effective / (beta * amplifier.gm)
    kick = beta * step  # differential input at the start of the phase
    slew_time = 0.0
    linear_start = 1.0
    if kick > amplifier.v_linear:
        slew_rate = amplifier.i_slew / integrator.c_effective
        slew_time = (kick - amplifier.v_linear) / beta / slew_rate
        linear_start = amplifier.v_linear / kick
    linear_time = available - slew_time
    if linear_time <= 0:
        return Settling(1.0, tau, slew_time, linear_time, 1.0)
    error, error_next = _linear_error(integrator, amplifier, linear_time)
    return Settling(linear_start * error, tau, slew_time, linear_time, linear_start * error_next)


def settling_from(integrator: Integrator, amplifier: Amplifier, step: float, available: float, start: float,
                  hold: float) -> float:
    """Settling error of a step whose output starts at start times the step, while the next stage's capacitor
    starts empty and charges to that start: the slewing and linear shortfall with the output's own
    disturbance from the charging added."""
    short = settling(integrator, amplifier, step, available).error
    disturbance = transfer(integrator, amplifier, available, hold).disturbance
    return abs(-short + disturbance * start)


def sampling_error(resistance: float, capacitance: float, available: float) -> float:
    """Error left on a capacitor sampled from a stiff source through a resistance."""
    if resistance < 0 or capacitance <= 0 or available <= 0:
        raise MidtankError("sampling needs a resistance of at least zero and a positive capacitance and time")
    if resistance == 0:
        return 0.0
    return math.exp(-available / (resistance * capacitance))


def settling_time(integrator: Integrator, amplifier: Amplifier, step: float, error: float, longest: float = 1e-6) -> float:
    """Shortest time at which the error stays below the given fraction."""
    if settling(integrator, amplifier, step, longest).error > error:
        raise MidtankError(f"the integrator does not settle to {error:g} within {longest:g} s")
    low, high = 0.0, longest
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if settling(integrator, amplifier, step, middle).error > error else (low, middle)
    return high


# NOISE

@dataclass(frozen=True)
class NoiseInputs:
    """Capacitances in F a side, OTA densities differential in V2/Hz at its input, time constants in s."""
    c1: float
    cin: float
    cb: float
    c2: float
    ca: float
    cp1: float
    cp2: float
    ota1: float  # white part
    tau1: float
    ota2: float
    tau2: float
    flicker1: float = 0.0  # flicker part at f0
    flicker2: float = 0.0


def noise(inputs: NoiseInputs, fs: float, temp: float) -> dict[str, float]:
    """Input-referred differential density of each source at f0 = fs/4, V2/Hz, and their total."""
    kt = BOLTZMANN * kelvin(temp)
    b = inputs.cin / inputs.c1
    through_second = 2 / b**2  # |1 - z^-1|^2 / b^2 at fs/4
    parts = {
        "Cin": 8 * kt / (inputs.cin * fs),
        "Cb": 8 * kt / (inputs.cb * fs) * (inputs.cb / inputs.cin) ** 2,
        "Ca": 8 * kt / (inputs.ca * fs) * through_second,
    }
    # Each OTA's white noise is sampled with the bandwidth 1/(4 tau) and folds into the first
    # Nyquist band; its flicker noise at f0 does not fold. The output error of vn/beta is taken to
    # the input as the signal is, which counts it once at its full noise gain.
    gain1 = (inputs.c1 + inputs.cin + inputs.cb + inputs.cp1) / inputs.cin
    gain2 = (inputs.c2 + inputs.ca + inputs.cp2) / inputs.ca
    parts["OTA1"] = (2 * inputs.ota1 / (4 * inputs.tau1) / fs + inputs.flicker1) * gain1**2
    parts["OTA2"] = (2 * inputs.ota2 / (4 * inputs.tau2) / fs + inputs.flicker2) * gain2**2 * through_second
    parts["total"] = sum(parts.values())
    return parts


# THE LOOP WITH ITS DRAWN PARTS

@dataclass(frozen=True)
class Loop:
    """The resonator's capacitors, switches and plate nets, a side: F and Ohm. Wire resistances are those in
    series with each switch path, from `midtank parasitics`, zero ahead of a layout."""
    c1: float
    c2: float
    cin: float
    cb: float
    ca: float
    load: tuple[float, float]  # each output beyond the OTA's own: the quantizer, the sense capacitor, wiring
    c_ota: float
    vg: tuple[float, float]  # each virtual ground: the OTA's input and wiring
    top: tuple[float, float]  # each top-plate net
    din: float = 0.0  # driven-plate nets
    dfb: float = 0.0
    da: float = 0.0
    # the same nets while they sample for the next stage, where their couplings see other signals; None
    # takes the values above
    top_reset: tuple[float, float] | None = None
    dfb_sample: float | None = None
    da_sample: float | None = None
    r_top: float = 0.0  # on-resistance of each switch kind
    r_vcm: float = 0.0
    r_input: float = 0.0
    r_output: float = 0.0
    # Wire resistance of each switch path, Ohm: each top plate from its capacitors to the switch onto the
    # virtual ground (top1, top2) and to the one onto VCMI (top1_reset, top2_reset), each virtual ground from
    # that switch to C1 or C2 (vg1, vg2), each driven plate from its capacitor to the switch onto VCM (din,
    # dfb, da) and to the one from the sampled output (dfb_sample, da_sample), and each output from the OTA
    # to the switch onto the next stage's capacitor (out1, out2)
    wire: dict = field(default_factory=dict)

    def _wire(self, name: str) -> float:
        return self.wire.get(name, 0.0)

    def integrators(self) -> tuple[Integrator, Integrator]:
        """Integrator 1 integrates Cin and Cb on p2 while Ca samples OUT1; integrator 2 integrates Ca on p1
        while Cb samples OUT2, whose top plate also holds Cin."""
        din, dfb = self.r_vcm + self._wire("din"), self.r_vcm + self._wire("dfb")
        drive1 = din * dfb / (din + dfb)  # both driven plates reach VCM at once
        drive2 = self.r_vcm + self._wire("da")
        to_ca = self.r_output + self._wire("out1") + self._wire("da_sample")
        to_cb = self.r_output + self._wire("out2") + self._wire("dfb_sample")
        reset = self.top if self.top_reset is None else self.top_reset
        da_sample = self.da if self.da_sample is None else self.da_sample
        dfb_sample = self.dfb if self.dfb_sample is None else self.dfb_sample
        first = Integrator(
            self.c1, self.cin + self.cb, self.vg[0], self.ca, self.load[0], self.c_ota,
            r_switch=drive1 + self.r_top + self._wire("top1") + self._wire("vg1"), r_drive=drive1,
            r_next=to_ca + self.r_top + self._wire("top2_reset"), r_next_drive=to_ca,
            c_top=self.top[0], c_drive=self.din + self.dfb, c_next_top=reset[1], c_next_drive=da_sample)
        second = Integrator(
            self.c2, self.ca, self.vg[1], self.cb, self.load[1], self.c_ota,
            r_switch=drive2 + self.r_top + self._wire("top2") + self._wire("vg2"), r_drive=drive2,
            r_next=to_cb + self.r_top + self._wire("top1_reset"), r_next_drive=to_cb,
            c_top=self.top[1], c_drive=self.da, c_next_top=reset[0] + self.cin, c_next_drive=dfb_sample)
        return first, second

    @property
    def shares(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """S_i of each integrator and the part of it that the virtual ground keeps."""
        s1 = (self.cin + self.cb + self.vg[0] + self.top[0]) / self.c1
        s2 = (self.ca + self.vg[1] + self.top[1]) / self.c2
        return (s1, s2), (self.vg[0] / self.c1, self.vg[1] / self.c2)


def loop_resonance(loop: Loop, amplifiers: tuple[Amplifier, Amplifier], gains: tuple[float, float],
                   available: float, hold: float) -> tuple[Resonance, tuple[Transfer, Transfer]]:
    """f0 and Q with finite gain and each integrator's incomplete transfer, and the transfers."""
    transfers = tuple(transfer(integrator, amplifier, available, hold)
                      for integrator, amplifier in zip(loop.integrators(), amplifiers))
    (s1, s2), held = loop.shares
    return resonance(loop.ca / loop.c2, loop.cb / loop.c1, gains, s1, s2, transfers, held), transfers
