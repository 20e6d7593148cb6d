"""Predictions of `midtank size` for the resonator benches, beside the figures signoff measured.

The model's figures come from the gm/ID tables and the sized design at the sizing corner that stands
for each of signoff's corners, with the MIM capacitors at the corner that signoff pairs with it.
"""

import csv
import functools
import math
from dataclasses import dataclass
from pathlib import Path

from . import cells, design, ota, resonator
from .errors import MidtankError
from .spec import Spec

# signoff's corner -> (sizing corner, MIM factor)
CORNERS = {"tt": ("tt_27C", 1.0), "ss_hot": ("ss_85C", design.MIM_HIGH), "ff_cold": ("ff_-40C", design.MIM_LOW)}

# BANDS of the architecture (Predictions against ngspice)
F0_POINTS = 0.3  # percentage points
Q_RATIO = 0.25
IDD_RATIO = 0.10
SETTLE_FACTOR = 1.5
FLOOR_TIMES = 10  # the settling band applies where the prediction is at least this many times the floor


# the settle bench starts each integrator at minus half its transfer (benches/settle.sp)
SETTLE_START = -0.5


@dataclass(frozen=True)
class Prediction:
    f0_error_pct: float
    q: float
    idd_ua: float
    settle_pct: tuple[float, float]
    transfers: tuple = ()  # design.Transfer of each integrator in the loop, with the drawn parasitics


def supply_current(sized: cells.Design, op_figures: ota.Figures, op: ota.OperatingPoint, fs: float, vdd: float,
                   ibias: float) -> float:
    """Supply current, A: two OTAs, the bias cell with IBIAS, and the clock generator charging every gate
    of its own and of the switches once a period (the schematic has no junction or wiring capacitance)."""
    from .clkgen import cell as clkgen_cell, gate_capacitance

    bias = ibias + sum(op.points[name].id for name in ("MB1", "MB2", "MP2", "MP3"))
    gates = sum(gate_capacitance(device.kind, device.size) for device in clkgen_cell(sized.switches).devices)
    for kind in sized.switches:
        count = sum(resonator.switch_count(kind, phase) for phase in resonator.PHASES)
        gates += count * (gate_capacitance("nfet", sized.switches[kind].nfet)
                          + gate_capacitance("pfet", sized.switches[kind].pfet))
    return 2 * op_figures.idd + bias + gates * vdd * fs


def predict(design_file: Path, tables_root: Path, corner: str, steps: tuple[float, float], spec: Spec,
            kit: str = "sky130", view=None) -> Prediction:
    """The model's figures at one of signoff's corners, each integrator at the transfer it was given. With a
    parasitics view, f0, Q and settling come from the loop with the drawn parasitics and each integrator's
    incomplete transfer; without one, from finite gain and the wiring estimate ahead of layout."""
    from . import parasitics, sizing

    if corner not in CORNERS:
        raise MidtankError(f"no sizing corner stands for '{corner}'; the corners are {', '.join(CORNERS)}")
    name, mim = CORNERS[corner]
    sized = cells.load(design_file)
    if not sized.switches or sized.bank is None:
        raise MidtankError(f"{design_file}: predictions need a sized design")
    corners = _corners(Path(design_file).read_text(), str(design_file), str(tables_root), kit)
    if name not in corners:
        raise MidtankError(f"no sizing corner named {name}")
    amplifier = corners[name]
    figures = amplifier.amplifier
    op = ota.operating_point(sized, amplifier.tables)
    ranges = sizing.switch_ranges(spec, list(corners.values()))
    resistance = {kind: sizing.worst_resistance([amplifier], switch, ranges[kind], spec.vdd)[1]
                  for kind, switch in sized.switches.items()}
    channel = sizing.channel_capacitance(sized.switches)
    idd = supply_current(sized, figures, op, spec.fs, spec.vdd, spec.ibias) * 1e6
    if view is not None:
        loaded = view if isinstance(view, parasitics.Parasitics) else parasitics.load(view)
        drawn = drawn_loop(sized, figures, loaded, spec, mim, resistance, channel, amplifier.nodes["VCMI"], kit)
        return drawn_prediction(drawn, figures, spec, steps, idd)

    ratio = _ratio(sized)
    unit = sized.bank.unit_ff * 1e-15
    caps = sizing._capacitors(ratio, unit)
    sense = sizing.CMFB_SUBUNITS * unit / sized.bank.split
    settles = sizing._settle_errors(spec, caps, figures, sense, resistance, channel, mim, steps)
    parasitic = figures.c_in + sizing.WIRING
    own = design.resonance(float(ratio.a1), float(ratio.a2), 10 ** (figures.gain_db / 20),
                           (caps["cin"] + caps["cb"] + parasitic) / caps["c1"], (caps["ca"] + parasitic) / caps["c2"],
                           held=(parasitic / caps["c1"], parasitic / caps["c2"]))
    return Prediction(own.f0_error_pct, own.q, idd, tuple(result.error * 100 for result in settles))


