import math
from dataclasses import dataclass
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
        if self.radius >= 1:
            return math.inf
        return self.theta / (2 * math.log(1 / self.radius))


def resonance(a1: float, a2: float, gain, s1: float, s2: float) -> Resonance:
    """Poles of the LDI loop with finite gain; gain is one value or one for each integrator."""
    gains = (gain, gain) if np.isscalar(gain) else tuple(gain)
    if len(gains) != 2 or min(gains) <= 0:
        raise MidtankError(f"gain must be positive, one value or two: {gain!r}")
    poles, factors = [], []
    for amplifier, share in zip(gains, (s1, s2)):
        if amplifier == math.inf:
            poles.append(1.0)
            factors.append(1.0)
            continue
        poles.append((1 + 1 / amplifier) / (1 + (1 + share) / amplifier))
        factors.append(1 / (1 + (1 + share) / amplifier))
    roots = np.roots([1, -(poles[0] + poles[1] - factors[0] * factors[1] * a1 * a2), poles[0] * poles[1]])
    upper = roots[np.argmax(roots.imag)]
    if upper.imag <= 0:
        raise MidtankError("the loop has real poles: no resonance")
    return Resonance(float(np.angle(upper)), float(abs(upper)))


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


def _linear_error(integrator: Integrator, amplifier: Amplifier, time: float) -> tuple[float, float]:
    """Error left of a unit step at the given time at the output and on the next sampling capacitor,
    from the nodal equations of the integration phase.

    The states are the sampling capacitor's top plate, the virtual ground, the output, the next
    stage's sampling capacitor and, with a second pole, the OTA's output current. A zero switch
    resistance joins the sampling capacitor to the virtual ground, and a zero r_next the next
    capacitor to the output.
    """
    if time <= 0:
        return 1.0, 1.0
    c_s, c_i = integrator.c_sampling, integrator.c_integrate
    joined = integrator.r_switch <= 0
    behind = integrator.r_next > 0 and integrator.c_next > 0
    c_out = integrator.c_load + integrator.c_ota + (0.0 if behind else integrator.c_next)
    gm = amplifier.gm
    second = math.isfinite(amplifier.pole2)

    names = ([] if joined else ["top"]) + ["ground", "out"] + (["next"] if behind else []) + (["current"] if second else [])
    index = {name: position for position, name in enumerate(names)}
    size = len(names)
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    ground, out = index["ground"], index["out"]

    def resistor(a: int, b: int, value: float):
        g = 1 / value
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    capacitance[ground, ground] = integrator.c_parasitic + c_i + (c_s if joined else 0)
    capacitance[ground, out] = capacitance[out, ground] = -c_i
    capacitance[out, out] = c_out + c_i
    if not joined:
        capacitance[index["top"], index["top"]] = c_s
        resistor(index["top"], ground, integrator.r_switch)
    if behind:
        capacitance[index["next"], index["next"]] = integrator.c_next
        resistor(out, index["next"], integrator.r_next)
    if second:
        current = index["current"]
        capacitance[current, current] = 1 / (2 * math.pi * amplifier.pole2)
        conductance[current, current] = 1.0
        conductance[current, ground] = -gm
        conductance[out, current] = 1.0
    else:
        conductance[out, ground] += gm

    # a unit charge on the sampling capacitor, spread over the joined nodes at the first instant
    state = np.zeros(size)
    charge = 1.0
    if joined:
        state[ground] = charge / (capacitance[ground, ground] - c_i**2 / capacitance[out, out])
        state[out] = state[ground] * c_i / capacitance[out, out]
    else:
        state[index["top"]] = charge / c_s
    final = -charge / c_i
    start = 0.0  # the output before any charge moves
    evolved = linalg.expm(-np.linalg.solve(capacitance, conductance) * time) @ state
    error = abs(evolved[out] - final) / abs(final - start)
    error_next = abs(evolved[index["next"]] - final) / abs(final - start) if behind else error
    return error, error_next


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
