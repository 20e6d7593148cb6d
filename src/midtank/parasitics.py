import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

from . import capbank, errors
from .errors import MidtankError

# NETS
VIRTUAL_GROUNDS = ("VG1P", "VG1N", "VG2P", "VG2N")
TOP_PLATES = ("TOP1P", "TOP1N", "TOP2P", "TOP2N")
DRIVEN_PLATES = ("DINP", "DINN", "DFBP", "DFBN", "DAP", "DAN")
OUTPUTS = ("OUT1P", "OUT1N", "OUT2P", "OUT2N")
COMMON_MODE = ("CM1", "CM2", "VCMI")
NETS = VIRTUAL_GROUNDS + TOP_PLATES + DRIVEN_PLATES + OUTPUTS + COMMON_MODE
GROUND = "VSS"

GENERATOR = "# written by midtank parasitics "
SMALLEST_FF = 0.01  # couplings below this count in the total but are not listed
DIGITS = 4
BAND = 0.10
OHM_SUFFIXES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
SWITCH_SUFFIX = "_lvt"  # the switches are the only low-threshold devices


class Across(NamedTuple):
    value_ff: float
    parasitic_ff: float
    share: float


@dataclass(frozen=True)
class Net:
    total_ff: float
    ground_ff: float
    coupling_ff: dict  # other net -> fF, from SMALLEST_FF up
    resistance_ohm: dict  # path between two terminal groups -> Ohm
    diffusion: dict = field(default_factory=dict)  # transistor model -> Diffusion of its terminals on the net


class Diffusion(NamedTuple):
    area_um2: float
    perimeter_um: float
    width_um: float


@dataclass(frozen=True)
class Parasitics:
    nets: dict  # net -> Net, in NETS order
    across: dict  # integrating capacitor and side -> Across

    @property
    def greatest(self) -> tuple[str, float]:
        name = max(self.across, key=lambda key: self.across[key].share)
        return name, self.across[name].share


def table(path: Path) -> list[tuple[str, float, float, float]]:
    """(capacitor, value fF, parasitic across it fF, fraction) of each integrating capacitor and side."""
    found = capbank.across(capbank.read_extraction_file(path))
    return [(name, value, parasitic, parasitic / value) for name, (value, parasitic) in found.items()]


# NETLIST

def _cards(text: str) -> list[str]:
    cards = capbank.cards(text)

    opened = None
    for card in cards:
        word = card.split()[0].lower()
        if word == ".subckt":
            if opened is not None:
                raise MidtankError(f"extracted netlist: '{opened}' has no .ends before the next .subckt")
            opened = card
        elif word == ".ends":
            if opened is None:
                raise MidtankError(f"extracted netlist: '{card}' closes no .subckt")
            opened = None
    if not any(card.split()[0].lower() == ".subckt" for card in cards):
        raise MidtankError("extracted netlist: no .subckt line")
    if opened is not None:
        raise MidtankError(f"extracted netlist: '{opened}' has no .ends line, so the netlist is truncated")
    return cards


def _ohms(text: str, card: str) -> float:
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)(?:ohms?)?", text.lower())
    if found is None:
        raise MidtankError(f"extracted netlist: no resistance in '{card}'")
    value = float(found.group(1)) * OHM_SUFFIXES[found.group(2)]
    if not math.isfinite(value) or value <= 0:
        raise MidtankError(f"extracted netlist: {value} Ohm is not a positive resistance in '{card}'")
    return value


@dataclass
class _Wiring:
    resistors: dict  # net -> [(node, node, Ohm)]
    groups: dict  # net -> {group name -> set of nodes}
    nets: set  # every net a node of the netlist is on
    diffusion: dict = field(default_factory=dict)  # net -> {model -> [area, perimeter, width]}


def _size(options: dict, key: str, card: str) -> float:
    try:
        value = float(options.get(key, "0"))
    except ValueError:
        raise MidtankError(f"extracted netlist: unreadable {key} in '{card}'") from None
    if not math.isfinite(value) or value < 0:
        raise MidtankError(f"extracted netlist: {key} = {value} in '{card}'")
    return value