def drawn_prediction(loop: design.Loop, figures: ota.Figures, spec: Spec, steps: tuple[float, float],
                     idd_ua: float = math.nan) -> Prediction:
    from . import sizing

    amplifier = sizing._amplifier(figures)
    gain = 10 ** (figures.gain_db / 20)
    hold = spec.period - spec.settle_time
    own, transfers = design.loop_resonance(loop, (amplifier, amplifier), (gain, gain), spec.settle_time, hold)
    settles = tuple(100 * design.settling_from(integrator, amplifier, step, spec.settle_time, SETTLE_START, hold)
                    for integrator, step in zip(loop.integrators(), steps))
    return Prediction(own.f0_error_pct, own.q, idd_ua, settles, transfers)


@functools.lru_cache(maxsize=8)
def _corners(text: str, design_file: str, tables_root: str, kit: str) -> dict:
    """The OTA at every sizing corner, solved once for each design text; the text keys the cache."""
    from . import sizing

    return {item.name: item for item in sizing.corners_from_tables(Path(design_file), Path(tables_root), kit)}


def _ratio(sized: cells.Design) -> design.Ratio:
    units = {}
    for token in sized.bank.counts():
        name = token.rstrip("+-")
        units[name] = sized.bank.counts()[token] / sized.bank.split
    try:
        return design.Ratio(**{name: round(units[name]) for name in ("ca", "c2", "cb", "c1", "cin")})
    except KeyError as missing:
        raise MidtankError(f"the capacitor array has no {missing} capacitor") from None


# DRAWN PARASITICS

# Each net of the differential half circuit, P side: the nets joined to it on the same side in the phase
# where it matters, the MIM capacitors' own plate nets (whose met4 share is part of the capacitor), and the
# nets that carry the opposite signal then, whose coupling counts twice. The crossed feedback joins OUT2P to
# DFBN, so DFBN carries OUT2P's signal while it samples.
HALF_CIRCUIT = {
    "vg1": ("VG1P", ("TOP1P",), ("OUT1P",), ("VG1N", "TOP1N")),
    "top1": ("TOP1P", ("VG1P",), ("DINP", "DFBP"), ("TOP1N", "VG1N")),
    "top1_reset": ("TOP1P", (), ("DINP", "DFBP"), ("TOP1N",)),
    "din": ("DINP", (), ("TOP1P",), ("DINN", "DFBN")),
    "dfb": ("DFBP", (), ("TOP1P",), ("DFBN", "DINN")),
    "dfb_sample": ("DFBN", ("OUT2P",), ("TOP1N",), ("DFBP", "OUT2N")),
    "out1": ("OUT1P", (), ("VG1P",), ("OUT1N", "DAN")),
    "vg2": ("VG2P", ("TOP2P",), ("OUT2P",), ("VG2N", "TOP2N")),
    "top2": ("TOP2P", ("VG2P",), ("DAP",), ("TOP2N", "VG2N")),
    "top2_reset": ("TOP2P", (), ("DAP",), ("TOP2N",)),
    "da": ("DAP", (), ("TOP2P",), ("DAN",)),
    "da_sample": ("DAP", ("OUT1P",), ("TOP2P",), ("DAN", "OUT1N")),
    "out2": ("OUT2P", (), ("VG2P",), ("OUT2N", "DFBP")),
}
# the path of each wire resistance, P side: net, one terminal group, the other
WIRE_PATHS = {
    "top1": ("TOP1P", "switch VG1P", ("capacitor DINP", "capacitor DFBP")),
    "top1_reset": ("TOP1P", "switch VCMI", ("capacitor DINP", "capacitor DFBP")),
    "vg1": ("VG1P", "switch TOP1P", ("capacitor OUT1P",)),
    "din": ("DINP", "switch VCM", ("capacitor TOP1P",)),
    "dfb": ("DFBP", "switch VCM", ("capacitor TOP1P",)),
    "dfb_sample": ("DFBN", "switch OUT2P", ("capacitor TOP1N",)),
    "out1": ("OUT1P", "switch DAP", ("drains",)),
    "top2": ("TOP2P", "switch VG2P", ("capacitor DAP",)),
    "top2_reset": ("TOP2P", "switch VCMI", ("capacitor DAP",)),
    "vg2": ("VG2P", "switch TOP2P", ("capacitor OUT2P",)),
    "da": ("DAP", "switch VCM", ("capacitor TOP2P",)),
    "da_sample": ("DAP", "switch OUT1P", ("capacitor TOP2P",)),
    "out2": ("OUT2P", "switch DFBN", ("drains",)),
}


