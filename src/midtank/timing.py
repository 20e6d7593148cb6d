import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MidtankError

# Levels of a switch's conductance against its on-value
OPEN = 0.01
FULL = 0.9

VDS = 0.005  # V across each conductance replica
CLAMP = 0.2  # V, how far a gate voltage may leave the swept range and read as its edge
ROLES = {"top": "top", "cmfb": "cmfb", "input": "driven", "output": "driven", "vcm": "driven"}


# DATA FILES

def read_columns(path: str | Path) -> dict[str, list[float]]:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MidtankError(f"data file {path} does not exist") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MidtankError(f"{path}: expected a header and at least two rows of data")
    names = rows[0]
    if len(set(names)) != len(names):
        raise MidtankError(f"{path}: a column name appears twice in the header")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise MidtankError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        for name, text in zip(names, fields):
            try:
                value = float(text)
            except ValueError:
                raise MidtankError(f"{path}, line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise MidtankError(f"{path}, line {number}: {name} is {text}")
            columns[name].append(value)
    return columns


def column(columns: dict[str, list[float]], name: str, where: str) -> list[float]:
    if name not in columns:
        raise MidtankError(f"{where}: no column {name}")
    return columns[name]


# CONDUCTANCE TABLES

def _axis(values: list[float]) -> list[float]:
    return sorted({round(value, 6) for value in values})


@dataclass(frozen=True)
class Table:
    name: str
    gate: tuple[float, ...]  # G, V, ascending
    gate_b: tuple[float, ...]  # GB, V, ascending
    values: tuple[tuple[float, ...], ...]  # S, values[GB index][G index]

    @property
    def on(self) -> float:
        return self.values[0][-1]

    def _place(self, axis: tuple[float, ...], value: float, what: str) -> tuple[int, float]:
        if not axis[0] - CLAMP <= value <= axis[-1] + CLAMP:
            raise MidtankError(f"{self.name}: {what} = {value:.3f} V is outside the swept {axis[0]:g} V to {axis[-1]:g} V")
        value = min(max(value, axis[0]), axis[-1])
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    def ratio(self, gate: float, gate_b: float) -> float:
        """Conductance over the on-value, bilinear in G and GB."""
        i, u = self._place(self.gate, gate, "G")
        j, w = self._place(self.gate_b, gate_b, "GB")
        low, high = self.values[j], self.values[j + 1]
        value = ((1 - w) * ((1 - u) * low[i] + u * low[i + 1])
                 + w * ((1 - u) * high[i] + u * high[i + 1]))
        return value / self.on


def table(name: str, gate: list[float], gate_b: list[float], current: list[float], vds: float = VDS) -> Table:
    """Table of a 2-D sweep; every pair of G and GB on the grid must appear exactly once."""
    if not len(gate) == len(gate_b) == len(current):
        raise MidtankError(f"{name}: the sweep columns differ in length")
    gates, gates_b = _axis(gate), _axis(gate_b)
    if len(gates) < 2 or len(gates_b) < 2:
        raise MidtankError(f"{name}: the sweep needs at least two values of G and of GB")
    if len(current) != len(gates) * len(gates_b):
        raise MidtankError(f"{name}: {len(current)} points do not fill a grid of {len(gates)} G by {len(gates_b)} GB")
    grid: list[list[float | None]] = [[None] * len(gates) for _ in gates_b]
    index = {value: position for position, value in enumerate(gates)}
    index_b = {value: position for position, value in enumerate(gates_b)}
    for g, gb, i in zip(gate, gate_b, current):
        row, place = index_b[round(gb, 6)], index[round(g, 6)]
        if grid[row][place] is not None:
            raise MidtankError(f"{name}: the point G = {g:g} V, GB = {gb:g} V appears twice")
        grid[row][place] = abs(i) / vds
    found = Table(name, tuple(gates), tuple(gates_b), tuple(tuple(row) for row in grid))
    if not found.on > 0:
        raise MidtankError(f"{name}: the on-value at G = {gates[-1]:g} V, GB = {gates_b[0]:g} V is zero")
    return found


# CROSSINGS

def crossings(times: list[float], values: list[float], level: float, begin: float, end: float) -> list[tuple[float, bool]]:
    """Times at which values pass level inside [begin, end], each with True when rising."""
    first = max(bisect.bisect_left(times, begin) - 1, 0)
    last = min(bisect.bisect_right(times, end), len(times) - 1)
    found = []
    for k in range(first, last):
        before, after = values[k] > level, values[k + 1] > level
        if before == after:
            continue
        t = times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])
        if begin <= t <= end:
            found.append((t, after))
    return found


