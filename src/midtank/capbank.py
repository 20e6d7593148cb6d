import math
import random
import re
from dataclasses import dataclass
from pathlib import Path

from . import kits
from .cells import GRID
from .errors import MidtankError, read_text

# CAPACITORS
# Map name -> (top plate net stem, bottom plate net stem). The top plate (capm) faces the
# high-impedance side; CM1 and CM2 are one net for both sides.
CAPACITORS = {
    "c1": ("VG1", "OUT1"),
    "cin": ("TOP1", "DIN"),
    "cb": ("TOP1", "DFB"),
    "c2": ("VG2", "OUT2"),
    "ca": ("TOP2", "DA"),
    "cs1": ("CM1", "OUT1"),
    "cr1": ("RT1", "RB1"),
    "cs2": ("CM2", "OUT2"),
    "cr2": ("RT2", "RB2"),
}
SHARED = ("CM1", "CM2")
SIDES = {"+": "P", "-": "N"}
DUMMY = "--"
PORTS = ("VSS", "VG1P", "VG1N", "OUT1P", "OUT1N", "TOP1P", "TOP1N", "DINP", "DINN", "DFBP", "DFBN",
         "VG2P", "VG2N", "OUT2P", "OUT2N", "TOP2P", "TOP2N", "DAP", "DAN", "CM1", "CM2",
         "RT1P", "RT1N", "RB1P", "RB1N", "RT2P", "RT2N", "RB2P", "RB2N")
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Pairs whose ratio is a loop coefficient (a2, a1, b), placed with matched second moments
RATIOS = (("cb", "c1"), ("ca", "c2"), ("cin", "c1"))

# Drawn side limits of the generator (wmin, wmax), um
SIDE_MIN = 2.0
SIDE_MAX = 30.0
SIDE_STEP = 0.01


def net(stem: str, sign: str) -> str:
    return stem if stem in SHARED else stem + SIDES[sign]


def _token_parts(token: str) -> tuple[str, str] | None:
    if len(token) > 1 and token[-1] in SIDES and token[:-1] in CAPACITORS:
        return token[:-1], token[-1]
    return None


# MAP

def _sites(rows, where: str) -> list[list[str]]:
    if isinstance(rows, (str, bytes)) or not isinstance(rows, (list, tuple)):
        raise MidtankError(f"{where}: expected a list of row strings, got {type(rows).__name__}")
    if not rows:
        raise MidtankError(f"{where}: no rows")
    grid = []
    for number, row in enumerate(rows, start=1):
        if not isinstance(row, str):
            raise MidtankError(f"{where}: row {number} is {row!r}, not a string")
        tokens = row.split()
        if not tokens:
            raise MidtankError(f"{where}: row {number} is empty")
        for column, token in enumerate(tokens, start=1):
            if token != DUMMY and _token_parts(token) is None:
                raise MidtankError(
                    f"{where}: row {number} column {column}: unknown token '{token}'; "
                    f"a site holds {DUMMY} or a capacitor name ({', '.join(CAPACITORS)}) followed by + or -")
        grid.append(tokens)
    for number, tokens in enumerate(grid, start=1):
        if len(tokens) != len(grid[0]):
            raise MidtankError(f"{where}: row {number} has {len(tokens)} sites and row 1 has {len(grid[0])}")
    return grid


def check(rows, where: str = "capbank map") -> None:
    """Raises MidtankError naming the first fault of a placement map."""
    grid = _sites(rows, where)
    height, width = len(grid), len(grid[0])
    if height % 2 or width % 2 or height < 4 or width < 4:
        raise MidtankError(
            f"{where}: the grid is {height} x {width} sites; inside its dummy ring it needs an even "
            "number of rows and of columns, at least two of each")

    for row in range(height):
        for column in range(width):
            if (row in (0, height - 1) or column in (0, width - 1)) and grid[row][column] != DUMMY:
                raise MidtankError(
                    f"{where}: the dummy ring is not closed: row {row + 1} column {column + 1} "
                    f"holds {grid[row][column]}")

    for row in range(height):
        for column in range(width):
            token = grid[row][column]
            partner = grid[height - 1 - row][width - 1 - column]
            if partner != token:
                raise MidtankError(
                    f"{where}: {token} at row {row + 1} column {column + 1} has no point partner: "
                    f"row {height - row} column {width - column} holds {partner}")

    flip = {"+": "-", "-": "+"}
    for row in range(height):
        for column in range(width):
            token = grid[row][column]
            mirror = grid[row][width - 1 - column]
            parts = _token_parts(token)
            expected = DUMMY if parts is None else parts[0] + flip[parts[1]]
            if mirror != expected:
                raise MidtankError(
                    f"{where}: {token} at row {row + 1} column {column + 1} does not mirror: "
                    f"row {row + 1} column {width - column} holds {mirror}, not {expected}")


