import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import MidtankError

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
STACK = (  # above licon1, bottom to top
    ("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
    ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)),
    ("met5", (72, 20)),
)
LABELLED = ("li1", "met1", "met2", "met3", "met4", "met5")
LABEL_PURPOSES = (5, 16)  # label and pin; Magic puts port text on the label purpose
GDS_HEADER = b"\x00\x06\x00\x02"

INPUTS = ("INP", "INN")
PAIR_RING = ("P+", "VSS")
PMOS_RING = ("N+", "VDD")
SAYS_OPEN = "not enclosed by a closed {tap} tap ring"


class NotChecked(MidtankError):
    """The file or the tool needed for the check is missing or unreadable."""


@dataclass(frozen=True)
class Ring:
    tap: str  # P+ or N+
    net: str
    box: tuple[float, float, float, float]  # um

    def describe(self) -> str:
        x1, y1, x2, y2 = (f"{value:.2f}" for value in self.box)
        return f"{self.tap} ring ({x1}, {y1})..({x2}, {y2}) um on {self.net}"


@dataclass
class Report:
    path: Path
    cell: str
    pair: dict[str, int]  # input net to its gates
    pmos: int
    other_nmos: int  # nfet gates outside the input pair, which have no ring rule
    enclosed: dict[str, dict[Ring, int]] = field(default_factory=dict)  # group to gates per ring
    seconds: float = 0.0

    def line(self) -> str:
        parts = []
        if self.pair:
            nets = ", ".join(f"{net} {count}" for net, count in self.pair.items())
            parts.append(f"{_gates(sum(self.pair.values()), 'input-pair')} ({nets}) in {self._rings('pair')}")
        parts.append(f"{_gates(self.pmos, 'PMOS')} in {self._rings('pmos')}" if self.pmos else "no PMOS gate")
        parts.append(f"{_gates(self.other_nmos, 'other nfet')} without a ring rule")
        return f"{self.path}: pass, cell {self.cell}, " + ", ".join(parts) + f", {self.seconds:.2f} s"

    def _rings(self, group: str) -> str:
        rings = self.enclosed.get(group, {})
        if len(rings) == 1:
            return next(iter(rings)).describe()
        return f"{len(rings)} rings: " + ", ".join(f"{count} in {ring.describe()}" for ring, count in rings.items())


# READING

def _klayout():
    try:
        import klayout.db
    except ImportError:
        raise NotChecked("the KLayout Python module is not installed (pip install klayout)") from None
    return klayout.db