def _first(found: list[tuple[float, bool]], rising: bool) -> float | None:
    return next((t for t, direction in found if direction == rising), None)


def _last(found: list[tuple[float, bool]], rising: bool) -> float | None:
    if not found or found[-1][1] != rising:
        return None
    return found[-1][0]


# SWITCHES

@dataclass(frozen=True)
class Switch:
    phase: int  # 1 or 2
    role: str  # top, driven or cmfb
    name: str
    ratio: tuple[float, ...]  # conductance over on-value at each time point


def follow(table: Table, gate: list[float], gate_b: list[float]) -> tuple[float, ...]:
    return tuple(table.ratio(g, gb) for g, gb in zip(gate, gate_b))


@dataclass
class Figures:
    nonoverlap: float = math.inf  # s, each the worst found
    order: float = math.inf
    active: float = math.inf
    lag: float = -math.inf  # s, driven plate fully on after the top plate
    where: dict[str, str] = field(default_factory=dict)

    def worst(self, figure: str, value: float, where: str, greatest: bool = False):
        if (value > getattr(self, figure)) if greatest else (value < getattr(self, figure)):
            setattr(self, figure, value)
            self.where[figure] = where


def _opening(switch: Switch, times: list[float], begin: float, end: float) -> tuple[float, float]:
    """Start of opening (below FULL) and the time it is open (below OPEN for good)."""
    starts = _first(crossings(times, switch.ratio, FULL, begin, end), False)
    opens = _last(crossings(times, switch.ratio, OPEN, begin, end), False)
    if starts is None or opens is None:
        raise MidtankError(f"{switch.name} does not open between {begin * 1e9:.2f} ns and {end * 1e9:.2f} ns")
    return starts, opens


def _starts_opening(switch: Switch, times: list[float], begin: float, end: float) -> float:
    starts = _first(crossings(times, switch.ratio, FULL, begin, end), False)
    if starts is None:
        raise MidtankError(f"{switch.name} does not start to open between {begin * 1e9:.2f} ns and {end * 1e9:.2f} ns")
    return starts


def _closing(switch: Switch, times: list[float], begin: float, end: float) -> tuple[float, float]:
    """Start of conduction (above OPEN) and the time it is fully on (above FULL for good)."""
    starts = _first(crossings(times, switch.ratio, OPEN, begin, end), True)
    full = _last(crossings(times, switch.ratio, FULL, begin, end), True)
    if starts is None or full is None:
        raise MidtankError(f"{switch.name} does not turn on between {begin * 1e9:.2f} ns and {end * 1e9:.2f} ns")
    return starts, full


def clock_edges(times: list[float], clock: list[float]) -> list[tuple[float, bool]]:
    middle = (max(clock) + min(clock)) / 2
    if max(clock) - min(clock) < 0.5:
        raise MidtankError("the clock does not swing")
    return crossings(times, clock, middle, times[0], times[-1])