def _wiring(cards: list[str]) -> _Wiring:
    wiring = _Wiring({}, {}, set())

    def join(net: str, group: str, node: str):
        wiring.groups.setdefault(net, {}).setdefault(group, set()).add(node)

    for card in cards:
        fields = card.split()
        head = fields[0][0].upper()
        if head == ".":
            if fields[0].lower() not in (".subckt", ".ends", ".end"):
                raise MidtankError(f"extracted netlist: unexpected control line '{card}'")
            continue

        if head == "R":
            if len(fields) < 4:
                raise MidtankError(f"extracted netlist: a resistor needs two nodes and a value in '{card}'")
            first, second = capbank.net_of(fields[1]), capbank.net_of(fields[2])
            if first != second:
                raise MidtankError(f"extracted netlist: '{card}' joins {first} to {second}, not two pieces of one net")
            wiring.resistors.setdefault(first, []).append((fields[1], fields[2], _ohms(fields[3], card)))
            wiring.nets.add(first)

        elif head == "C":
            # values are read by capbank.read_extraction
            wiring.nets.update(capbank.net_of(node) for node in fields[1:3])

        elif head == "X":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                raise MidtankError(f"extracted netlist: a device needs nodes and a model in '{card}'")
            model, nodes = words[-1], words[:-1]
            nets = [capbank.net_of(node) for node in nodes]
            wiring.nets.update(nets)
            if model == capbank.MODEL:
                if len(nodes) != 2:
                    raise MidtankError(f"extracted netlist: a {model} needs two nodes in '{card}'")
                if nets[0] != nets[1]:
                    join(nets[0], f"capacitor {nets[1]}", nodes[0])
                    join(nets[1], f"capacitor {nets[0]}", nodes[1])
            elif "fet" in model:
                if len(nodes) != 4:
                    raise MidtankError(f"extracted netlist: a {model} needs drain, gate, source and bulk in '{card}'")
                drain, gate, source, _ = nodes
                options = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
                width = _size(options, "w", card) * max(1.0, _size(options, "m", card))
                for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
                    total = wiring.diffusion.setdefault(net, {}).setdefault(model.lower(), [0.0, 0.0, 0.0])
                    scale = max(1.0, _size(options, "m", card))
                    total[0] += _size(options, area, card) * scale
                    total[1] += _size(options, perimeter, card) * scale
                    total[2] += width
                if model.endswith(SWITCH_SUFFIX):
                    if nets[0] != nets[2]:
                        join(nets[0], f"switch {nets[2]}", drain)
                        join(nets[2], f"switch {nets[0]}", source)
                else:
                    join(nets[1], "gates", gate)
                    join(nets[0], "drains", drain)
                    join(nets[2], "drains", source)
            else:
                raise MidtankError(f"extracted netlist: unknown device model {model} in '{card}'")

        else:
            raise MidtankError(f"extracted netlist: unexpected element '{card}'")
    return wiring


# RESISTANCE

GROUP_KINDS = ("switch", "capacitor", "gates", "drains")


def _group_order(name: str) -> tuple[int, str]:
    return GROUP_KINDS.index(name.split()[0]), name


def _paths(groups: dict) -> list[tuple[str, str]]:
    """Every pair of a switch group with another group, switches first."""
    names = sorted(groups, key=_group_order)
    pairs = []
    for index, first in enumerate(names):
        if first.startswith("switch "):
            pairs += [(first, second) for second in names[index + 1:]]
    return pairs


def resistance(resistors: list, first: set, second: set) -> float:
    """Ohm between two groups of nodes, each group shorted, through a network of (node, node, Ohm)."""
    if first & second:
        return 0.0
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - first - second)
    index = {node: number + 2 for number, node in enumerate(nodes)}
    index.update({node: 0 for node in first})
    index.update({node: 1 for node in second})
    size = len(nodes) + 2

    rows = np.array([index[a] for a, _, _ in resistors], dtype=int)
    columns = np.array([index[b] for _, b, _ in resistors], dtype=int)
    conductance = np.array([1.0 / ohms for _, _, ohms in resistors])
    adjacency = sparse.coo_matrix((conductance, (rows, columns)), shape=(size, size)).tocsr()
    adjacency = adjacency + adjacency.T
    _, labels = csgraph.connected_components(adjacency, directed=False)
    if labels[0] != labels[1]:
        raise MidtankError("no resistor path joins them")

    # ground the second group and drive 1 A into the first, within their own component
    keep = np.flatnonzero(labels == labels[0])
    keep = keep[keep != 1]
    joined = adjacency[keep][:, keep]
    degree = np.asarray(adjacency[keep].sum(axis=1)).ravel()
    laplacian = (sparse.diags(degree) - joined).tocsc()
    current = np.zeros(len(keep))
    current[0] = 1.0
    volts = spsolve(laplacian, current)
    if not np.isfinite(volts[0]) or volts[0] < 0:
        raise MidtankError(f"the network solve gave {volts[0]} Ohm")
    return float(volts[0])


def _resistances(net: str, wiring: _Wiring) -> dict[str, float]:
    groups = wiring.groups.get(net, {})
    resistors = wiring.resistors.get(net, [])
    found = {}
    for first, second in _paths(groups):
        try:
            found[f"{first} to {second}"] = resistance(resistors, groups[first], groups[second])
        except MidtankError as error:
            raise MidtankError(f"{net}: {first} and {second}: {error}") from None
    return found


# READ