def _other_side(net: str) -> str:
    """The same net on the other side: P and N swap in the last letter."""
    if net[-1] not in "PN":
        raise MidtankError(f"{net} has no side")
    return net[:-1] + {"P": "N", "N": "P"}[net[-1]]


def _half(view, net: str, joined: tuple, plates: tuple, opposite: tuple) -> float:
    """Capacitance of one net in the differential half circuit, F."""
    if net not in view.nets:
        raise MidtankError(f"the parasitics view has no net {net}")
    figures = view.nets[net]
    coupling = figures.coupling_ff
    value = figures.total_ff - sum(coupling.get(other, 0.0) for other in joined + plates)
    value += sum(coupling.get(other, 0.0) for other in opposite)
    return value * 1e-15


def half_circuit(view) -> dict[str, float]:
    """Wiring capacitance of each node of the loop model in the differential half circuit, the mean of the
    P and N sides, F."""
    found = {}
    for name, (net, joined, plates, opposite) in HALF_CIRCUIT.items():
        sides = [_half(view, net, joined, plates, opposite)]
        swap = lambda names: tuple(_other_side(other) for other in names)
        sides.append(_half(view, _other_side(net), swap(joined), swap(plates), swap(opposite)))
        found[name] = sum(sides) / 2
    return found


def _swap_group(group: str) -> str:
    """A terminal group of the other side: 'switch VG1P' becomes 'switch VG1N'; VCM, VCMI and drains stay."""
    kind, _, net = group.partition(" ")
    return f"{kind} {_other_side(net)}" if net and net[-1] in "PN" else group


def wire_resistance(view) -> dict[str, float]:
    """Wire resistance of each switch path, the mean of the P and N sides and of the capacitors a top
    plate reaches, Ohm."""
    found = {}
    for name, (net, switch, ends) in WIRE_PATHS.items():
        values = []
        for here, start, targets in ((net, switch, ends),
                                     (_other_side(net), _swap_group(switch), tuple(map(_swap_group, ends)))):
            resistances = view.nets[here].resistance_ohm if here in view.nets else {}
            for end in targets:
                path = f"{start} to {end}"
                if path not in resistances:
                    raise MidtankError(f"the parasitics view has no path '{path}' on {here}")
                values.append(resistances[path])
        found[name] = sum(values) / len(values)
    return found


def junction(view, net: str, volts: float, vdd: float, kit: str = "sky130") -> float:
    """Junction capacitance of every transistor terminal on a net at the given node voltage, F; an nfet's
    bulk is at VSS and a pfet's at VDD."""
    from . import kits

    total = 0.0
    for model, size in view.nets[net].diffusion.items():
        reverse = volts if "nfet" in model else vdd - volts
        total += kits.junction(kit, model).capacitance(size.area_um2, size.perimeter_um, size.width_um, reverse)
    return total


# nets whose junctions load each node of the loop model, P side, and the node voltage they sit at
JUNCTION_NETS = {"vg1": ("VG1P", "VCMI"), "top1": ("TOP1P", "VCMI"), "din": ("DINP", "VCM"), "dfb": ("DFBP", "VCM"),
                 "out1": ("OUT1P", "VCM"), "vg2": ("VG2P", "VCMI"), "top2": ("TOP2P", "VCMI"), "da": ("DAP", "VCM"),
                 "out2": ("OUT2P", "VCM")}


