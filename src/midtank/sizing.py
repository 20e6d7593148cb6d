import math
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, design, ota, spice, tables
from .cells import SWITCH_FINGERS_MAX, SWITCH_KINDS, SWITCH_L, SWITCH_W, Switch
from .errors import MidtankError
from .spec import Spec

WIRING = 10e-15  # on each virtual ground, ahead of extraction
UNIT_LARGEST = 500e-15
SWING = (1 / math.sqrt(2) - 1e-9, math.sqrt(2) + 1e-9)  # |V2|/|V1| kept within a factor sqrt(2) of balance
GAIN_LARGEST = 1e6

# CAPACITOR ARRAY
SPLITS = (2, 4, 8)  # sub-units a unit, fewest first
CMFB_SUBUNITS = 2  # each sense and refresh capacitor, a side; the least that has a point partner
OTA_SHARE = 0.5  # of the settling share, left to the OTA and its loads with ideal switches

# SWITCHES
SWITCH_POINTS = 9  # node voltages across each kind's range, both ends included
SWITCH_ROUNDS = 30  # rounds of the bound with the gate capacitance of the sizes it gave
R_LARGEST = 1e6
# The tables read a switch's on-resistance 3% to 10% low against the tgate bench (gds of one finger at
# VDS = 0 against the drawn gate with 10 mV across), so a size is taken only when its table figure stays
# this far inside the bound.
TABLE_MARGIN = 0.9


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    amplifier: ota.Figures
    tables: object = None  # TableSet of the corner, for the switches
    nodes: dict = field(default_factory=dict)  # bias node voltages of the OTA model


@dataclass(frozen=True)
class Plan:
    ratio: design.Ratio
    unit: float  # F, nominal
    noise: dict
    gain: float  # least OTA gain, V/V
    gm: float  # least pair gm, S
    settle: dict  # worst settling error of each integrator at the OTA's own figures and the drawn switches
    resonance: dict  # f0 error and Q at each corner with the OTA's own gain
    worst: dict
    split: int = 1  # sub-units a unit
    sense: float = 0.0  # F, each common-mode sense capacitor, a side
    refresh: float = 0.0  # F, each common-mode refresh capacitor, a side
    switches: dict = field(default_factory=dict)  # kind -> Switch, with the bound it was sized to
    ranges: dict = field(default_factory=dict)  # kind -> node voltages (low, high)
    resistance: dict = field(default_factory=dict)  # corner -> kind -> worst on-resistance of the drawn switch


def _capacitors(ratio: design.Ratio, unit: float) -> dict[str, float]:
    return {name: getattr(ratio, name) * unit for name in ("c1", "cin", "cb", "c2", "ca")}


def _integrators(spec: Spec, caps: dict, amplifier: ota.Figures, sense: float = 0.0,
                 resistance: dict | None = None, channel: dict | None = None,
                 mim: float = 1.0) -> tuple[design.Integrator, design.Integrator]:
    """Both integrators in their integration phases, with the switch resistance of each kind.

    Cin and Cb share one top-plate switch, so when Cb is sampled the top switch also carries Cin's
    charge; its resistance is scaled by (Cin + Cb)/Cb on that path to stay on the safe side.
    channel gives the gate capacitance of each switch kind when on: the top-plate switch that joins
    the sampling capacitors to the virtual ground adds all of its own there, and the output switch to
    the next stage half of its own on the output. mim scales every capacitor of the array (and the
    sense capacitor) to a corner of the kit's MIM capacitance."""
    parasitic = amplifier.c_in + WIRING
    c = {name: value * mim for name, value in caps.items()}
    gate = {kind: 0.0 for kind in SWITCH_KINDS} | (channel or {})
    parasitic += gate["top"]
    load = spec.output_load + sense * mim + gate["output"] / 2
    r = {kind: 0.0 for kind in SWITCH_KINDS} | (resistance or {})
    shared = (c["cin"] + c["cb"]) / c["cb"]
    first = design.Integrator(c["c1"], c["cin"] + c["cb"], parasitic, c["ca"], load, amplifier.c_out,
                              r_switch=r["vcm"] + r["top"], r_next=r["output"] + r["top"])
    second = design.Integrator(c["c2"], c["ca"], parasitic, c["cb"], load, amplifier.c_out,
                               r_switch=r["vcm"] + r["top"], r_next=r["output"] + r["top"] * shared)
    return first, second


