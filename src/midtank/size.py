import math
from dataclasses import dataclass
from pathlib import Path

from . import cells, design, ota, spice, tables
from .errors import MidtankError
from .spec import Spec

WIRING = 10e-15  # on each virtual ground, ahead of extraction
UNIT_LARGEST = 500e-15
SWING = (1 / math.sqrt(2) - 1e-9, math.sqrt(2) + 1e-9)  # |V2|/|V1| kept within a factor sqrt(2) of balance
GAIN_LARGEST = 1e6


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    amplifier: ota.Figures


@dataclass(frozen=True)
class Plan:
    ratio: design.Ratio
    unit: float  # F, nominal
    noise: dict
    gain: float  # least OTA gain, V/V
    gm: float  # least pair gm, S
    settle: dict  # worst settling error of each integrator at the OTA's own figures
    resonance: dict  # f0 error and Q at each corner with the OTA's own gain
    worst: dict


def _capacitors(ratio: design.Ratio, unit: float) -> dict[str, float]:
    return {name: getattr(ratio, name) * unit for name in ("c1", "cin", "cb", "c2", "ca")}


def _integrators(spec: Spec, caps: dict, amplifier: ota.Figures) -> tuple[design.Integrator, design.Integrator]:
    parasitic = amplifier.c_in + WIRING
    first = design.Integrator(caps["c1"], caps["cin"] + caps["cb"], parasitic, caps["ca"], spec.output_load, amplifier.c_out)
    second = design.Integrator(caps["c2"], caps["ca"], parasitic, caps["cb"], spec.output_load, amplifier.c_out)
    return first, second


def _amplifier(figures: ota.Figures, gm: float | None = None) -> design.Amplifier:
    gm = figures.gm if gm is None else gm
    return design.Amplifier(gm, figures.i_source, figures.i_tail / figures.gm, figures.pole_hz)


def _noise(spec: Spec, caps: dict, amplifier: ota.Figures, temp: float, factor: float) -> dict:
    scaled = {name: value * factor for name, value in caps.items()}
    first, second = _integrators(spec, scaled, amplifier)
    taus = [integrator.c_effective / (integrator.beta * amplifier.gm) for integrator in (first, second)]
    white = amplifier.thermal_v_rthz**2
    flicker = amplifier.noise_v_rthz**2 - white
    inputs = design.NoiseInputs(
        scaled["c1"], scaled["cin"], scaled["cb"], scaled["c2"], scaled["ca"],
        first.c_parasitic, second.c_parasitic, white, taus[0], white, taus[1], flicker, flicker)
    return design.noise(inputs, spec.fs, temp)


def worst_noise(spec: Spec, ratio: design.Ratio, unit: float, corners: list[Corner]) -> tuple[str, dict]:
    """The hottest corners at the low capacitor corner; the one with the most noise."""
    hottest = max(corner.temp for corner in corners)
    results = {corner.name: _noise(spec, _capacitors(ratio, unit), corner.amplifier, corner.temp, design.MIM_LOW)
               for corner in corners if corner.temp == hottest}
    name = max(results, key=lambda key: results[key]["total"])
    return name, results[name]


def unit_capacitor(spec: Spec, ratio: design.Ratio, corners: list[Corner]) -> float:
    """Smallest nominal unit capacitor whose noise stays within its share of the noise row."""
    bound = (spec.noise_margin * spec.noise_max) ** 2
    low, high = 1e-15, UNIT_LARGEST
    if worst_noise(spec, ratio, high, corners)[1]["total"] > bound:
        raise MidtankError(f"no unit capacitor up to {UNIT_LARGEST * 1e15:.0f} fF meets the noise row with {ratio}")
    for _ in range(50):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if worst_noise(spec, ratio, middle, corners)[1]["total"] > bound else (low, middle)
    return high


def least_gain(spec: Spec, ratio: design.Ratio, caps: dict, c_parasitic: float) -> float:
    """Least OTA gain for the Q target and the f0 share of the specification."""
    target = max(spec.q_min, spec.q_margin * design.q_criterion(spec.f0, spec.bandwidth))
    s1 = (caps["cin"] + caps["cb"] + c_parasitic) / caps["c1"]
    s2 = (caps["ca"] + c_parasitic) / caps["c2"]

    def meets(gain: float) -> bool:
        result = design.resonance(float(ratio.a1), float(ratio.a2), gain, s1, s2)
        return result.q >= target and abs(result.f0_error_pct) <= spec.f0_margin * spec.f0_error_pct

    if not meets(GAIN_LARGEST):
        raise MidtankError("no OTA gain meets the Q and f0 targets")
    low, high = 1.0, GAIN_LARGEST
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if not meets(middle) else (low, middle)
    return high