def read_text(text: str, kit: str = "sky130") -> Parasitics:
    cards = _cards(text)
    wiring = _wiring(cards)
    extraction = capbank.read_extraction(text, kit)
    missing = [net for net in NETS if net not in wiring.nets]
    if missing:
        raise MidtankError(f"extracted netlist: no {', '.join(missing)}")

    nets = {}
    for net in NETS:
        couplings = {}
        for pair, value in extraction.wiring.items():
            if net in pair:
                (other,) = pair - {net}
                couplings[other] = value
        if any(value < 0 for value in couplings.values()):
            raise MidtankError(f"extracted netlist: negative wiring capacitance on {net}")
        ground = couplings.pop(GROUND, 0.0)
        total = ground + sum(couplings.values())
        listed = {other: value for other, value in sorted(couplings.items(), key=lambda item: -item[1])
                  if value >= SMALLEST_FF}
        diffusion = {model: Diffusion(*values) for model, values in sorted(wiring.diffusion.get(net, {}).items())}
        nets[net] = Net(total, ground, listed, _resistances(net, wiring), diffusion)

    across = {name: Across(value, parasitic, parasitic / value)
              for name, (value, parasitic) in capbank.across(extraction).items()}
    return Parasitics(nets, across)


def read(path: str | Path, kit: str = "sky130") -> Parasitics:
    return read_text(errors.read_text(path, "extracted netlist"), kit)


# VIEW

def _number(value: float) -> str:
    return repr(float(f"{value:.{DIGITS}g}"))


def _key(name: str) -> str:
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name)


def dumps(view: Parasitics, source: str) -> str:
    lines = [f"{GENERATOR}{source}"]
    for name, net in view.nets.items():
        lines += ["", f"[nets.{_key(name)}]",
                  f"total_ff = {_number(net.total_ff)}",
                  f"ground_ff = {_number(net.ground_ff)}",
                  "", f"[nets.{_key(name)}.coupling_ff]"]
        lines += [f"{_key(other)} = {_number(value)}" for other, value in net.coupling_ff.items()]
        lines += ["", f"[nets.{_key(name)}.resistance_ohm]"]
        lines += [f"{_key(path)} = {_number(value)}" for path, value in net.resistance_ohm.items()]
        if net.diffusion:
            lines += ["", f"[nets.{_key(name)}.diffusion]"]
            lines += [f"{_key(model)} = {{ area_um2 = {_number(size.area_um2)}, perimeter_um = "
                      f"{_number(size.perimeter_um)}, width_um = {_number(size.width_um)} }}"
                      for model, size in net.diffusion.items()]

    name, share = view.greatest
    lines += ["", "[across]", f"greatest = {json.dumps(name)}", f"greatest_share = {_number(share)}"]
    for name, figures in view.across.items():
        lines += ["", f"[across.{json.dumps(name)}]",
                  f"value_ff = {_number(figures.value_ff)}",
                  f"parasitic_ff = {_number(figures.parasitic_ff)}",
                  f"share = {_number(figures.share)}"]
    return "\n".join(lines) + "\n"


def write(view: Parasitics, path: str | Path, source: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dumps(view, source))
    return path


