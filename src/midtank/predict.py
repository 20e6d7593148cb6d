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


@dataclass(frozen=True)
class Prediction:
    f0_error_pct: float
    q: float
    idd_ua: float
    settle_pct: tuple[float, float]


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
            kit: str = "sky130") -> Prediction:
    """The model's figures at one of signoff's corners, each integrator at the transfer it was given."""
    from . import sizing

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

    ratio = _ratio(sized)
    unit = sized.bank.unit_ff * 1e-15
    caps = sizing._capacitors(ratio, unit)
    sense = sizing.CMFB_SUBUNITS * unit / sized.bank.split
    ranges = sizing.switch_ranges(spec, list(corners.values()))
    resistance = {kind: sizing.worst_resistance([amplifier], switch, ranges[kind], spec.vdd)[1]
                  for kind, switch in sized.switches.items()}
    settles = sizing._settle_errors(spec, caps, figures, sense, resistance, sizing.channel_capacitance(sized.switches),
                                    mim, steps)
    parasitic = figures.c_in + sizing.WIRING
    own = design.resonance(float(ratio.a1), float(ratio.a2), 10 ** (figures.gain_db / 20),
                           (caps["cin"] + caps["cb"] + parasitic) / caps["c1"], (caps["ca"] + parasitic) / caps["c2"])
    idd = supply_current(sized, figures, op, spec.fs, spec.vdd, spec.ibias)
    return Prediction(own.f0_error_pct, own.q, idd * 1e6, tuple(result.error * 100 for result in settles))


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