def count(rows) -> dict[str, int]:
    """Sub-units of each capacitor and side, in CAPACITORS order."""
    found: dict[str, int] = {}
    for tokens in _sites(rows, "capbank map"):
        for token in tokens:
            if token != DUMMY:
                found[token] = found.get(token, 0) + 1
    order = [name + sign for name in CAPACITORS for sign in SIDES]
    return {token: found[token] for token in order if token in found}


@dataclass(frozen=True)
class Bank:
    unit_ff: float  # nominal unit capacitor, informational
    split: int  # sub-units a unit
    side: float  # um, drawn width and length of every sub-unit
    rows: tuple[str, ...]

    def counts(self) -> dict[str, int]:
        return count(self.rows)

    def grid(self) -> list[list[str]]:
        return _sites(self.rows, "capbank map")


def _number(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise MidtankError(f"{where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MidtankError(f"{where}.{key}: expected a number, got {value!r}")
    return float(value)


def load(table: dict, where: str) -> Bank:
    if not isinstance(table, dict):
        raise MidtankError(f"[{where}]: expected a table")
    for key in table:
        if key not in ("unit_ff", "split", "side", "map"):
            raise MidtankError(f"{where}.{key}: unknown field")

    unit_ff = _number(table, "unit_ff", where)
    if unit_ff <= 0:
        raise MidtankError(f"{where}.unit_ff: {unit_ff} fF is not positive")
    if "split" not in table:
        raise MidtankError(f"{where}.split: missing")
    split = table["split"]
    if isinstance(split, bool) or not isinstance(split, int) or split < 1:
        raise MidtankError(f"{where}.split: expected a whole number of at least 1, got {split!r}")
    side = _number(table, "side", where)
    if abs(side / SIDE_STEP - round(side / SIDE_STEP)) > 1e-6:
        raise MidtankError(f"{where}.side: {side} um is not a multiple of {SIDE_STEP} um")
    if not SIDE_MIN <= side <= SIDE_MAX:
        raise MidtankError(f"{where}.side: {side} um is outside the kit's {SIDE_MIN} um to {SIDE_MAX} um")

    if "map" not in table:
        raise MidtankError(f"{where}.map: missing")
    rows = table["map"]
    check(rows, f"{where}.map")
    counts = count(rows)
    for name in CAPACITORS:
        for sign in SIDES:
            if name + sign not in counts:
                raise MidtankError(f"{where}.map: no {name}{sign} sub-units; the array holds every capacitor")
    return Bank(unit_ff, split, round(side, 2), tuple(rows))


# PLACEMENT

ANNEAL_STEPS = 6000
ANNEAL_SEED = 7
RATIO_WEIGHT = 4.0  # cost of one pitch squared of second-moment mismatch, in tracks
NEIGHBOUR_WEIGHT = 1.0  # cost of two sub-units of one capacitor side by side, in tracks


def _wanted(counts) -> dict[str, int]:
    if not isinstance(counts, dict):
        raise MidtankError(f"placement: expected a table of sub-unit counts, got {type(counts).__name__}")
    for name, value in counts.items():
        if name not in CAPACITORS:
            raise MidtankError(f"placement: unknown capacitor '{name}'; the capacitors are {', '.join(CAPACITORS)}")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0 or value % 2:
            raise MidtankError(f"placement: {name} needs an even, non-negative number of sub-units, not {value!r}")
    wanted = {name: counts[name] for name in CAPACITORS if counts.get(name)}
    if not wanted:
        raise MidtankError("placement: no sub-units to place")
    return wanted


def _unfold(quadrant: list[list[str]]) -> list[list[str]]:
    """Full map with its dummy ring from the top left quarter of the inner grid."""
    half_rows, half_columns = len(quadrant), len(quadrant[0])
    rows, columns = 2 * half_rows, 2 * half_columns
    inner = [[DUMMY] * columns for _ in range(rows)]
    for row in range(half_rows):
        for column in range(half_columns):
            name = quadrant[row][column]
            if name == DUMMY:
                continue
            # alternate the side of the left site like a checkerboard, so P and N interleave
            sign, other = ("+", "-") if (row + column) % 2 == 0 else ("-", "+")
            inner[row][column] = name + sign
            inner[row][columns - 1 - column] = name + other
            inner[rows - 1 - row][columns - 1 - column] = name + sign
            inner[rows - 1 - row][column] = name + other
    ring = [DUMMY] * (columns + 2)
    return [ring] + [[DUMMY, *tokens, DUMMY] for tokens in inner] + [list(ring)]


def _row_nets(names) -> tuple[set, set]:
    tops, bottoms = set(), set()
    for name in names:
        if name == DUMMY:
            continue
        top, bottom = CAPACITORS[name]
        for sign in SIDES:
            tops.add(net(top, sign))
            bottoms.add(net(bottom, sign))
    return tops, bottoms


def _cost(quadrant: list[list[str]]) -> float:
    half_rows, half_columns = len(quadrant), len(quadrant[0])

    # tracks: inner row t (from 1) sends its bottoms to the channel below when t is even, else above
    nets = [_row_nets(names) for names in quadrant]
    order = [None] + list(range(half_rows)) + list(reversed(range(half_rows))) + [None]
    tracks = 0
    for upper in range(len(order) - 1):
        kind = 1 if upper % 2 == 0 else 0  # bottom channel when the upper row is even
        found = set()
        for row in (order[upper], order[upper + 1]):
            if row is not None:
                found |= nets[row][kind]
        tracks += len(found)

    # second moments of the sub-units about the centre, in pitches squared
    moments: dict[str, list[float]] = {}
    for row in range(half_rows):
        for column in range(half_columns):
            name = quadrant[row][column]
            if name != DUMMY:
                x = column - (2 * half_columns - 1) / 2
                y = row - (2 * half_rows - 1) / 2
                moments.setdefault(name, []).append((x * x, y * y))
    mismatch = 0.0
    for first, second in RATIOS:
        if first in moments and second in moments:
            for axis in (0, 1):
                mean_first = sum(point[axis] for point in moments[first]) / len(moments[first])
                mean_second = sum(point[axis] for point in moments[second]) / len(moments[second])
                mismatch += abs(mean_first - mean_second)

    neighbours = 0
    for row in range(half_rows):
        for column in range(half_columns):
            name = quadrant[row][column]
            if name == DUMMY:
                continue
            if column + 1 < half_columns and quadrant[row][column + 1] == name:
                neighbours += 1
            if row + 1 < half_rows and quadrant[row + 1][column] == name:
                neighbours += 1
    return tracks + RATIO_WEIGHT * mismatch + NEIGHBOUR_WEIGHT * neighbours


def _anneal(symbols: list[str], half_rows: int, half_columns: int) -> list[list[str]]:
    generator = random.Random(ANNEAL_SEED)
    sites = list(symbols)

    def shaped(flat):
        return [flat[row * half_columns:(row + 1) * half_columns] for row in range(half_rows)]

    cost = _cost(shaped(sites))
    best, best_cost = list(sites), cost
    if len(set(sites)) < 2:
        return shaped(best)
    for step in range(ANNEAL_STEPS):
        temperature = 3.0 * (0.002 ** (step / ANNEAL_STEPS))
        first, second = generator.randrange(len(sites)), generator.randrange(len(sites))
        if sites[first] == sites[second]:
            continue
        sites[first], sites[second] = sites[second], sites[first]
        trial = _cost(shaped(sites))
        if trial <= cost or generator.random() < math.exp((cost - trial) / temperature):
            cost = trial
            if cost < best_cost:
                best, best_cost = list(sites), cost
        else:
            sites[first], sites[second] = sites[second], sites[first]
    return shaped(best)


def _format(grid: list[list[str]]) -> tuple[str, ...]:
    width = max(len(token) for tokens in grid for token in tokens) + 1
    return tuple(" ".join(token.ljust(width) for token in tokens).rstrip() for tokens in grid)


def placement(counts: dict[str, int]) -> tuple[str, ...]:
    """Map rows for the given P-side sub-unit counts, dummy ring included."""
    wanted = _wanted(counts)
    symbols = [name for name, number in wanted.items() for _ in range(number // 2)]
    half_columns = math.ceil(math.sqrt(len(symbols)))
    half_rows = math.ceil(len(symbols) / half_columns)
    symbols += [DUMMY] * (half_rows * half_columns - len(symbols))
    rows = _format(_unfold(_anneal(symbols, half_rows, half_columns)))
    check(rows)
    return rows


# KIT VALUES

def _defaults(kit: str) -> dict[str, float]:
    path = kits.kit_dir(kit) / "libs.tech" / "magic" / f"{kits.KITS[kit]}.tcl"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MidtankError(f"Magic device generators {path} are missing") from None
    found = re.search(r"proc sky130::" + MODEL + r"_defaults \{\} \{\s*return \{([^}]*)\}", text)
    if found is None:
        raise MidtankError(f"{path}: no defaults of {MODEL}")
    words = found.group(1).replace("\\", " ").split()
    values = dict(zip(words[0::2], words[1::2]))
    numbers = {}
    for key in ("carea", "cperi", "wmin", "lmin", "wmax", "lmax"):
        try:
            numbers[key] = float(values[key])
        except (KeyError, ValueError):
            raise MidtankError(f"{path}: the defaults of {MODEL} have no number for {key}") from None
    return numbers


def _model(kit: str) -> dict[str, float]:
    folder = kits.kit_dir(kit) / "libs.tech" / "combined" / "continuous"
    models = folder / "models_capacitors.spice"
    parameters = folder / "parameters_cap_nom.spice"
    try:
        model_text, parameter_text = models.read_text(), parameters.read_text()
    except FileNotFoundError as error:
        raise MidtankError(f"capacitor model file {error.filename} is missing") from None
    body = re.search(r"\.subckt\s+" + MODEL + r"\b(.*?)\.ends", model_text, re.DOTALL)
    if body is None or not re.search(r"wc\s*=\s*\{\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*1e6\s*\}", body.group(1)) \
            or not re.search(r"carea\s*=\s*\{\s*sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc", body.group(1)):
        raise MidtankError(f"{models}: the {MODEL} model is not the area model with a widened side that is expected")
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(r"\.param\s+" + name + r"\s*=\s*\{?\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", parameter_text)
        if found is None:
            raise MidtankError(f"{parameters}: no nominal value of {name}")
        values[name] = float(found.group(1))
    return {"carea": values["sw_cap_mim_ca"] * 1e15, "widening": values["sw_cap_mim_dw"] * 1e6}


def model_ff(side: float, kit: str = "sky130") -> float:
    """Nominal value of one square sub-unit in the kit's SPICE model, fF."""
    model = _model(kit)
    return model["carea"] * (side + model["widening"]) ** 2


def side_um(farads: float, kit: str = "sky130") -> float:
    """Drawn side of a square sub-unit of the given nominal value, from the generator's values."""
    if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not math.isfinite(farads) or farads <= 0:
        raise MidtankError(f"capacitor value {farads!r} F is not a positive number")
    # Only the area terms are held to each other. The model has no edge term of its own, and its
    # 0.15 um widening is worth 0.15 fF/um of edge against the generator's 0.19 fF/um, so a 4.86 um
    # side is 50.9 fF here and 50.2 fF in simulation.
    values = _defaults(kit)
    model = _model(kit)
    if abs(values["carea"] - model["carea"]) > 0.01 * model["carea"]:
        raise MidtankError(
            f"{MODEL}: the generator's {values['carea']} fF/um2 disagrees with the model's {model['carea']:.3f} fF/um2")

    # carea s^2 + 4 cperi s = C
    femtofarads = farads * 1e15
    area, edge = values["carea"], 4 * values["cperi"]
    side = (-edge + math.sqrt(edge * edge + 4 * area * femtofarads)) / (2 * area)
    side = math.ceil(side / SIDE_STEP - 1e-6) * SIDE_STEP
    side = round(max(side, values["wmin"], values["lmin"]), 2)
    if side > min(values["wmax"], values["lmax"]):
        raise MidtankError(f"{femtofarads:.1f} fF needs a {side} um side, over the kit's {values['wmax']} um")
    return side


# NETLIST

def _number_text(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def subckt(bank: Bank) -> str:
    counts = bank.counts()
    lines = [f".subckt capbank {' '.join(PORTS)}"]
    for name, (top, bottom) in CAPACITORS.items():
        for sign, letter in SIDES.items():
            number = counts.get(name + sign)
            if number:
                lines.append(f"X{name.upper()}{letter} {net(top, sign)} {net(bottom, sign)} {MODEL} "
                             f"W={_number_text(bank.side)} L={_number_text(bank.side)} m={number}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_netlist(bank: Bank, folder: Path, source: str) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "capbank.spice"
    path.write_text(f"* capbank, written by midtank from {source}\n" + subckt(bank))
    return path


# LAYOUT GEOMETRY, um
# The generator draws the capm centred in a met3 plate with 0.2 um around it, its top plate met4
# 0.195 um inside the capm edge, and the bottom-plate contact (via3 under a met4 strip) 1.2 um to
# the right of the capm.
BOTTOM_SURROUND = 0.2
CONTACT_REACH = 1.66  # capm edge to the right edge of the plate
TOP_INSET = 0.195
STRIP_WIDTH = 0.48
STRIP_INSET = 0.02  # plate edge to the strip, at its right end
STRIP_END = 0.06  # plate edge to the strip, at its top and bottom

# LAYOUT RULES, um
CAPM_CLEAR = 1.34  # capm to any met3 other than its own plate (Magic capm.11)
SPACE = 0.30  # met3 and met4
WIDE_SPACE = 0.40  # next to met3 or met4 over 3 um wide
TRACK = 0.34
JUMPER = 0.32
VIA = 0.32  # via3 as Magic draws it, cut and metal overlap together
VIA_OVERHANG = 0.03  # more met3 beyond a via3, in one direction
PLATE_GAP = CAPM_CLEAR - BOTTOM_SURROUND
PITCH = TRACK + SPACE
DUMMY_BAR = 1.0  # height of the met4 that joins a dummy's plates


def _units(um: float) -> int:
    return round(um / GRID)


@dataclass(frozen=True)
class _Unit:
    """One sub-unit in Magic units, from the lower left corner of its plate."""
    side: int

    @property
    def width(self) -> int:
        return self.side + _units(BOTTOM_SURROUND + CONTACT_REACH)

    @property
    def height(self) -> int:
        return self.side + 2 * _units(BOTTOM_SURROUND)

    @property
    def top_plate(self) -> tuple[int, int]:  # same span in x and y
        inset = _units(BOTTOM_SURROUND + TOP_INSET)
        return inset, self.side + _units(BOTTOM_SURROUND) - _units(TOP_INSET)

    @property
    def strip_left(self) -> int:
        return self.width - _units(STRIP_INSET + STRIP_WIDTH)

    # bottom-plate jumpers: the free one is far enough from every other capm to reach any track
    @property
    def free_jumper(self) -> tuple[int, int]:
        return self.width - _units(JUMPER), self.width

    @property
    def near_jumper(self) -> tuple[int, int]:
        right = self.width - _units(JUMPER + SPACE)
        return right - _units(JUMPER), right

    # top-plate stubs of the rows above and below a channel
    @property
    def stubs(self) -> dict[str, tuple[int, int]]:
        low, high = self.top_plate
        return {"up": (low, low + _units(TRACK)), "down": (high - _units(TRACK), high)}

    @property
    def shield(self) -> tuple[int, int]:
        """Met4 VSS wall in the gap right of the plate, between its contact strip and the next top plate."""
        left = self.width - _units(STRIP_INSET) + _units(SPACE)
        right = self.width + _units(PLATE_GAP) + self.top_plate[0] - _units(WIDE_SPACE)
        middle = (left + right) // 2
        return middle - _units(TRACK) // 2, middle + _units(TRACK) // 2


@dataclass
class _Channel:
    kind: str  # "bottom": met4 tracks for bottom plates; "top": met3 tracks for top plates
    upper: int  # row index above
    tracks: list  # (net, depth of its top edge below the upper row, rows served)
    height: int


class _Drawing:
    def __init__(self):
        self.rects: list[tuple[str, int, int, int, int]] = []

    def rect(self, layer: str, x1: int, depth1: int, x2: int, depth2: int):
        """Paints a rectangle given by x and depth below the top of the array."""
        self.rects.append((layer, min(x1, x2), -max(depth1, depth2), max(x1, x2), -min(depth1, depth2)))


def _plates(grid: list[list[str]]) -> list[list[tuple[str, str] | None]]:
    """(top net, bottom net) of every site, None for a dummy."""
    found = []
    for tokens in grid:
        row = []
        for token in tokens:
            parts = _token_parts(token)
            if parts is None:
                row.append(None)
            else:
                top, bottom = CAPACITORS[parts[0]]
                row.append((net(top, parts[1]), net(bottom, parts[1])))
        found.append(row)
    return found


def _order(nets: set[str]) -> list[str]:
    return sorted(nets, key=PORTS.index)


def _polarity(name: str) -> str:
    return name[-1] if name not in SHARED and name != "VSS" and name[-1] in ("P", "N") else ""


def _channel(kind: str, upper: int, above: set[str], below: set[str]) -> _Channel:
    # The P tracks, a VSS shield, then the shared and N tracks: no P track runs beside an N track. Within
    # a side the tracks of the row above come first, then those of both rows, then those of the row below.
    shared = above & below
    served = [(name, "above") for name in _order(above - shared)] + \
        [(name, "both") for name in _order(shared)] + [(name, "below") for name in _order(below - shared)]
    plus = [track for track in served if _polarity(track[0]) == "P"]
    rest = [track for track in served if _polarity(track[0]) != "P"]
    plan = [("VSS", "above"), *plus, *([("VSS", "shield")] if plus and rest else []), *rest, ("VSS", "below")]

    margin = _units(SPACE - STRIP_END) if kind == "bottom" else _units(PLATE_GAP)
    # A jumper from the row below ends 0.02 um past its track, and must stay CAPM_CLEAR from the capm above.
    reach = _units(PLATE_GAP + VIA_OVERHANG - (TRACK - VIA) / 2)
    tracks = []
    depth = margin
    for name, served in plan:
        if kind == "bottom" and served != "above":
            depth = max(depth, reach)
        tracks.append((name, depth, served))
        depth += _units(PITCH)
    height = depth - _units(SPACE) + margin
    return _Channel(kind, upper, tracks, height)


def _geometry(bank: Bank):
    grid = bank.grid()
    plates = _plates(grid)
    unit = _Unit(_units(bank.side))
    rows, columns = len(grid), len(grid[0])
    pitch = unit.width + _units(PLATE_GAP)
    array_width = columns * unit.width + (columns - 1) * _units(PLATE_GAP)

    # rows: even rows send bottom plates down and top plates up, odd rows the other way
    channels = []
    tops = []
    depth = 0
    for row in range(rows):
        tops.append(depth)
        depth += unit.height
        if row + 1 < rows:
            kind = "bottom" if row % 2 == 0 else "top"
            pick = 1 if kind == "bottom" else 0
            above = {site[pick] for site in plates[row] if site}
            below = {site[pick] for site in plates[row + 1] if site}
            channel = _channel(kind, row, above, below)
            channels.append(channel)
            depth += channel.height
    total = depth
    return grid, plates, unit, pitch, array_width, tops, channels, total


def _trunks(channels: list[_Channel], array_width: int) -> tuple[list, list]:
    """Vertical trunks: met4 on the left for top-plate nets, met3 on the right for bottom-plate nets.

    Each side holds a VSS trunk innermost, so no track end of one group faces a trunk of the other, then
    its P nets, a VSS shield, and its N nets and shared nets: no trunk runs beside its partner on the
    other side. Entries are (net, x1, x2), innermost first.
    """
    pitch, track = _units(PITCH), _units(TRACK)

    def ordered(kind: str) -> list[str]:
        nets = {name for channel in channels if channel.kind == kind for name, _, _ in channel.tracks
                if name != "VSS"}
        plus = [name for name in _order(nets) if _polarity(name) == "P"]
        rest = [name for name in _order(nets) if _polarity(name) != "P"]
        return ["VSS", *plus, "VSS", *rest] if plus and rest else ["VSS", *plus, *rest]

    left = [(name, -_units(SPACE) - index * pitch - track, -_units(SPACE) - index * pitch)
            for index, name in enumerate(ordered("top"))]
    start = array_width + _units(WIDE_SPACE)
    right = [(name, start + index * pitch, start + index * pitch + track)
             for index, name in enumerate(ordered("bottom"))]
    return left, right


def _draw(bank: Bank) -> tuple[list, _Drawing, list, tuple[int, int, int, int]]:
    grid, plates, unit, pitch, array_width, tops, channels, total = _geometry(bank)
    drawing = _Drawing()
    left_trunks, right_trunks = _trunks(channels, array_width)
    # a net's own trunk; for VSS the innermost of its side
    left = {name: (x1, x2) for name, x1, x2 in reversed(left_trunks)}
    right = {name: (x1, x2) for name, x1, x2 in reversed(right_trunks)}
    shields = {"left": [(x1, x2) for name, x1, x2 in left_trunks if name == "VSS"],
               "right": [(x1, x2) for name, x1, x2 in right_trunks if name == "VSS"]}
    deepest: dict[str, int] = {}
    missing = [port for port in PORTS if port not in left and port not in right]
    if missing:
        raise MidtankError(f"capbank: ports {', '.join(missing)} reach no sub-unit, so they have nothing to be labelled on")

    overlap = _units(0.1)
    track, via = _units(TRACK), _units(VIA)
    edge = (track - via) // 2
    overhang = _units(VIA_OVERHANG)

    # SUB-UNITS
    units = []
    for row, tokens in enumerate(grid):
        for column, token in enumerate(tokens):
            x = column * pitch
            units.append((f"U{row + 1}_{column + 1}", x, -(tops[row] + unit.height)))
            if plates[row][column] is None:
                # dummy: top plate joined to the contact strip, so both plates sit on VSS
                middle, half = tops[row] + unit.height // 2, _units(DUMMY_BAR) // 2
                drawing.rect("metal4", x + unit.top_plate[1] - overlap, middle - half,
                             x + unit.strip_left + overlap, middle + half)

    # CHANNELS
    # Net tracks run from their farthest via to their own trunk; the VSS guards run from one VSS trunk
    # to the other.
    for channel in channels:
        upper, lower = channel.upper, channel.upper + 1
        start = tops[upper] + unit.height
        end = start + channel.height
        where = {(name, served): start + depth for name, depth, served in channel.tracks}
        landings: dict[int, list[int]] = {}

        def depth_of(site, name: str, served: str) -> int:
            if site is None:
                return where[("VSS", served)]
            return where.get((name, served), where.get((name, "both")))

        bottom = channel.kind == "bottom"
        pick = 1 if bottom else 0
        ends = ((upper, unit.free_jumper, True), (lower, unit.near_jumper, False)) if bottom else \
            ((upper, unit.stubs["down"], True), (lower, unit.stubs["up"], False))
        for column in range(len(grid[0])):
            x = column * pitch
            for row, span, downward in ends:
                site = plates[row][column]
                depth = depth_of(site, site[pick] if site else "VSS", "above" if downward else "below")
                x1, x2 = x + span[0], x + span[1]
                landings.setdefault(depth, []).extend((x1, x2))
                if bottom and downward:
                    drawing.rect("metal3", x1, start - overlap, x2, depth + track - edge + overhang)
                elif bottom:
                    drawing.rect("metal3", x1, depth + edge - overhang, x2, end + overlap)
                elif downward:
                    drawing.rect("metal4", x1, tops[row] + unit.height - unit.top_plate[0] - overlap, x2, depth + track)
                else:
                    drawing.rect("metal4", x1, depth, x2, tops[row] + unit.top_plate[0] + overlap)
                if bottom:
                    drawing.rect("via3", x1, depth + edge, x2, depth + track - edge)
                else:
                    drawing.rect("via3", x1 + edge, depth + edge, x2 - edge, depth + track - edge)

        for name, depth, served in channel.tracks:
            depth += start
            # met3 reaches past the via3 by its overhang in one direction, met4 covers it
            deepest[name] = max(deepest.get(name, 0), depth + track - edge + (overhang if bottom else edge))
            xs = landings.get(depth, [])
            # a VSS guard reaches every VSS trunk of the side its layer may cross
            trunks = shields["right" if bottom else "left"] if name == "VSS" else \
                [right[name] if bottom else left[name]]
            if bottom:
                begin = left["VSS"][0] if name == "VSS" else min(xs) - edge
                drawing.rect("metal4", begin, depth, max(x2 for _, x2 in trunks), depth + track)
            else:
                stop = right["VSS"][1] if name == "VSS" else max(xs) - edge + overhang
                drawing.rect("metal3", min(x1 for x1, _ in trunks) + edge - overhang, depth, stop, depth + track)
            for trunk in trunks:
                drawing.rect("via3", trunk[0] + edge, depth + edge, trunk[1] - edge, depth + track - edge)

    # SHIELDS
    # A met4 VSS wall stands in each gap between plates and joins the bottom channel's guard, so no
    # contact strip faces the next top plate.
    guards = {}
    for channel in channels:
        if channel.kind == "bottom":
            start = tops[channel.upper] + unit.height
            guards[channel.upper] = start + channel.tracks[0][1] + track
            guards[channel.upper + 1] = start + channel.tracks[-1][1]
    for row in range(len(grid)):
        first, last = tops[row], tops[row] + unit.height
        if row in guards:
            first, last = min(first, guards[row]), max(last, guards[row])
        for column in range(len(grid[0]) - 1):
            x = column * pitch
            drawing.rect("metal4", x + unit.shield[0], first, x + unit.shield[1], last)

    # TRUNKS
    # A net's trunk ends at its deepest track; the VSS trunks run the whole height.
    pins = []
    for layer, trunks, inner in (("metal4", left_trunks, left), ("metal3", right_trunks, right)):
        for name, x1, x2 in trunks:
            depth = total if name == "VSS" else deepest[name]
            drawing.rect(layer, x1, 0, x2, depth)
            # VSS is labelled once, on the right's innermost trunk
            if name != "VSS" or (layer == "metal3" and (x1, x2) == inner["VSS"]):
                pins.append((name, layer, (x1, -depth, x2, 0)))
    pins.sort(key=lambda pin: PORTS.index(pin[0]))

    low = min(x1 for _, x1, _ in left_trunks) - edge - overhang
    high = max(x2 for _, _, x2 in right_trunks)
    return units, drawing, pins, (low, -total, high, 0)


def bounding_box(bank: Bank) -> tuple[float, float, float, float]:
    """Lower left and upper right corners of the drawn cell, um."""
    return tuple(value * GRID for value in _draw(bank)[3])


# EXTRACTED NETLIST

ACROSS_LIMIT = 0.002  # parasitic across an integrating capacitor, of its value
INTEGRATING = ("c1", "c2")
SUFFIXES = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "a": 1e-3}


@dataclass(frozen=True)
class Extraction:
    devices: dict  # (top net, bottom net) -> (model value in fF, sub-units)
    wiring: dict  # frozenset of two nets -> coupling in fF

    def coupling(self, first: str, second: str) -> float:
        return self.wiring.get(frozenset((first, second)), 0.0)


def _femtofarads(text: str, line: str) -> float:
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnua]?)f?", text.lower())
    if found is None or found.group(2) == "meg":
        raise MidtankError(f"extracted netlist: no capacitance in '{line}'")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def net_of(node: str) -> str:
    """The net of a node; extraction with wire resistance splits a net into pieces named NET__*."""
    return node.split("__", 1)[0].upper()


def cards(text: str) -> list[str]:
    """The lines of a netlist with continuations joined and comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    return lines


def read_extraction(text: str, kit: str = "sky130") -> Extraction:
    """MIM devices and wiring capacitance of an extracted capbank or resonator netlist, pieces summed by net."""
    lines = cards(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MidtankError("extracted netlist: no .subckt line")

    model = _model(kit)
    devices: dict = {}
    wiring: dict = {}
    for line in lines:
        fields = line.split()
        head = fields[0][0].upper()
        if head == "X" and MODEL in fields:
            nodes = [net_of(node) for node in fields[1:fields.index(MODEL)]]
            options = dict(field.lower().split("=", 1) for field in fields[fields.index(MODEL) + 1:] if "=" in field)
            if len(nodes) != 2 or "w" not in options or "l" not in options:
                raise MidtankError(f"extracted netlist: a {MODEL} needs two nodes, w and l in '{line}'")
            try:
                width, length = float(options["w"]), float(options["l"])
                number = int(float(options.get("m", "1")))
            except ValueError:
                raise MidtankError(f"extracted netlist: unreadable size in '{line}'") from None
            value = model["carea"] * (width + model["widening"]) * (length + model["widening"])
            total, units = devices.get(tuple(nodes), (0.0, 0))
            devices[tuple(nodes)] = (total + number * value, units + number)
        elif head == "C":
            if len(fields) < 4:
                raise MidtankError(f"extracted netlist: a capacitor needs two nodes and a value in '{line}'")
            first, second = net_of(fields[1]), net_of(fields[2])
            if first != second:
                key = frozenset((first, second))
                wiring[key] = wiring.get(key, 0.0) + _femtofarads(fields[3], line)
    if not devices:
        raise MidtankError(f"extracted netlist: no {MODEL} devices")
    return Extraction(devices, wiring)


def read_extraction_file(path: str | Path, kit: str = "sky130") -> Extraction:
    return read_extraction(read_text(path, "extracted netlist"), kit)


def across(extraction: Extraction) -> dict[str, tuple[float, float]]:
    """(drawn value, parasitic across it) of each integrating capacitor and side, fF.

    Magic also extracts the top plate's met4 over the bottom plate in every sub-unit alike, which adds
    to every capacitor in proportion and leaves the ratios exact. That share is the least wiring a
    sub-unit of any capacitor carries, and is not counted here. The coupling to the other side's
    output counts as well, because it subtracts from the differential value.
    """
    shares = [extraction.coupling(*pair) / units
              for pair, (_, units) in extraction.devices.items() if pair[0] != pair[1]]
    if not shares:
        raise MidtankError("extracted netlist: every MIM device is a shorted dummy")
    share = min(shares)
    found = {}
    for name in INTEGRATING:
        top, bottom = CAPACITORS[name]
        for sign, other in (("+", "-"), ("-", "+")):
            pair = (net(top, sign), net(bottom, sign))
            if pair not in extraction.devices:
                raise MidtankError(f"extracted netlist: no {name}{sign} between {pair[0]} and {pair[1]}")
            value, units = extraction.devices[pair]
            parasitic = (extraction.coupling(*pair) - units * share
                         + extraction.coupling(pair[0], net(bottom, other)))
            found[name + sign] = (value + extraction.coupling(*pair), parasitic)
    return found


def worst_across(extraction: Extraction) -> tuple[str, float]:
    """The integrating capacitor with the largest parasitic across it, as a fraction of its value."""
    found = {name: parasitic / value for name, (value, parasitic) in across(extraction).items()}
    name = max(found, key=found.get)
    return name, found[name]


def check_across(extraction: Extraction, limit: float = ACROSS_LIMIT) -> None:
    name, fraction = worst_across(extraction)
    if fraction >= limit:
        raise MidtankError(f"{name}: the parasitic across it is {fraction:.3%} of its value, at or over {limit:.1%}")


# SCRIPT

def tcl(bank: Bank) -> str:
    from .layout import PLACED, finish

    units, drawing, pins, _ = _draw(bank)
    unit = _Unit(_units(bank.side))
    side = _number_text(bank.side)
    lines = [
        "# Generated by midtank.capbank; Magic units of 0.005 um",
        "units internal",
        "snap internal",
        "drc off",
        "load capbank -silent",
        "",
        PLACED,
        "# SUB-UNITS",
    ]
    for name, x, y in units:
        lines += [
            f"box values {x} {y} {x} {y}",
            f"magic::gencell sky130::{MODEL} {name} {{*}}[dict merge [sky130::{MODEL}_defaults] "
            f"{{w {side} l {side} nx 1 ny 1}}]",
            f"placed {name} {{{x} {y} {x + unit.width} {y + unit.height}}}",
        ]

    lines += ["", "# WIRES"]
    for layer, x1, y1, x2, y2 in drawing.rects:
        lines += [f"box values {x1} {y1} {x2} {y2}", f"paint {layer}"]

    lines += ["", "# PORTS"]
    for index, (name, layer, shape) in enumerate(pins, start=1):
        lines += [f"box values {' '.join(map(str, shape))}", f"label {name} c {layer}", f"port make {index}"]

    return "\n".join(lines + finish("capbank")) + "\n"


def write_layout(bank: Bank, folder: Path, kit: str = "sky130") -> Path:
    from . import layout

    check(bank.rows)
    return layout.run(tcl(bank), "capbank", Path(folder), kit)
