from dataclasses import dataclass
from pathlib import Path

from . import capbank, floorplan, layout, resonator
from .cells import GRID, Design
from .errors import MidtankError


def _units(um: float) -> int:
    return round(um / GRID)


# WIRING RULES, um
COLUMN = 0.34  # met3, vertical
TRACK = 0.34  # met4, horizontal
PITCH = 0.64  # either layer, width and 0.30 space
END_SPACE = 0.30  # met3 between column ends
VIA2 = 0.28  # as Magic draws it, cut and metal overlap together
VIA3 = 0.32
VIA3_OVERHANG = 0.03  # met3 past a via3 in one direction
VIA4 = 1.18
PAD = 1.34  # met4 under a via4
PIN_END = 0.19  # via2 centre to the end of the pin's met2 track
TRACK_INSET = 0.20  # a switch's drawn-on pin track to the cell's box
CELL_GAP = floorplan.CELL_GAP
CHANNEL_MARGIN = 0.60  # cell box to the nearest track
TRUNK_RISE = 1.40  # the array's met4 trunks rise this far before they turn to met3, clear of the MIM plates
TRACK_LENGTH = 0.80  # at least, for the met4 area rule
GROUP_GAP = floorplan.GROUP_GAP
STRAP = floorplan.STRAP
STRAP_SPACE = floorplan.STRAP_SPACE
JUNCTION_ROUNDS = 4
APART = 4.0  # least distance between columns of an OTA output and its own virtual ground
CANDIDATE_STEP = 0.02
SEARCH_LIMIT = 200000

GROUPS = floorplan.GROUPS
HIGH_GROUNDS = ("VG2P", "VG2N")
BIAS_LINES = ("IBIAS", "VBP", "VCP", "VCN", "VCMI")
CLOCKS = ("P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB")


@dataclass
class _Instance(floorplan.Spot):
    pins: dict  # port -> met2 (or trunk) shape in the cell's own frame
    nets: dict  # port -> top net

    @property
    def orientation(self) -> str:
        return {(False, False): "", (True, False): "h", (False, True): "v", (True, True): "180"}[
            (self.flip_x, self.flip_y)]