def mim_for(corner: str) -> float:
    """The MIM corner that signoff's corners pair with a process: high with ss, low with ff."""
    process = corner.split("_")[0]
    return {"ss": design.MIM_HIGH, "ff": design.MIM_LOW}.get(process, 1.0)


def _plain(switch: Switch) -> Switch:
    return Switch(switch.n, switch.p)


def channel_capacitance(switches: dict) -> dict[str, float]:
    """Gate capacitance of each switch kind when on, both devices, F."""
    from .clkgen import gate_capacitance

    return {kind: gate_capacitance("nfet", switch.nfet) + gate_capacitance("pfet", switch.pfet)
            for kind, switch in switches.items()}


def _settle_errors(spec: Spec, caps: dict, amplifier: ota.Figures, sense: float = 0.0,
                   resistance: dict | None = None, channel: dict | None = None,
                   mim: float = design.MIM_HIGH, step: tuple[float, float] | None = None) -> list[design.Settling]:
    """Settling of both integrators, by default at the kit's high MIM corner, where it is slowest."""
    steps = step or (spec.settle_step, spec.settle_step)
    return [design.settling(integrator, _amplifier(amplifier), size, spec.settle_time)
            for integrator, size in zip(_integrators(spec, caps, amplifier, sense, resistance, channel, mim), steps)]


def _worst_settling(spec: Spec, caps: dict, corners: list[Corner], sense: float, resistance: dict,
                    channel: dict | None = None) -> float:
    return max(max(result.error, result.error_next)
               for corner in corners for result in _settle_errors(spec, caps, corner.amplifier, sense, resistance, channel))


def _amplifier(figures: ota.Figures, gm: float | None = None) -> design.Amplifier:
    gm = figures.gm if gm is None else gm
    return design.Amplifier(gm, figures.i_source, figures.i_tail / figures.gm, figures.pole_hz)


def _noise(spec: Spec, caps: dict, amplifier: ota.Figures, temp: float, factor: float, sense: float = 0.0) -> dict:
    scaled = {name: value * factor for name, value in caps.items()}
    first, second = _integrators(spec, scaled, amplifier, sense * factor)
    taus = [integrator.c_effective / (integrator.beta * amplifier.gm) for integrator in (first, second)]
    white = amplifier.thermal_v_rthz**2
    flicker = amplifier.noise_v_rthz**2 - white
    inputs = design.NoiseInputs(
        scaled["c1"], scaled["cin"], scaled["cb"], scaled["c2"], scaled["ca"],
        first.c_parasitic, second.c_parasitic, white, taus[0], white, taus[1], flicker, flicker)
    return design.noise(inputs, spec.fs, temp)