def _read(db, path: Path):
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise NotChecked(f"{path} does not exist") from None
    except OSError as error:
        raise NotChecked(f"{path} cannot be read: {error.strerror}") from None
    if header != GDS_HEADER:
        raise NotChecked(f"{path} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NotChecked(f"{path} is not a readable GDSII stream: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise MidtankError(f"{path} holds no cell")
    if len(tops) > 1:
        raise MidtankError(f"{path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    return layout, tops[0]


def _inside_point(db, polygon):
    # The vertex mean of a trapezoid lies inside it, which is not true of a whole ring.
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# CONNECTIVITY

class _Nets:
    def __init__(self, db, layout, top):
        self.db = db
        iterator = db.RecursiveShapeIterator(layout, top, [])
        self.l2n = l2n = db.LayoutToNetlist(iterator)

        def polygons(spec, name):
            return l2n.make_polygon_layer(layout.layer(*spec), name)

        poly = polygons(POLY, "poly")
        diff = polygons(DIFF, "diff")
        tap = polygons(TAP, "tap")
        licon = polygons(LICON, "licon1")
        self.poly = poly
        self.ptap = tap & polygons(PSDM, "psdm")
        self.ntap = tap & polygons(NSDM, "nsdm")
        source_drain = diff - poly
        for region, name in ((self.ptap, "ptap"), (self.ntap, "ntap"), (source_drain, "source_drain")):
            l2n.register(region, name)

        l2n.connect(licon)
        for region in (poly, source_drain, self.ptap, self.ntap):
            l2n.connect(region)
            l2n.connect(region, licon)
        below = licon
        for name, spec in STACK:
            region = polygons(spec, name)
            l2n.connect(region)
            l2n.connect(below, region)
            if name in LABELLED:
                for purpose in LABEL_PURPOSES:
                    l2n.connect(region, l2n.make_text_layer(layout.layer(spec[0], purpose), f"{name}.{purpose}"))
            below = region
        l2n.extract_netlist()

    def name(self, region, polygon) -> str:
        net = self.l2n.probe_net(region, _inside_point(self.db, polygon))
        return net.name if net is not None and net.name else ""


# RINGS AND GATES

@dataclass
class _Loop:
    ring: Ring
    polygon: object
    interior: object  # Region of the holes
    area: float


def _loops(db, nets: _Nets, region, tap: str, dbu: float) -> list[_Loop]:
    loops = []
    for polygon in region.merged().each():
        if not polygon.holes():
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        interior = hull - db.Region(polygon)
        box = polygon.bbox()
        ring = Ring(tap, nets.name(region, polygon) or "no labelled net",
                    (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        loops.append(_Loop(ring, polygon, interior, interior.area()))
    return loops


def _innermost(db, gate, loops: list[_Loop]):
    around = [loop for loop in loops if not db.Region(gate).inside(loop.interior).is_empty()]
    return min(around, key=lambda loop: loop.area, default=None)


def _gates(count: int, group: str) -> str:
    return f"{count} {group} gate" + ("s" if count != 1 else "")


def _where(gate, dbu: float) -> str:
    centre = gate.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def _enclose(db, group: str, gates: list, loops: list[_Loop], expected: tuple[str, str], dbu: float,
             problems: list[str], well=None) -> dict[Ring, int]:
    tap, net = expected
    counts: dict[Ring, int] = {}
    open_gates, wrong, outside = [], {}, []
    for gate in gates:
        loop = _innermost(db, gate, loops)
        if loop is None:
            open_gates.append(gate)
        elif loop.ring.net != net:
            wrong.setdefault(loop.ring, []).append(gate)
        elif well is not None and db.Region(loop.polygon).inside(well(gate)).is_empty():
            outside.append(gate)
        else:
            counts[loop.ring] = counts.get(loop.ring, 0) + 1

    if open_gates:
        problems.append(f"{_gates(len(open_gates), group)} {SAYS_OPEN.format(tap=tap)}, "
                        f"first at {_where(open_gates[0], dbu)}")
    for ring, found in wrong.items():
        problems.append(f"{_gates(len(found), group)} in the {ring.describe()}, which must be on {net}")
    if outside:
        problems.append(f"{_gates(len(outside), group)} in a {tap} ring outside the n-well of the device, "
                        f"first at {_where(outside[0], dbu)}")
    return counts


# CHECK

def check(path: str | Path) -> Report:
    """Checks the guard rings of the cell in one GDS file; raises MidtankError on any failure."""
    path = Path(path)
    db = _klayout()
    start = time.monotonic()
    layout, top = _read(db, path)
    top.flatten(True)
    dbu = layout.dbu

    def flat(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    nets = _Nets(db, layout, top)
    well = flat(NWELL).merged()
    psdm = flat(PSDM)
    gates = list((flat(POLY) & flat(DIFF)).merged().each())
    if not gates:
        raise MidtankError(f"{path}: cell {top.name} has no MOS gate (poly over diff), so there is nothing to check")

    # gate kinds
    nmos, pmos, problems = [], [], []
    for gate in gates:
        alone = db.Region(gate)
        if alone.inside(well).is_empty() and not alone.interacting(well).is_empty():
            problems.append(f"the gate at {_where(gate, dbu)} straddles an n-well edge")
        elif alone.inside(well).is_empty():
            nmos.append(gate)
        elif alone.inside(psdm).is_empty():
            problems.append(f"the gate at {_where(gate, dbu)} lies in an n-well without a P+ implant")
        else:
            pmos.append(gate)

    # input pair
    labels = set()
    for name, spec in STACK:
        for purpose in LABEL_PURPOSES if name in LABELLED else ():
            index = layout.find_layer(spec[0], purpose)
            if index is None:
                continue
            for shape in top.each_shape(index):
                if shape.is_text():
                    labels.add(shape.text_string)
    inputs = [net for net in INPUTS if net in labels]
    pair, other_nmos = {net: [] for net in inputs}, 0
    for gate in nmos:
        net = nets.name(nets.poly, gate)
        if net in pair:
            pair[net].append(gate)
        else:
            other_nmos += 1
    for net, found in pair.items():
        if not found:
            problems.append(f"{net} is labelled but reaches no nfet gate, so the input pair is not found")
    if not any(pair.values()) and not pmos and not problems:
        problems.append(f"cell {top.name} has neither an input pair nor a PMOS gate to check")

    # rings
    enclosed = {}
    if any(pair.values()):
        loops = _loops(db, nets, nets.ptap, PAIR_RING[0], dbu)
        enclosed["pair"] = _enclose(db, "input-pair", [gate for found in pair.values() for gate in found],
                                    loops, PAIR_RING, dbu, problems)
    if pmos:
        loops = _loops(db, nets, nets.ntap, PMOS_RING[0], dbu)

        def own_well(gate):
            return well.interacting(db.Region(gate))

        enclosed["pmos"] = _enclose(db, "PMOS", pmos, loops, PMOS_RING, dbu, problems, own_well)

    if problems:
        raise MidtankError(f"{path}: cell {top.name}: " + "; ".join(problems))
    return Report(path, top.name, {net: len(found) for net, found in pair.items()}, len(pmos), other_nmos,
                  enclosed, time.monotonic() - start)


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m midtank.checks.guard",
        description="Checks that the OTA input pair sits in a closed P+ ring on VSS and every PMOS in a closed "
                    "N+ ring on VDD. Exits 1 on a failed check and 2 when a file or KLayout cannot be read.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file of one drawn cell")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            report = check(path)
        except NotChecked as error:
            print(f"not checked: {error}")
            status = 2
        except MidtankError as error:
            print(f"FAIL: {error}")
            status = max(status, 1)
        else:
            print(report.line())
    return status


if __name__ == "__main__":
    sys.exit(main())