def _figure(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise MidtankError(f"{where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise MidtankError(f"{where}.{key}: {value!r} is not a finite, non-negative number")
    return float(value)


def _table(parent: dict, key: str, where: str) -> dict:
    if key not in parent:
        raise MidtankError(f"{where}.{key}: missing")
    if not isinstance(parent[key], dict):
        raise MidtankError(f"{where}.{key}: expected a table")
    return parent[key]


def _fields(table: dict, known: tuple, where: str):
    for key in table:
        if key not in known:
            raise MidtankError(f"{where}.{key}: unknown field")


def load(path: str | Path) -> Parasitics:
    path = Path(path)
    text = errors.read_text(path, "parasitics view")
    if not text.startswith(GENERATOR):
        raise MidtankError(f"{path}: the first line does not read '{GENERATOR}NETLIST'")
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MidtankError(f"{path}: {error}") from None

    nets_table = _table(document, "nets", str(path))
    nets = {}
    for name in NETS:
        where = f"{path}: nets.{name}"
        entry = _table(nets_table, name, f"{path}: nets")
        couplings = _table(entry, "coupling_ff", where)
        resistances = _table(entry, "resistance_ohm", where)
        diffusion = {}
        for model, size in entry.get("diffusion", {}).items():
            if not isinstance(size, dict):
                raise MidtankError(f"{where}.diffusion.{model}: expected a table")
            _fields(size, Diffusion._fields, f"{where}.diffusion.{model}")
            diffusion[model] = Diffusion(*(_figure(size, key, f"{where}.diffusion.{model}") for key in Diffusion._fields))
        nets[name] = Net(_figure(entry, "total_ff", where), _figure(entry, "ground_ff", where),
                         {other: _figure(couplings, other, f"{where}.coupling_ff") for other in couplings},
                         {route: _figure(resistances, route, f"{where}.resistance_ohm") for route in resistances},
                         diffusion)
        _fields(entry, ("total_ff", "ground_ff", "coupling_ff", "resistance_ohm", "diffusion"), where)
    for name in nets_table:
        if name not in NETS:
            raise MidtankError(f"{path}: nets.{name}: not a net of the view")

    across_table = _table(document, "across", str(path))
    names = [name + sign for name in capbank.INTEGRATING for sign in capbank.SIDES]
    across = {}
    for name in names:
        where = f"{path}: across.{name}"
        entry = _table(across_table, name, f"{path}: across")
        across[name] = Across(*(_figure(entry, field, where) for field in Across._fields))
        _fields(entry, Across._fields, where)
    _fields(across_table, (*names, "greatest", "greatest_share"), f"{path}: across")
    _fields(document, ("nets", "across"), str(path))
    view = Parasitics(nets, across)

    # shares that round alike may name either capacitor
    if "greatest" not in across_table:
        raise MidtankError(f"{path}: across.greatest: missing")
    greatest = across_table["greatest"]
    share = _figure(across_table, "greatest_share", f"{path}: across")
    if greatest not in across or across[greatest].share != share or share < view.greatest[1]:
        raise MidtankError(f"{path}: across.greatest is {greatest!r} at {share}, but the greatest share is "
                           f"{view.greatest[0]} at {view.greatest[1]}")
    return view


# COMPARISON

def _differs(committed: float, fresh: float, band: float) -> bool:
    return abs(committed - fresh) > band * abs(fresh)


def _change(committed: float, fresh: float) -> str:
    return f"{100 * (committed - fresh) / fresh:+.1f}%" if fresh else "against zero"


def compare(committed: Parasitics, fresh: Parasitics, band: float = BAND) -> list[str]:
    """A line for each net total and path resistance of the view that is off the fresh figure by more than the band."""
    lines = []
    names = [*committed.nets, *(name for name in fresh.nets if name not in committed.nets)]
    for name in names:
        if name not in fresh.nets:
            lines.append(f"{name}: in the view but not in the fresh extraction")
            continue
        if name not in committed.nets:
            lines.append(f"{name}: in the fresh extraction but not in the view")
            continue
        old, new = committed.nets[name], fresh.nets[name]
        if _differs(old.total_ff, new.total_ff, band):
            lines.append(f"{name}: total {old.total_ff:.4g} fF in the view, {new.total_ff:.4g} fF fresh "
                         f"({_change(old.total_ff, new.total_ff)})")
        routes = [*old.resistance_ohm, *(route for route in new.resistance_ohm if route not in old.resistance_ohm)]
        for route in routes:
            before, after = old.resistance_ohm.get(route), new.resistance_ohm.get(route)
            if after is None:
                lines.append(f"{name}: {route} is in the view but not in the fresh extraction")
            elif before is None:
                lines.append(f"{name}: {route} is in the fresh extraction but not in the view")
            elif _differs(before, after, band):
                lines.append(f"{name}: {route} {before:.4g} Ohm in the view, {after:.4g} Ohm fresh "
                             f"({_change(before, after)})")
    return lines


# SUMMARY

def summary(view: Parasitics) -> list[str]:
    lines = [f"{'net':6s} {'total fF':>9s} {'ground fF':>9s}"]
    for name, net in view.nets.items():
        lines.append(f"{name:6s} {net.total_ff:9.2f} {net.ground_ff:9.2f}")
        lines += [f"{'':6s} {value:9.1f} Ohm  {route}" for route, value in net.resistance_ohm.items()]
    name, share = view.greatest
    lines.append(f"greatest parasitic across an integrating capacitor: {name} at {share:.3%} of its value "
                 f"(limit {capbank.ACROSS_LIMIT:.1%})")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m midtank.parasitics",
                                     description="Parasitic capacitance across each integrating capacitor.")
    parser.add_argument("netlist", help="extracted netlist, such as build/signoff/resonator/netlists/resonator.spice")
    args = parser.parse_args(argv)
    try:
        rows = table(Path(args.netlist))
    except MidtankError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print(f"{'capacitor':>9s} {'value fF':>9s} {'across fF':>9s} {'share %':>8s} {'limit %':>8s}")
    for name, value, parasitic, fraction in rows:
        print(f"{name:>9s} {value:9.2f} {parasitic:9.3f} {100 * fraction:8.3f} {100 * capbank.ACROSS_LIMIT:8.1f}")
    worst = max(rows, key=lambda row: row[3])
    if worst[3] >= capbank.ACROSS_LIMIT:
        print(f"parasitics: {worst[0]} is at or over the limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