def worst_noise(spec: Spec, ratio: design.Ratio, unit: float, corners: list[Corner], sense: float = 0.0) -> tuple[str, dict]:
    """The hottest corners at the low capacitor corner; the one with the most noise."""
    hottest = max(corner.temp for corner in corners)
    results = {corner.name: _noise(spec, _capacitors(ratio, unit), corner.amplifier, corner.temp, design.MIM_LOW, sense)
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
    held = (c_parasitic / caps["c1"], c_parasitic / caps["c2"])

    def meets(gain: float) -> bool:
        result = design.resonance(float(ratio.a1), float(ratio.a2), gain, s1, s2, held=held)
        return result.q >= target and abs(result.f0_error_pct) <= spec.f0_margin * spec.f0_error_pct

    if not meets(GAIN_LARGEST):
        raise MidtankError("no OTA gain meets the Q and f0 targets")
    low, high = 1.0, GAIN_LARGEST
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if not meets(middle) else (low, middle)
    return high


def least_gm(spec: Spec, caps: dict, amplifier: ota.Figures, sense: float = 0.0) -> float:
    """Least pair gm that settles both integrators, with ideal switches, within their share of the settling row."""
    bound = spec.settle_margin * spec.settle_error_pct / 100

    def meets(gm: float) -> bool:
        return all(design.settling(integrator, _amplifier(amplifier, gm), spec.settle_step, spec.settle_time).error <= bound
                   for integrator in _integrators(spec, caps, amplifier, sense, mim=design.MIM_HIGH))

    low, high = 1e-6, 1.0
    if not meets(high):
        raise MidtankError("no gm settles the integrators in the available time")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if not meets(middle) else (low, middle)
    return high


# SWITCHES

def switch_resistance(tables_, switch: Switch, node: float, vdd: float) -> float:
    """On-resistance of a transmission gate at VDS near zero with both plates at node, from the tables."""
    n = float(tables_.nfet_lvt.lookup("gds", l=SWITCH_L["nfet"], vds=0.0, vsb=node, vgs=vdd - node)) * SWITCH_W * switch.n
    p = float(tables_.pfet_lvt.lookup("gds", l=SWITCH_L["pfet"], vds=0.0, vsb=vdd - node, vgs=node)) * SWITCH_W * switch.p
    if n + p <= 0:
        raise MidtankError(f"a switch of {switch.n} + {switch.p} fingers does not conduct at {node:.3f} V")
    return 1 / (n + p)


def greatest(values: dict) -> tuple:
    """The key and value of the greatest value; a value that is not a finite number fails."""
    if not values:
        raise MidtankError("nothing to pick the greatest of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MidtankError(f"{key}: {value!r} is not a finite number")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def nodes(volts: tuple[float, float], points: int = SWITCH_POINTS) -> list[float]:
    low, high = volts
    if not low <= high:
        raise MidtankError(f"node range {low} V to {high} V is upside down")
    return [low + (high - low) * index / (points - 1) for index in range(points)]


def worst_resistance(corners: list[Corner], switch: Switch, volts: tuple[float, float], vdd: float,
                     resistance=switch_resistance) -> tuple[tuple[str, float], float]:
    """The greatest on-resistance over the corners and the node voltages of a kind: ((corner, node), R)."""
    return greatest({(corner.name, node): resistance(corner.tables, switch, node, vdd)
                     for corner in corners for node in nodes(volts)})


def candidates(most: int = SWITCH_FINGERS_MAX) -> list[Switch]:
    """Every finger pair, fewest fingers first, fewer pfet fingers first among equals."""
    pairs = [Switch(n, p) for n in range(1, most + 1) for p in range(1, most + 1)]
    return sorted(pairs, key=lambda pair: (pair.n + pair.p, pair.p))


def choose_switch(kind: str, bound: float, worst, options: list[Switch] | None = None) -> Switch:
    """The first option, in the order given (fewest fingers first), whose worst on-resistance from the
    tables stays within the table margin of the bound."""
    options = candidates() if options is None else options
    for option in options:
        if worst(option) <= TABLE_MARGIN * bound:
            return Switch(option.n, option.p, bound)
    raise MidtankError(f"no {kind} switch of up to {SWITCH_FINGERS_MAX} nfet and {SWITCH_FINGERS_MAX} pfet fingers "
                       f"meets its on-resistance share of {bound / 1e3:.2f} kOhm")


def switch_ranges(spec: Spec, corners: list[Corner]) -> dict[str, tuple[float, float]]:
    """Node voltages each kind sees at the end of its phase: VCMI and VBN from the OTA model at every corner,
    rounded out to 10 mV, the signal nodes within half the settle step of VCM, and VCM itself, where every
    driven plate ends."""
    signal = (round(spec.vcm - spec.settle_step / 2, 3), round(spec.vcm + spec.settle_step / 2, 3))
    try:
        vcmi = [corner.nodes["VCMI"] for corner in corners]
        vbn = [min(corner.nodes["VBN"], corner.nodes["CMFB"]) for corner in corners]
    except KeyError as missing:
        raise MidtankError(f"the OTA model gave no {missing.args[0]} node voltage") from None
    down = lambda value: math.floor(value * 100 + 1e-9) / 100
    up = lambda value: math.ceil(value * 100 - 1e-9) / 100
    return {"top": (down(min(vcmi)), up(max(vcmi))), "vcm": (spec.vcm, spec.vcm), "input": signal, "output": signal,
            "cmfb": (down(min(vbn)), signal[1])}


def switch_bound(spec: Spec, caps: dict, corners: list[Corner], sense: float, share: float,
                 channel: dict | None = None) -> float:
    """Largest on-resistance, the same for every signal switch kind, that keeps both integrators and the
    next stage's sampling capacitor within the settling share at every corner, with the switches' gate
    capacitance of the given sizes."""
    def meets(value: float) -> bool:
        resistance = {kind: value for kind in SWITCH_KINDS}
        return _worst_settling(spec, caps, corners, sense, resistance, channel) <= share

    if not meets(0.0):
        raise MidtankError("the OTA does not settle the integrators within the share even with ideal switches")
    low, high = 0.0, R_LARGEST
    if meets(high):
        return high
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if meets(middle) else (low, middle)
    return low


def refresh_bound(spec: Spec, refresh: float, share: float) -> float:
    """Largest on-resistance of a common-mode refresh switch: the refresh capacitor charges through two."""
    return spec.settle_time / (2 * refresh * math.log(1 / share))


def size_switches(spec: Spec, caps: dict, corners: list[Corner], sense: float, refresh: float,
                  share: float, ranges: dict) -> dict[str, Switch]:
    """Smallest switches within the bound. A larger switch has more gate capacitance on the nodes it
    joins, which tightens the bound, so the bound is found again with the gate capacitance of the
    chosen sizes until the sizes hold. A size only ever grows from one round to the next, so the
    rounds cannot cycle between two sets of sizes."""
    order = {option: rank for rank, option in enumerate(candidates())}
    chosen: dict[str, Switch] = {}
    for _ in range(SWITCH_ROUNDS):
        channel = channel_capacitance(chosen) if chosen else None
        signal = switch_bound(spec, caps, corners, sense, share, channel)
        bounds = {kind: signal for kind in SWITCH_KINDS} | {"cmfb": refresh_bound(spec, refresh, share)}
        found = {}
        for kind in SWITCH_KINDS:
            def worst(option, kind=kind):
                return worst_resistance(corners, option, ranges[kind], spec.vdd)[1]
            found[kind] = choose_switch(kind, bounds[kind], worst)
            if kind in chosen and order[_plain(chosen[kind])] > order[_plain(found[kind])]:
                found[kind] = Switch(chosen[kind].n, chosen[kind].p, bounds[kind])
        if found == chosen:
            return chosen
        chosen = found
    raise MidtankError(f"the switch sizes still changed after {SWITCH_ROUNDS} rounds of the bound")


def splits(spec: Spec, caps: dict, unit: float, corners: list[Corner], share: float) -> list[int]:
    """Sub-units a unit, fewest first, at which the common-mode sense capacitors leave the OTA within its
    part of the settling share with ideal switches, so that the rest is left to the switches."""
    found = [split for split in SPLITS
             if _worst_settling(spec, caps, corners, CMFB_SUBUNITS * unit / split, {}) <= OTA_SHARE * share]
    if not found:
        raise MidtankError(f"the common-mode sense capacitors load the OTA past its share at every split {SPLITS}")
    return found


def choose_split(spec: Spec, caps: dict, unit: float, corners: list[Corner], share: float, ranges: dict) -> tuple[int, dict]:
    """Fewest sub-units a unit at which both the OTA and some switch sizes meet the settling share, and
    those switch sizes (none without tables)."""
    reasons = []
    for split in splits(spec, caps, unit, corners, share):
        sense = CMFB_SUBUNITS * unit / split
        if not ranges:
            return split, {}
        try:
            return split, size_switches(spec, caps, corners, sense, sense, share, ranges)
        except MidtankError as error:
            reasons.append(f"{split} sub-units: {error}")
    raise MidtankError("no split of the unit capacitor leaves room for the switches; " + "; ".join(reasons))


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
    share = spec.settle_margin * spec.settle_error_pct / 100
    ranges = switch_ranges(spec, corners) if all(corner.tables is not None for corner in corners) else {}
    split, switches = choose_split(spec, caps, unit, corners, share, ranges)
    sense = refresh = CMFB_SUBUNITS * unit / split
    noise_corner, noise = worst_noise(spec, ratio, unit, corners, sense)

    gains, gms, settles, resonances, resistances = {}, {}, {}, {}, {}
    for corner in corners:
        amplifier = corner.amplifier
        parasitic = amplifier.c_in + WIRING
        resistance = {kind: worst_resistance([corner], switch, ranges[kind], spec.vdd)[1]
                      for kind, switch in switches.items()}
        resistances[corner.name] = resistance
        gains[corner.name] = least_gain(spec, ratio, caps, parasitic)
        gms[corner.name] = least_gm(spec, caps, amplifier, sense)
        settles[corner.name] = [result.error * 100 for result in _settle_errors(
            spec, caps, amplifier, sense, resistance, channel_capacitance(switches), mim_for(corner.name))]
        own = design.resonance(float(ratio.a1), float(ratio.a2), 10 ** (amplifier.gain_db / 20),
                               (caps["cin"] + caps["cb"] + parasitic) / caps["c1"], (caps["ca"] + parasitic) / caps["c2"],
                               held=(parasitic / caps["c1"], parasitic / caps["c2"]))
        resonances[corner.name] = (own.f0_error_pct, own.q)
    worst = {
        "gain": max(gains.items(), key=lambda item: item[1]),
        "gm": max(gms.items(), key=lambda item: item[1]),
        "noise": (noise_corner, math.sqrt(noise["total"])),
    }
    return Plan(ratio, unit, noise, worst["gain"][1], worst["gm"][1], settles, resonances, worst,
                split, sense, refresh, switches, ranges, resistances)


def corners_from_tables(design_file: Path, root: Path, kit: str = "sky130") -> list[Corner]:
    hand = cells.load(design_file)
    found = []
    for corner in spice.corners():
        table = tables.load(kit, corner, root=root)
        op = ota.operating_point(hand, table)
        figures = ota.figures(op, ota.Load(), temp=corner.temp)
        found.append(Corner(corner.name, corner.temp, figures, table, dict(op.nodes)))
    return found


def _size_line(name: str, size: cells.Size) -> str:
    return f"{name} = {{ w = {size.w}, l = {size.l}, fingers = {size.fingers} }}"


def drawn(plan_: Plan, corners: list[Corner], spec: Spec, sized: cells.Design, view_path: Path) -> dict:
    """f0, Q and settling at each sizing corner with the drawn parasitics of a layout's view."""
    from . import parasitics, predict

    view = parasitics.load(view_path)
    channel = channel_capacitance(plan_.switches)
    found = {}
    for corner in corners:
        loop = predict.drawn_loop(sized, corner.amplifier, view, spec, mim_for(corner.name),
                                  plan_.resistance[corner.name], channel, corner.nodes["VCMI"])
        found[corner.name] = predict.drawn_prediction(loop, corner.amplifier, spec, (spec.settle_step,) * 2)
    return found


def design_text(plan_: Plan, corners: list[Corner], spec_path: str, design_file: str,
                drawn_: dict | None = None, view_path: str | None = None) -> str:
    from . import capbank

    if set(plan_.switches) != set(SWITCH_KINDS):
        raise MidtankError("the plan holds no size for every switch kind; size from the gm/ID tables")
    hand = cells.load(design_file)
    ratio = plan_.ratio
    members = {"pair": "M1", "tail": "M0", "source": "M3", "pcascode": "M5", "ncascode": "M7", "sink": "M9"}
    lines = [
        f"# written by midtank size {spec_path}, with the OTA of {design_file}"
        + (f" and the drawn parasitics of {view_path}" if drawn_ else ""),
        "",
        "[ota]",
        *(_size_line(group, hand.ota.device(name).size) for group, name in members.items()),
        "",
        "[bias]",
        *(_size_line(group, size) for group, size in ota._bias_sizes(hand).items()),
        "",
        "[switches]",
        f"# fingers of the nfet_01v8_lvt ({SWITCH_W:g} um by {cells.SWITCH_L['nfet']:g} um) and the pfet_01v8_lvt "
        f"({SWITCH_W:g} um by {cells.SWITCH_L['pfet']:g} um), and the worst on-resistance sizing allowed",
    ]
    for kind, switch in plan_.switches.items():
        lines.append(f"{kind} = {{ n = {switch.n}, p = {switch.p}, ron_kohm = {switch.ron / 1e3:.3f} }}")

    counts = {"c1": ratio.c1, "cin": ratio.cin, "cb": ratio.cb, "c2": ratio.c2, "ca": ratio.ca}
    counts = {name: units * plan_.split for name, units in counts.items()}
    counts |= {name: CMFB_SUBUNITS for name in ("cs1", "cr1", "cs2", "cr2")}
    rows = capbank.placement(counts)
    lines += [
        "",
        "[capbank]",
        f"unit_ff = {plan_.unit * 1e15:.2f}  # nominal, cap_mim_m3_1",
        f"split = {plan_.split}  # sub-units a unit",
        f"side = {capbank.side_um(plan_.unit / plan_.split)}  # um, each sub-unit",
        "map = [",
        *(f'  "{row}",' for row in rows),
        "]",
        "",
        "[requirements]",
        f'coefficients = {{ a1 = "{ratio.a1}", a2 = "{ratio.a2}", b = "{ratio.b}" }}',
        f"units = {{ c1 = {ratio.c1}, cin = {ratio.cin}, cb = {ratio.cb}, c2 = {ratio.c2}, ca = {ratio.ca} }}",
        f"cmfb_ff = {{ sense = {plan_.sense * 1e15:.2f}, refresh = {plan_.refresh * 1e15:.2f} }}  # each, a side",
        f"gain_min_db = {20 * math.log10(plan_.gain):.1f}",
        f"gm_min_us = {plan_.gm * 1e6:.0f}",
        "switch_volts = { " + ", ".join(f"{kind} = [{low:.2f}, {high:.2f}]" for kind, (low, high) in plan_.ranges.items()) + " }",
        "",
        "[predicted]",
        f'noise_nv_rthz = {plan_.worst["noise"][1] * 1e9:.1f}  # {plan_.worst["noise"][0]}, low capacitor corner',
        "# settling at the 400 mV step, with the capacitors at the MIM corner that signoff pairs with each process",
    ]
    for corner in corners:
        f0, q = plan_.resonance[corner.name]
        settle = plan_.settle[corner.name]
        ron = plan_.resistance.get(corner.name, {})
        lines.append(f'{corner.name} = {{ f0_error_pct = {f0:.3f}, q = {q:.1f}, '
                     f'settle1_pct = {settle[0]:.2e}, settle2_pct = {settle[1]:.2e}'
                     + "".join(f", ron_{kind}_kohm = {value / 1e3:.3f}" for kind, value in ron.items()) + " }")
    if drawn_:
        lines += [
            "",
            "[drawn]",
            "# the loop with the drawn parasitics and each integrator's incomplete transfer: settling at the 400 mV",
            "# step from minus half of it, and the part of each transfer missing at the phase end and arriving late",
        ]
        for corner in corners:
            found = drawn_[corner.name]
            parts = "".join(f", missing{stage}_pct = {part.missing * 100:.3f}, late{stage}_pct = {part.late * 100:.3f}"
                            for stage, part in enumerate(found.transfers, start=1))
            lines.append(f'{corner.name} = {{ f0_error_pct = {found.f0_error_pct:.3f}, q = {found.q:.1f}, '
                         f'settle1_pct = {found.settle_pct[0]:.2e}, settle2_pct = {found.settle_pct[1]:.2e}{parts} }}')
    return "\n".join(lines) + "\n"


def write(plan_: Plan, corners: list[Corner], spec_path: str, design_file: str, path: Path,
          drawn_: dict | None = None, view_path: str | None = None) -> Path:
    text = design_text(plan_, corners, spec_path, design_file, drawn_, view_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
