"""The floorplan of the resonator's top cell and its area model (architecture, section Layout).

The plan takes the drawn size of every cell and places the rows from the bottom up: the capacitor array
with an OTA on each side, the signal channel, the switch row, the clock channel, then the clock
generator and the bias cell. The layout writer (midtank.top) places from `place` and routes the two
channels; `estimate` gives the same plan with the channel heights counted from the nets each channel
carries, before anything is routed, for the minimiser's objective. All lengths are Magic units of
0.005 um unless a name ends in _um.
"""
from dataclasses import dataclass

from .cells import GRID
from .errors import MidtankError


def units(um: float) -> int:
    return round(um / GRID)


CELL_GAP = 1.40  # um, between the boxes of two cells, past the n-well spacing
GROUP_GAP = 8.0  # um, between the two switch groups, for the bias lines
STRAP = 1.60  # um, met5 and met4 supply straps
STRAP_SPACE = 1.60
RING_MARGIN = 1.00  # um, core to the inner strap

# Switches of each integrator from the middle outwards; integrator 2's group is the mirror image. The
# top-plate switches go at the outer ends, beyond the reach of the output lines in the channel below.
GROUPS = (
    ("XSDINN", "XSINN", "XSDINP", "XSINP", "XSDFBN", "XSFBN", "XSDFBP", "XSFBP",
     "XSR1MN", "XSR1VN", "XSR1BN", "XSR1TN", "XSR1MP", "XSR1VP", "XSR1BP", "XSR1TP",
     "XST1RN", "XST1GN", "XST1RP", "XST1GP"),
    ("XSDAN", "XSAN", "XSDAP", "XSAP",
     "XSR2MN", "XSR2VN", "XSR2BN", "XSR2TN", "XSR2MP", "XSR2VP", "XSR2BP", "XSR2TP",
     "XST2RN", "XST2GN", "XST2RP", "XST2GP"),
)
LOWER = ("Xota1", "Xcap", "Xota2")
UPPER = ("Xclk", "Xbias")
INSTANCES = (*LOWER, *(name for group in GROUPS for name in group), *UPPER)


@dataclass
class Spot:
    """A placed instance: its origin, flips and box in its own frame."""
    name: str
    cell: str
    x: int
    y: int
    flip_x: bool
    flip_y: bool
    box: tuple[int, int, int, int]

    def point(self, x: int, y: int) -> tuple[int, int]:
        return self.x + (-x if self.flip_x else x), self.y + (-y if self.flip_y else y)

    def shape(self, rect) -> tuple[int, int, int, int]:
        """A rectangle of the cell's own frame where it lies in the top cell."""
        (x1, y1), (x2, y2) = self.point(rect[0], rect[1]), self.point(rect[2], rect[3])
        return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def placed(self) -> tuple[int, int, int, int]:
        return self.shape(self.box)


def _box(boxes: dict, cell: str, name: str) -> tuple[int, int, int, int]:
    box = boxes.get(cell)
    if box is None:
        raise MidtankError(f"floorplan: {name} is a {cell}, and no size is given for that cell")
    if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
        raise MidtankError(f"floorplan: the size given for {cell} is {box}, not a box with area")
    return tuple(box)