@dataclass
class _Column:
    net: str
    owner: str
    candidates: list[int]
    pin_y: int | None  # via2 here; None for a column that starts on a trunk
    track_y: int
    start_y: int  # far end when there is no via2
    x: int | None = None

    @property
    def span(self) -> tuple[int, int]:
        """Ends of the met3, past a via2 by half the column and past a via3 by its overhang."""
        via3 = _units(VIA3) // 2 + _units(VIA3_OVERHANG)
        ends = [(self.track_y, via3)]
        ends.append((self.pin_y, _units(COLUMN) // 2) if self.pin_y is not None else (self.start_y, via3))
        return min(y - reach for y, reach in ends), max(y + reach for y, reach in ends)


# NETLIST

def _instances_of(design: Design) -> dict[str, tuple[str, list[str]]]:
    found = {}
    for line in resonator.subckt(design).splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[-1], fields[1:-1])
    return found


def _cell_geometry(design: Design) -> dict[str, tuple[tuple, dict, tuple]]:
    """Box, pin shapes and port order of every drawn subcell, in Magic units of its own frame."""
    geometry = {}
    for cell in design.cells():
        drawing, pins = layout._draw(cell)
        boxes = [box for _, _, box, _ in drawing.devices] + [rect[1:] for rect in drawing.rects]
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
        geometry[cell.name] = (box, {port: shape for port, _, shape in pins}, tuple(cell.ports))
    _, _, pins, box = capbank._draw(design.bank)
    geometry["capbank"] = (box, {name: shape for name, _, shape in pins}, capbank.PORTS)
    return geometry


# PLACEMENT

def _place(design: Design):
    """The instances where the floorplan puts them, with their pins and nets."""
    instances = _instances_of(design)
    geometry = _cell_geometry(design)
    for name, (cell, _) in instances.items():
        if cell not in geometry:
            raise MidtankError(f"resonator layout: instance {name} names cell '{cell}', which the design does not draw")
    lines = [shape for port, shape in geometry["bias"][1].items() if port in BIAS_LINES]
    window = (max(shape[0] for shape in lines), min(shape[2] for shape in lines))
    spots = floorplan.place({name: cell for name, (cell, _) in instances.items()},
                            {cell: box for cell, (box, _, _) in geometry.items()}, window)
    # a switch's pins are short, so each is drawn on across the cell
    inset = _units(TRACK_INSET)
    switches = {name for group in GROUPS for name in group}
    placed = {}
    for name, spot in spots.items():
        cell, nets = instances[name]
        box, pins, ports = geometry[cell]
        pins = dict(pins)
        if name in switches:
            for port in ("A", "B", "G", "GB"):
                x1, y1, x2, y2 = pins[port]
                pins[port] = (box[0] + inset, y1, box[2] - inset, y2)
        placed[name] = _Instance(name, cell, spot.x, spot.y, spot.flip_x, spot.flip_y, box, pins,
                                 dict(zip(ports, nets)))
    return placed


# ROUTING
# Each channel has a lower and an upper half. Pins below a channel reach tracks in its lower half and
# pins above it tracks in its upper half, so no column from below meets one from above. A net with
# tracks in both halves is joined by a junction column, placed in a gap between two switches.

SUPPLIES = ("VSS", "VDD")


def _net_groups(half: str, nets: set[str]) -> list[list[str]]:
    """Track groups of a half from the bottom up; the nets of one group may share a lane."""
    if half.startswith("S"):
        # Integrator 2's virtual grounds cross the array's output trunks to reach OTA 2, so in the lower
        # half they run above the output lines, where those trunks end.
        high = sorted(net for net in nets if net in HIGH_GROUNDS) if half == "S_lower" else []
        groups = [
            ["VSS"],
            sorted(net for net in nets if net.startswith("VG") and net not in high),
            ["VSS"],
            sorted(net for net in nets if net.startswith(("TOP", "CM", "RT"))),
            ["VSS"],
        ]
        used = {net for group in groups for net in group} | set(high)
        groups.append(sorted(nets - used - {"VDD"}))
        if high:
            groups += [["VSS"], high]
    else:
        clocks = [net for net in CLOCKS if net in nets]
        groups = [["VSS"], *[[net] for net in clocks], ["VSS"], sorted(nets - set(clocks) - set(SUPPLIES))]
    if "VDD" in nets:
        groups.append(["VDD"])
    return [group for group in groups if group]


def _lanes(group: list[str], spans: dict[str, tuple[int, int]]) -> list[list[str]]:
    """Left-edge packing: nets whose spans keep a track space apart share a lane."""
    space = _units(PITCH - TRACK) + _units(TRACK_LENGTH)
    lanes: list[tuple[int, list[str]]] = []
    for net in sorted(group, key=lambda net: (spans[net][0], net)):
        for index, (end, members) in enumerate(lanes):
            if spans[net][0] > end + space:
                lanes[index] = (spans[net][1], members + [net])
                break
        else:
            lanes.append((spans[net][1], [net]))
    return [members for _, members in lanes]


def _tracks(halves: list[tuple[str, list[list[str]]]], spans: dict, base: int) -> tuple[dict, int]:
    """Track centres of each (half, net) from base upwards, and the channel's top edge."""
    pitch = _units(PITCH)
    half_track = _units(TRACK) // 2
    where: dict[tuple[str, str], list[int]] = {}
    y = base + _units(CHANNEL_MARGIN) + half_track
    previous = None
    for name, groups in halves:
        for group in groups:
            if group[0] in SUPPLIES:
                lanes = [group]
            else:
                lanes = _lanes(group, {net: spans[(name, net)] for net in group})
            for lane in lanes:
                # a via4 pad of one supply must not reach the other supply's track
                if previous in SUPPLIES and lane[0] in SUPPLIES and lane[0] != previous:
                    y += pitch
                for net in lane:
                    where.setdefault((name, net), []).append(y)
                previous = lane[0] if len(lane) == 1 else None
                y += pitch
    return where, y - pitch + half_track + _units(CHANNEL_MARGIN)


def _candidates(low: int, high: int, centre: int) -> list[int]:
    step = _units(CANDIDATE_STEP)
    first = low + (-low) % step
    values = list(range(first, high + 1, step)) or ([low] if low == high else [])
    return sorted(values, key=lambda x: (abs(x - centre), x))


def _pin_range(shape) -> tuple[int, int]:
    end = _units(PIN_END)
    return shape[0] + end, shape[2] - end


def _apart(first: str, second: str) -> bool:
    """An OTA output and a virtual ground of the same integrator: coupling between them adds to C_i."""
    pair = sorted((first, second))
    return pair[0].startswith("OUT") and pair[1].startswith("VG") and pair[0][3] == pair[1][2]


def _conflict(first: _Column, second: _Column) -> bool:
    if first.net == second.net and first.x == second.x:
        return False
    distance = _units(APART if _apart(first.net, second.net) else PITCH)
    if abs(first.x - second.x) >= distance:
        return False
    a, b = first.span, second.span
    space = _units(END_SPACE)
    return a[0] < b[1] + space and b[0] < a[1] + space


def _solve(columns: list[_Column]):
    """Places every column on one of its candidates, the most constrained first, with backtracking."""
    for column in columns:
        if not column.candidates:
            raise MidtankError(f"resonator layout: column {column.owner} ({column.net}) has no candidate place")
    order = sorted(range(len(columns)), key=lambda index: (len(columns[index].candidates), index))
    steps = 0
    placed: list[_Column] = []

    def fits(column: _Column) -> bool:
        return not any(_conflict(column, other) for other in placed)

    def place(position: int) -> bool:
        nonlocal steps
        if position == len(order):
            return True
        column = columns[order[position]]
        for x in column.candidates:
            steps += 1
            if steps > SEARCH_LIMIT:
                raise MidtankError(f"resonator layout: the column search gave up at {column.owner} ({column.net})")
            column.x = x
            if fits(column):
                placed.append(column)
                if place(position + 1):
                    return True
                placed.pop()
        column.x = None
        return False

    if not place(0):
        raise MidtankError("resonator layout: no column places found")


@dataclass
class _Plan:
    instances: list[_Instance]
    rects: list[tuple[str, int, int, int, int]]
    labels: list[tuple[str, str, tuple[int, int, int, int]]]
    core: tuple[int, int, int, int]
    wires: list[tuple[str, str, tuple[int, int, int, int]]]  # net, layer, shape of the columns and tracks


def _match(nets: list[str], spots: list[int], reach: dict[str, int]) -> dict[str, int]:
    """A spot of its own for each net, near its pins where it can be (augmenting paths)."""
    owner: dict[int, str] = {}

    def take(net: str, seen: set) -> bool:
        for spot in sorted(spots, key=lambda x: (abs(x - reach[net]), x)):
            if spot in seen:
                continue
            seen.add(spot)
            if spot not in owner or take(owner[spot], seen):
                owner[spot] = net
                return True
        return False

    for net in sorted(nets, key=lambda net: (reach[net], net)):
        if not take(net, set()):
            raise MidtankError(f"resonator layout: {len(nets)} junctions and only {len(spots)} gaps between switches")
    return {net: spot for spot, net in owner.items()}


def _partners(net: str, nets: list[str]) -> list[str]:
    return [other for other in nets if _apart(net, other)]


def _crossings(junction: dict, requests: list, low_half: str, high_half: str) -> int:
    """Crossings of each output with a virtual ground of its integrator, for the junction places given.

    A column crosses the tracks of its half that lie between its pin and its own track, and a junction
    crosses the tracks above its own in the lower half and below its own in the upper half.
    """
    def centre(request) -> int:
        return (request.low + request.high) // 2

    def span(net: str, half: str) -> tuple[int, int]:
        xs = [centre(request) for request in requests if request.net == net and request.half == half]
        xs.append(junction[net])
        return min(xs), max(xs)

    def columns(net: str, half: str) -> list[int]:
        return [centre(request) for request in requests if request.net == net and request.half == half]

    def inside(xs, reach) -> int:
        return sum(reach[0] < x < reach[1] for x in xs)

    count = 0
    for vg in [net for net in junction if net.startswith("VG")]:
        for out in [net for net in junction if _apart(vg, net)]:
            low_vg, high_vg = span(vg, low_half), span(vg, high_half)
            low_out, high_out = span(out, low_half), span(out, high_half)
            if vg in HIGH_GROUNDS and low_half == "S_lower":
                count += inside(columns(vg, low_half), low_out) + inside([junction[out]], low_vg)
            else:
                count += inside(columns(out, low_half), low_vg) + inside([junction[vg]], low_out)
            count += inside(columns(vg, high_half), high_out) + inside([junction[out]], high_vg)
    return count


def _sensitive_junctions(nets: list[str], spots: list[int], requests: list, low_half: str,
                         high_half: str) -> dict[str, int]:
    """Junction places of the outputs and virtual grounds, by coordinate descent on their crossings."""
    def reach(net: str) -> int:
        mine = [request for request in requests if request.net == net]
        return (min(request.low for request in mine) + max(request.high for request in mine)) // 2

    junction = {net: min(spots, key=lambda x: abs(x - reach(net))) for net in nets}
    taken = set()
    for net in nets:
        if junction[net] in taken:
            junction[net] = min((x for x in spots if x not in taken), key=lambda x: abs(x - reach(net)))
        taken.add(junction[net])
    for _ in range(JUNCTION_ROUNDS):
        moved = False
        for net in nets:
            others = {junction[other] for other in nets if other != net}

            def cost(x: int) -> tuple:
                trial = {**junction, net: x}
                return _crossings(trial, requests, low_half, high_half), abs(x - reach(net))

            best = min((x for x in spots if x not in others), key=cost)
            if best != junction[net]:
                junction[net], moved = best, True
        if not moved:
            break
    return junction


@dataclass
class _Request:
    net: str
    owner: str
    half: str
    low: int
    high: int
    pin: tuple | None  # (instance, port) or None for a trunk
    start_y: int = 0  # trunk columns: where the met3 begins


def _requests(design: Design, spots: dict) -> tuple[dict, list, tuple[int, int], list]:
    """The nets of each channel half, and a request of each pin and trunk for a column to its net's track.

    Also gives the window of the bias lines between the switch groups and the array's trunks.
    """
    lower = [spots[name] for name in floorplan.LOWER]
    switches = [spots[name] for group in GROUPS for name in group]
    upper = [spots[name] for name in floorplan.UPPER]
    cap = spots["Xcap"]
    margin = _units(CELL_GAP) // 2
    centre = (cap.placed[0] + cap.placed[2]) // 2
    half = _units(GROUP_GAP) // 2
    middle = (centre - half + margin, centre + half - margin)

    # REQUESTS: each pin and trunk asks for a column to its net's track in one half of a channel
    halves = {"S_lower": set(SUPPLIES), "S_upper": set(SUPPLIES), "C_lower": {"VSS"}, "C_upper": set(SUPPLIES)}
    for instance in lower:
        halves["S_lower"] |= set(instance.nets.values())
    for switch in switches:
        halves["S_upper"] |= {switch.nets["A"], switch.nets["B"]}
        halves["C_lower"] |= {switch.nets["G"], switch.nets["GB"]}
    bias_half = {net: "S_upper" if net in halves["S_upper"] else "S_lower" for net in BIAS_LINES}
    for instance in upper:
        halves["C_upper"] |= {net for net in instance.nets.values() if net not in BIAS_LINES}

    requests: list[_Request] = []

    def ask(instance: _Instance, port: str, half: str, within=None):
        low, high = _pin_range(instance.shape(instance.pins[port]))
        if within is not None:
            low, high = max(low, within[0]), min(high, within[1])
        requests.append(_Request(instance.nets[port], f"{instance.name}.{port}", half, low, high, (instance, port)))

    trunks = capbank._draw(design.bank)[2]
    for port, layer, shape in trunks:
        x = (shape[0] + shape[2]) // 2
        requests.append(_Request(cap.nets[port], f"Xcap.{port}", "S_lower", x, x, None))
    for ota in lower[0], lower[2]:
        for port in ota.pins:
            ask(ota, port, "S_lower")
    for switch in switches:
        for port in ("A", "B"):
            ask(switch, port, "S_upper")
        for port in ("G", "GB"):
            ask(switch, port, "C_lower")
    for instance in upper:
        for port in instance.pins:
            net = instance.nets[port]
            if net in BIAS_LINES:
                ask(instance, port, bias_half[net], within=middle)
            else:
                ask(instance, port, "C_upper")
    return halves, requests, middle, trunks


def _stack(spots: dict, halves: dict, requests: list) -> dict:
    """Packs the tracks of both channels and lifts the rows above each; gives the tracks of each half."""
    cap = spots["Xcap"]
    switches = [spots[name] for group in GROUPS for name in group]
    spans: dict[tuple[str, str], tuple[int, int]] = {}
    for request in requests:
        key = (request.half, request.net)
        low, high = spans.get(key, (request.low, request.high))
        spans[key] = (min(low, request.low), max(high, request.high))
    groups = {name: _net_groups(name, nets) for name, nets in halves.items()}
    rise = _units(TRUNK_RISE + VIA3 / 2 + VIA3_OVERHANG + 0.30 - CHANNEL_MARGIN)
    tracks, s_top = _tracks([("S_lower", groups["S_lower"]), ("S_upper", groups["S_upper"])], spans,
                            cap.placed[3] + rise)
    floorplan.lift(spots, [switch.name for switch in switches], s_top)
    row_top = max(instance.placed[3] for instance in switches)
    more, c_top = _tracks([("C_lower", groups["C_lower"]), ("C_upper", groups["C_upper"])], spans, row_top)
    tracks.update(more)
    floorplan.lift(spots, floorplan.UPPER, c_top)
    return tracks


def _rails(switches: list) -> tuple[int, int]:
    """Left and right ends of the switch row's met2 supply rails."""
    pitch = _units(PITCH)
    return (min(instance.placed[0] for instance in switches) - 2 * pitch,
            max(instance.placed[2] for instance in switches) + 2 * pitch)


def estimate(design: Design) -> tuple[tuple[int, int, int, int], dict]:
    """The core box of the top cell and the placed instances, from the floorplan with each channel's
    tracks packed from the reach of its pins alone: no junction, rail joint or column is placed (the
    area model of midtank.floorplan)."""
    spots = _place(design)
    halves, requests, _, _ = _requests(design, spots)
    # a net in both halves of a channel is joined by a junction, which the router places near the middle
    # of its pins' reach: the track in each half is taken to reach that middle
    for channel in ("S", "C"):
        low_half, high_half = f"{channel}_lower", f"{channel}_upper"
        for net in halves[low_half] & halves[high_half] - set(SUPPLIES):
            mine = [request for request in requests if request.net == net]
            middle = (min(request.low for request in mine) + max(request.high for request in mine)) // 2
            for half in (low_half, high_half):
                requests.append(_Request(net, f"reach.{net}", half, middle, middle, None))
    _stack(spots, halves, requests)
    boxes = [spot.placed for spot in spots.values()]
    left, right = _rails([spots[name] for group in GROUPS for name in group])
    core = (min(min(box[0] for box in boxes), left), min(box[1] for box in boxes),
            max(max(box[2] for box in boxes), right), max(box[3] for box in boxes))
    return core, spots


def plan(design: Design) -> _Plan:
    at = _place(design)
    lower = [at[name] for name in floorplan.LOWER]
    switches = [at[name] for group in GROUPS for name in group]
    upper = [at[name] for name in floorplan.UPPER]
    cap = at["Xcap"]
    half_column = _units(COLUMN) // 2
    half_track = _units(TRACK) // 2
    half_via2, half_via3 = _units(VIA2) // 2, _units(VIA3) // 2
    gap = _units(CELL_GAP)

    halves, requests, middle, trunks = _requests(design, at)

    # switch supply rails on met2, joined at both ends and in the middle gap
    pitch = _units(PITCH)
    rail_left, rail_right = _rails(switches)
    rail_halves = {"VSS": "C_lower", "VDD": "S_upper"}
    for port, half in rail_halves.items():
        for low, high in ((rail_left + pitch // 2, rail_left + pitch), (rail_right - pitch, rail_right - pitch // 2),
                          middle):
            requests.append(_Request(port, f"rail.{port}", half, low, high, None))

    # junctions in the gaps between switches, within the reach of the net's pins
    ordered = sorted(switches, key=lambda instance: instance.placed[0])
    trunk_xs = [(shape[0] + shape[2]) // 2 for _, _, shape in trunks]
    spots = [(left.placed[2] + right.placed[0]) // 2 for left, right in zip(ordered, ordered[1:])
             if right.placed[0] - left.placed[2] < 2 * gap]
    spots = [x for x in spots if all(abs(x - trunk) >= pitch for trunk in trunk_xs)]
    junctions = {}
    for channel in ("S", "C"):
        low_half, high_half = f"{channel}_lower", f"{channel}_upper"
        nets = sorted(halves[high_half] & halves[low_half] - set(SUPPLIES))
        reach = {}
        for net in nets:
            mine = [request for request in requests if request.net == net]
            reach[net] = (min(request.low for request in mine) + max(request.high for request in mine)) // 2
        fixed = _sensitive_junctions([net for net in nets if _partners(net, nets)], spots, requests, low_half, high_half)
        rest = [net for net in nets if net not in fixed]
        placed = {**fixed, **_match(rest, [x for x in spots if x not in fixed.values()], reach)}
        for net, x in placed.items():
            junctions[net, channel] = x
            for half in (low_half, high_half):
                requests.append(_Request(net, f"junction.{net}", half, x, x, None))

    # CHANNELS
    tracks = _stack(at, halves, requests)
    row_top = max(instance.placed[3] for instance in switches)

    # COLUMNS
    rects = []
    columns: list[_Column] = []
    turn = cap.placed[3] + _units(TRUNK_RISE)
    trunk_layer = {port: (layer, shape) for port, layer, shape in trunks}
    made_junctions = set()
    for request in requests:
        track = tracks[(request.half, request.net)][0]
        candidates = _candidates(request.low, request.high, (request.low + request.high) // 2)
        if request.pin is not None:
            instance, port = request.pin
            shape = instance.shape(instance.pins[port])
            pin_y = (shape[1] + shape[3]) // 2
            columns.append(_Column(request.net, request.owner, candidates, pin_y, track, pin_y))
        elif request.owner.startswith("Xcap."):
            layer, shape = trunk_layer[request.owner[5:]]
            x = candidates[0]
            if layer == "metal4":
                rects.append(("metal4", shape[0], cap.placed[3] - half_track, shape[2], turn + half_via3 + 1))
                rects.append(("via3", x - half_via3, turn - half_via3, x + half_via3, turn + half_via3))
                columns.append(_Column(request.net, request.owner, candidates, None, track, turn))
            else:
                columns.append(_Column(request.net, request.owner, candidates, None, track,
                                       cap.placed[3] - half_via3))
        elif request.owner.startswith("rail."):
            shape = switches[0].shape(switches[0].pins[request.net])
            pin_y = (shape[1] + shape[3]) // 2
            columns.append(_Column(request.net, request.owner, candidates, pin_y, track, pin_y))
        elif request.owner not in made_junctions:
            made_junctions.add(request.owner)
            channel = request.half[0]
            first = tracks[(f"{channel}_lower", request.net)][0]
            second = tracks[(f"{channel}_upper", request.net)][0]
            columns.append(_Column(request.net, request.owner, [junctions[request.net, channel]], None, second, first))

    _solve(columns)

    # WIRES
    for switch in switches:
        for port in ("A", "B", "G", "GB"):
            rects.append(("metal2", *switch.shape(switch.pins[port])))
    for port in rail_halves:
        shape = switches[0].shape(switches[0].pins[port])
        rects.append(("metal2", rail_left, shape[1], rail_right, shape[3]))
    wires = []
    for column in columns:
        low, high = column.span
        rects.append(("metal3", column.x - half_column, low, column.x + half_column, high))
        wires.append((column.net, "metal3", rects[-1][1:]))
        if column.pin_y is not None:
            rects.append(("via2", column.x - half_via2, column.pin_y - half_via2,
                          column.x + half_via2, column.pin_y + half_via2))
        elif column.owner.startswith("junction."):
            rects.append(("via3", column.x - half_via3, column.start_y - half_via3,
                          column.x + half_via3, column.start_y + half_via3))
        rects.append(("via3", column.x - half_via3, column.track_y - half_via3,
                      column.x + half_via3, column.track_y + half_via3))

    floorplan.check({instance.name: instance for instance in [*lower, *switches, *upper]})

    # core box before the straps
    boxes = [instance.placed for instance in [*lower, *switches, *upper]]
    core = [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]
    core[0] = min(core[0], rail_left, min(column.x for column in columns) - half_column)
    core[2] = max(core[2], rail_right, max(column.x for column in columns) + half_column)

    # STRAPS
    strap, space = _units(STRAP), _units(STRAP_SPACE)
    straps = floorplan.straps(tuple(core))
    inner, outer = straps["VSS"], straps["VDD"]
    via4 = _units(VIA4)

    def via4_at(x: int, y: int):
        rects.append(("via4", x - via4 // 2, y - via4 // 2, x + via4 // 2, y + via4 // 2))

    for net, (x1, y1, x2, y2) in straps.items():
        rects += [("metal5", x1, y1, x1 + strap, y2), ("metal5", x2 - strap, y1, x2, y2),
                  ("metal4", x1, y1, x2, y1 + strap), ("metal4", x1, y2 - strap, x2, y2)]
        for x in (x1 + strap // 2, x2 - strap // 2):
            for y in (y1 + strap // 2, y2 - strap // 2):
                via4_at(x, y)

    # TRACKS
    labels = []
    ports = set(resonator.PORTS)
    for (half, net), ys in tracks.items():
        for y in ys:
            if net in straps:
                x1, x2 = straps[net][0], straps[net][2]
                rects.append(("metal4", x1, y - half_track, x2, y + half_track))
                for x in (x1, x2 - strap):
                    rects.append(("metal4", x, y - _units(PAD) // 2, x + strap, y + _units(PAD) // 2))
                    via4_at(x + strap // 2, y)
                continue
            xs = [column.x for column in columns if column.net == net and y in (column.track_y, column.start_y)]
            if not xs:
                raise MidtankError(f"resonator layout: track {net} in {half} reaches no pin")
            x1, x2 = min(xs) - half_column, max(xs) + half_column
            if x2 - x1 < _units(TRACK_LENGTH):
                x1, x2 = (x1 + x2 - _units(TRACK_LENGTH)) // 2, (x1 + x2 + _units(TRACK_LENGTH)) // 2
            if net == "CLK":
                x1 = inner[0] + strap + space
            rects.append(("metal4", x1, y - half_track, x2, y + half_track))
            wires.append((net, "metal4", rects[-1][1:]))
            if net in ports and not any(label[0] == net for label in labels):
                labels.append((net, "metal4", (x1, y - half_track, x2, y + half_track)))
    for net, (x1, y1, x2, y2) in straps.items():
        labels.append((net, "metal5", (x1, y1, x1 + strap, y2)))
    missing = ports - {label[0] for label in labels}
    if missing:
        raise MidtankError(f"resonator layout: ports {', '.join(sorted(missing))} have no wire to be labelled on")
    labels.sort(key=lambda label: resonator.PORTS.index(label[0]))
    return _Plan([*lower, *switches, *upper], rects, labels, outer, wires)


# SCRIPT

def tcl(design: Design) -> str:
    result = plan(design)
    lines = [
        "# resonator, in Magic units of 0.005 um; the subcells are read from this folder",
        "units internal",
        "snap internal",
        "drc off",
        "load resonator -silent",
        "",
        "# SUBCELLS",
    ]
    for instance in result.instances:
        orientation = f" {instance.orientation}" if instance.orientation else ""
        lines += [f"getcell {instance.cell}{orientation} child 0 0 parent {instance.x} {instance.y}",
                  f"identify {instance.name}"]
    lines += ["", "# WIRES"]
    for layer, x1, y1, x2, y2 in result.rects:
        lines += [f"box values {x1} {y1} {x2} {y2}", f"paint {layer}"]
    lines += ["", "# PORTS"]
    for index, (net, layer, shape) in enumerate(result.labels, start=1):
        lines += [f"box values {' '.join(map(str, shape))}", f"label {net} c {layer}", f"port make {index}"]
    return "\n".join(lines + layout.finish("resonator")) + "\n"


def write(design: Design, folder: Path, kit: str = "sky130") -> Path:
    return layout.run(tcl(design), "resonator", Path(folder), kit)


def area_um2(design: Design) -> float:
    x1, y1, x2, y2 = plan(design).core
    return (x2 - x1) * (y2 - y1) * GRID * GRID