def measure(times: list[float], clock: list[float], switches: list[Switch], start: float, period: float) -> Figures:
    """Worst non-overlap, order and active time over the clock edges of one period from start.

    P1 turns on at a rising clock edge and P2 at a falling one. Each active time runs from an edge
    in the period to the next edge, which may lie at the end of the period.
    """
    if len(times) != len(clock) or any(len(switch.ratio) != len(times) for switch in switches):
        raise MidtankError("the waveforms differ in length from the time axis")
    for phase in (1, 2):
        for role in ("top", "driven"):
            if not any(switch.phase == phase and switch.role == role for switch in switches):
                raise MidtankError(f"no {role} switch on phase {phase}")
    edges = clock_edges(times, clock)
    measured = [(t, rising) for t, rising in edges if start <= t < start + period]
    if len(measured) != 2 or measured[0][1] == measured[1][1]:
        raise MidtankError(f"expected one rising and one falling clock edge from {start * 1e9:g} ns "
                           f"over {period * 1e9:g} ns, found {len(measured)}")
    quarter = period / 4
    figures = Figures()

    for tc, rising in measured:
        new, old = (1, 2) if rising else (2, 1)
        begin, end = tc - quarter, min(tc + quarter, times[-1])
        opening = {switch.name: _opening(switch, times, begin, end) for switch in switches if switch.phase == old}
        closing = {switch.name: _closing(switch, times, begin, end) for switch in switches if switch.phase == new}

        last = max(opening, key=lambda name: opening[name][1])
        first = min(closing, key=lambda name: closing[name][0])
        figures.worst("nonoverlap", closing[first][0] - opening[last][1],
                      f"{last} open to {first} on at {tc * 1e9:.1f} ns")

        tops = [switch.name for switch in switches if switch.phase == old and switch.role == "top"]
        top = max(tops, key=lambda name: opening[name][1])
        for switch in switches:
            if switch.phase == old and switch.role == "driven":
                figures.worst("order", opening[switch.name][0] - opening[top][1],
                              f"{top} open to {switch.name} starting to open at {tc * 1e9:.1f} ns")

        plate = [switch for switch in switches if switch.phase == new and switch.role in ("top", "driven")]
        on = max(plate, key=lambda switch: closing[switch.name][1])
        top_on = max(closing[switch.name][1] for switch in plate if switch.role == "top")
        figures.worst("lag", closing[on.name][1] - top_on, f"{on.name} fully on at {tc * 1e9:.1f} ns", greatest=True)

        # active time up to the next edge, whose window may be cut by the end of the record
        following = tc + period / 2
        if following - quarter >= times[-1]:
            raise MidtankError(f"the record ends at {times[-1] * 1e9:g} ns, "
                               f"before the clock edge at {following * 1e9:g} ns")
        window = (following - quarter, min(following + quarter, times[-1]))
        after = {switch.name: _starts_opening(switch, times, *window) for switch in plate}
        off = min(after, key=lambda name: after[name])
        figures.worst("active", after[off] - closing[on.name][1],
                      f"phase {new} from {on.name} fully on to {off} starting to open")
    return figures


# A BENCH RUN

def switches_from(dc: dict[str, list[float]], tran: dict[str, list[float]], loads: dict) -> list[Switch]:
    """Every replica of every kind that loads, on the phase lines it loads (P1, P1D, P2 or P2D)."""
    gate = column(dc, "v(rg)", "conductance sweep")
    gate_b = column(dc, "v(rgb)", "conductance sweep")
    found = []
    for line, kinds in loads.items():
        phase = int(line[1])
        wave = column(tran, f"v({line.lower()})", "transient")
        wave_b = column(tran, f"v({line.lower()}b)", "transient")
        for kind, _ in kinds:
            names = [name for name in dc if name.startswith(f"i(vr_{kind}_")]
            if not names:
                raise MidtankError(f"conductance sweep: no replica of the {kind} switch")
            for name in names:
                node = name[len(f"i(vr_{kind}_"):-1]
                if node[:1].isdigit():
                    node = node.replace("p", ".") + " V"
                label = f"{kind} at {node} on {line}"
                found.append(Switch(phase, ROLES[kind], label, follow(table(label, gate, gate_b, dc[name]), wave, wave_b)))
    return found


def bench(folder: str | Path, loads: dict, fs: float, start: float) -> Figures:
    folder = Path(folder)
    dc = read_columns(folder / "clkgen_dc.data")
    tran = read_columns(folder / "clkgen_tran.data")
    times = column(tran, "time", "transient")
    return measure(times, column(tran, "v(clk)", "transient"), switches_from(dc, tran, loads), start, 1 / fs)