def place(cells: dict[str, str], boxes: dict, window: tuple[int, int]) -> dict[str, Spot]:
    """Places every instance in x, and in y as if both channels were empty; `stack` lifts the rows.

    cells maps instance to cell, boxes cell to its box in its own frame, and window is the span of the
    bias cell's bias lines in its own frame, which the plan centres on the array, over the gap between
    the switch groups.
    """
    missing = [name for name in INSTANCES if name not in cells]
    if missing:
        raise MidtankError(f"floorplan: the netlist has no {', '.join(missing)}")
    extra = sorted(set(cells) - set(INSTANCES))
    if extra:
        raise MidtankError(f"floorplan: {', '.join(extra)} have no place in the floorplan")
    gap = units(CELL_GAP)

    def spot(name: str, x: int, y: int, flip_x=False, flip_y=False) -> Spot:
        return Spot(name, cells[name], x, y, flip_x, flip_y, _box(boxes, cells[name], name))

    spots = {}
    # ROW OF THE ARRAY AND THE OTAS, tops level with the array's top edge at y = 0.
    cap = spot("Xcap", 0, 0)
    left, _, right, top = cap.placed
    ota_box = _box(boxes, cells["Xota1"], "Xota1")
    # Flipped in y, the OTA's input tracks lie above its output tracks, so no column of a virtual ground
    # crosses an output track on its way up.
    spots["Xota1"] = spot("Xota1", left - gap - ota_box[2], top + ota_box[1], flip_y=True)
    spots["Xcap"] = cap
    spots["Xota2"] = spot("Xota2", right + gap + ota_box[2], top + ota_box[1], flip_x=True, flip_y=True)

    # SWITCH ROW, flipped so the gate lines face the clock channel above, each group mirrored about the
    # array's middle; its bottom at y = 0 until stacked.
    centre = (left + right) // 2
    half = units(GROUP_GAP) // 2
    for group, sense in ((GROUPS[0], -1), (GROUPS[1], 1)):
        edge = centre + sense * half
        for name in group:
            box = _box(boxes, cells[name], name)
            if sense > 0:
                x = edge - box[0]
                edge += box[2] - box[0] + gap
            else:
                x = edge - box[2]
                edge -= box[2] - box[0] + gap
            spots[name] = spot(name, x, box[3], flip_y=True)

    # CLOCK GENERATOR AND BIAS CELL, flipped so their pins face the clock channel below
    bias_box, clk_box = _box(boxes, cells["Xbias"], "Xbias"), _box(boxes, cells["Xclk"], "Xclk")
    spots["Xbias"] = spot("Xbias", centre - (window[0] + window[1]) // 2, bias_box[3], flip_y=True)
    spots["Xclk"] = spot("Xclk", spots["Xbias"].placed[0] - gap - clk_box[2], clk_box[3], flip_y=True)
    return spots


def lift(spots: dict[str, Spot], names, by: int) -> None:
    for name in names:
        spots[name].y += by


def check(spots: dict[str, Spot]) -> None:
    """Refuses a plan in which two cells overlap."""
    ordered = sorted(spots.values(), key=lambda spot: (spot.placed[0], spot.name))
    for index, first in enumerate(ordered):
        a = first.placed
        for second in ordered[index + 1:]:
            b = second.placed
            if b[0] >= a[2]:
                break
            if b[1] < a[3] and a[1] < b[3]:
                raise MidtankError(f"floorplan: {first.name} and {second.name} overlap")


def straps(core: tuple[int, int, int, int]) -> dict[str, tuple[int, int, int, int]]:
    """The outer edge of each supply strap around a core box: VSS inside, VDD outside."""
    inner = units(RING_MARGIN) + units(STRAP)
    outer = inner + units(STRAP_SPACE) + units(STRAP)
    return {net: (core[0] - reach, core[1] - reach, core[2] + reach, core[3] + reach)
            for net, reach in (("VSS", inner), ("VDD", outer))}


def ring(core: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
    """The outer edge of the supply ring around a core box."""
    return straps(core)["VDD"]


def area_um2(box: tuple[int, int, int, int]) -> float:
    return (box[2] - box[0]) * (box[3] - box[1]) * GRID * GRID


KINDS = {"Xcap": "capacitor array", "Xota1": "OTAs", "Xota2": "OTAs", "Xclk": "clock generator",
         "Xbias": "bias cell"}


@dataclass(frozen=True)
class Estimate:
    """The area model's figure: the outer box of the top cell and the area of each part, um2."""
    box: tuple[int, int, int, int]
    parts: dict[str, float]

    @property
    def area_um2(self) -> float:
        return area_um2(self.box)


def estimate(design) -> Estimate:
    """The top cell's outer box from the cell sizes and the nets each channel carries, before routing.

    The parts are the cells by kind, the supply ring, and the channels with the space the rows leave
    empty, which is the rest of the box.
    """
    from . import top

    core, spots = top.estimate(design)
    parts: dict[str, float] = {}
    for name, spot in spots.items():
        kind = KINDS.get(name, "switches")
        parts[kind] = parts.get(kind, 0.0) + area_um2(spot.placed)
    outer = ring(core)
    parts["supply ring"] = area_um2(outer) - area_um2(core)
    parts["channels and empty space"] = area_um2(core) - sum(value for key, value in parts.items()
                                                              if key != "supply ring")
    return Estimate(outer, parts)