def least_gm(spec: Spec, caps: dict, amplifier: ota.Figures) -> float:
    """Least pair gm that settles both integrators within their share of the settling row."""
    bound = spec.settle_margin * spec.settle_error_pct / 100

    def meets(gm: float) -> bool:
        return all(design.settling(integrator, _amplifier(amplifier, gm), spec.settle_step, spec.settle_time).error <= bound
                   for integrator in _integrators(spec, caps, amplifier))

    low, high = 1e-6, 1.0
    if not meets(high):
        raise MidtankError("no gm settles the integrators in the available time")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if not meets(middle) else (low, middle)
    return high


def plan(spec: Spec, corners: list[Corner], candidates: list[design.Ratio]) -> Plan:
    """Least total capacitance among the ratios whose integrators the given OTA settles at every corner.

    Where no ratio is settled by the OTA, the least capacitance is taken and the settling it misses
    stands in the plan.
    """
    if not corners:
        raise MidtankError("no corner to size at")
    sized = []
    for ratio in candidates:
        if not SWING[0] <= ratio.swing <= SWING[1]:
            continue
        try:
            unit = unit_capacitor(spec, ratio, corners)
        except MidtankError:
            continue  # this ratio needs a unit beyond the largest
        sized.append((ratio.units * unit, ratio, unit))
    if not sized:
        raise MidtankError("no capacitor ratio with a swing ratio within sqrt(2) of balance meets the noise row")
    sized.sort(key=lambda item: item[0])

    chosen = sized[0]
    for total, ratio, unit in sized:
        caps = _capacitors(ratio, unit)
        if all(least_gm(spec, caps, corner.amplifier) <= corner.amplifier.gm for corner in corners):
            chosen = (total, ratio, unit)
            break
    _, ratio, unit = chosen
    caps = _capacitors(ratio, unit)
    noise_corner, noise = worst_noise(spec, ratio, unit, corners)

    gains, gms, settles, resonances = {}, {}, {}, {}
    for corner in corners:
        amplifier = corner.amplifier
        parasitic = amplifier.c_in + WIRING
        gains[corner.name] = least_gain(spec, ratio, caps, parasitic)
        gms[corner.name] = least_gm(spec, caps, amplifier)
        settles[corner.name] = [design.settling(integrator, _amplifier(amplifier), spec.settle_step, spec.settle_time).error * 100
                                for integrator in _integrators(spec, caps, amplifier)]
        own = design.resonance(float(ratio.a1), float(ratio.a2), 10 ** (amplifier.gain_db / 20),
                               (caps["cin"] + caps["cb"] + parasitic) / caps["c1"], (caps["ca"] + parasitic) / caps["c2"])
        resonances[corner.name] = (own.f0_error_pct, own.q)
    worst = {
        "gain": max(gains.items(), key=lambda item: item[1]),
        "gm": max(gms.items(), key=lambda item: item[1]),
        "noise": (noise_corner, math.sqrt(noise["total"])),
    }
    return Plan(ratio, unit, noise, worst["gain"][1], worst["gm"][1], settles, resonances, worst)


def corners_from_tables(design_file: Path, root: Path, kit: str = "sky130") -> list[Corner]:
    hand = cells.load(design_file)
    found = []
    for corner in spice.corners():
        figures = ota.figures(ota.operating_point(hand, tables.load(kit, corner, root=root)), ota.Load(), temp=corner.temp)
        found.append(Corner(corner.name, corner.temp, figures))
    return found


def write(plan_: Plan, corners: list[Corner], spec_path: str, design_file: str, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    ratio = plan_.ratio
    lines = [
        f"# written by midtank size {spec_path}, with the OTA of {design_file}",
        "",
        "[capacitors]",
        f"unit_ff = {plan_.unit * 1e15:.2f}  # nominal, cap_mim_m3_1",
        f"units = {{ c1 = {ratio.c1}, cin = {ratio.cin}, cb = {ratio.cb}, c2 = {ratio.c2}, ca = {ratio.ca} }}",
        f'coefficients = {{ a1 = "{ratio.a1}", a2 = "{ratio.a2}", b = "{ratio.b}" }}',
        "",
        "[ota]",
        f"gain_min_db = {20 * math.log10(plan_.gain):.1f}",
        f"gm_min_us = {plan_.gm * 1e6:.0f}",
        "",
        "[predicted]",
        f'noise_nv_rthz = {plan_.worst["noise"][1] * 1e9:.1f}  # {plan_.worst["noise"][0]}, low capacitor corner',
    ]
    for corner in corners:
        f0, q = plan_.resonance[corner.name]
        settle = plan_.settle[corner.name]
        lines.append(f'{corner.name} = {{ f0_error_pct = {f0:.3f}, q = {q:.1f}, '
                     f'settle1_pct = {settle[0]:.2e}, settle2_pct = {settle[1]:.2e} }}')
    path.write_text("\n".join(lines) + "\n")
    return path