def drawn_loop(sized: cells.Design, figures: ota.Figures, view, spec: Spec, mim: float, resistance: dict,
               channel: dict, vcmi: float, kit: str = "sky130") -> design.Loop:
    """The loop at one corner with the drawn parasitics: the view's wiring in the differential half circuit,
    the junctions of every transistor terminal on the loop's nets, the OTA's input with its Miller part, and
    the array's capacitors at their drawn value (the MIM devices with their plates' met4, as extracted)."""
    from . import sizing

    if not figures.c_in_miller > 0:
        raise MidtankError("the OTA figures hold no input capacitance with its Miller part")
    ratio = _ratio(sized)
    nominal = sized.bank.unit_ff * 1e-15 * ratio.c1
    drawn = sum(view.across[name].value_ff for name in ("c1+", "c1-")) / 2 * 1e-15
    unit = sized.bank.unit_ff * 1e-15 * mim * drawn / nominal
    caps = sizing._capacitors(ratio, unit)
    sense = sizing.CMFB_SUBUNITS * unit / sized.bank.split

    wiring = half_circuit(view)
    volts = {"VCMI": vcmi, "VCM": spec.vcm}
    junctions = {}
    for name, (net, node) in JUNCTION_NETS.items():
        sides = [junction(view, side, volts[node], spec.vdd, kit) for side in (net, _other_side(net))]
        junctions[name] = sum(sides) / 2
    node = {name: wiring[name] + junctions.get(name.removesuffix("_sample").removesuffix("_reset"), 0.0)
            for name in wiring}

    c_in = figures.c_in_miller
    loads = tuple(spec.output_load + sense + channel["output"] / 2 + node[out] for out in ("out1", "out2"))
    return design.Loop(
        caps["c1"], caps["c2"], caps["cin"], caps["cb"], caps["ca"], loads, figures.c_out,
        (c_in + channel["top"] + node["vg1"], c_in + channel["top"] + node["vg2"]), (node["top1"], node["top2"]),
        din=node["din"], dfb=node["dfb"], da=node["da"], top_reset=(node["top1_reset"], node["top2_reset"]),
        dfb_sample=node["dfb_sample"], da_sample=node["da_sample"],
        r_top=resistance["top"], r_vcm=resistance["vcm"], r_input=resistance["input"], r_output=resistance["output"],
        wire=wire_resistance(view))


# SIGNOFF'S FIGURES

def read_values(path: Path) -> dict[tuple[str, str], float]:
    """Every figure of spec/values.csv that signoff wrote, by row and place."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MidtankError(f"cannot read signoff's figures from {path}: {error.strerror}") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MidtankError(f"{path}: not signoff's values table (row, where, value, unit, netlist)")
    found = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise MidtankError(f"{path}: line {number} has a value that is not a number: {row['value']!r}") from None
        if not math.isfinite(value):
            raise MidtankError(f"{path}: line {number} has a value that is not finite")
        found[(row["row"], row["where"])] = value
    return found


def figure(values: dict, row: str, where: str) -> float:
    if (row, where) not in values:
        raise MidtankError(f"signoff measured no {row} at {where}")
    return values[(row, where)]


# BANDS

def f0_within(measured: float, predicted: float) -> bool:
    return abs(measured - predicted) <= F0_POINTS


def q_within(measured: float, predicted: float, band: float = Q_RATIO) -> bool:
    """Of the same sign, a growing ring's negative Q with a negative one, and within the band of its ratio."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or measured == 0 or predicted == 0:
        raise MidtankError(f"a Q band needs finite figures other than zero: {measured}, {predicted}")
    return (measured > 0) == (predicted > 0) and abs(measured / predicted - 1) <= band


def ratio_within(measured: float, predicted: float, band: float) -> bool:
    if predicted <= 0 or measured <= 0:
        raise MidtankError("a ratio band needs positive figures")
    return abs(measured / predicted - 1) <= band


def settle_within(measured: float, predicted: float, floor: float) -> bool:
    """Within a factor of 1.5 either way where the prediction is at least ten times the floor; below
    that the bench can only show that the error is under its floor."""
    if floor <= 0:
        raise MidtankError("the settle bench's floor must be positive")
    if predicted >= FLOOR_TIMES * floor:
        if predicted <= 0 or measured <= 0:
            return False
        return 1 / SETTLE_FACTOR <= measured / predicted <= SETTLE_FACTOR
    return measured <= floor
