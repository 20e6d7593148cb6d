import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kits
from .cells import GRID, Cell, Device
from .errors import MidtankError


def _units(um: float) -> int:
    return round(um / GRID)


# GENERATOR GEOMETRY, um
STRIP_OFFSET = 0.145  # gate edge to strip centre, and strip centre to diffusion end
GATE_EXTENSION = 0.13
PAD_OFFSET = {"nfet": 0.275, "pfet": 0.32}  # diffusion edge to gate contact centre
PAD_POLY = 0.165  # gate contact centre to the end of its poly
PAD_SURROUND = 0.08  # poly and local interconnect beyond the gate contact
DEVICE_WELL = 0.18  # n-well the generator draws around a pfet
SHORT_GATE = 0.26  # below this length the generator alternates gate contacts
MIN_EFFECTIVE_L = 0.185  # shorter gates of several fingers keep this pitch

# LAYOUT RULES, um
CONTACT = 0.17
VIA = 0.26  # via1 as Magic draws it, cut and metal overlap together
METAL_SPACE = 0.14
MCON_OVERHANG = 0.06
GATE_OFFSET = 0.45  # outer strip centre to gate jumper centre
PIECE_SPACE = 0.30
RING_MARGIN = 0.40
RING_SPACE = 0.60
TAP_INSET = 0.30  # tap contacts stop short of the ring corners
WELL_OVERLAP = 0.20
TRACK = 0.32
TRACK_PITCH = 0.50
TRACK_OVERHANG = 0.10
CHANNEL_GAP = 0.40

RING_LAYERS = {"nfet": ("psubdiff", "psubdiffcont"), "pfet": ("nsubdiff", "nsubdiffcont")}
FACING = {"nfet": 1, "pfet": -1}  # nfet row below the channel, pfet row above

# FLOORPLANS
# Rings from left to right and devices within a ring from left to right; a trailing
# "<" or ">" draws one half of the device's fingers. Pieces right of the centre line
# are drawn mirrored.
FLOORPLANS = {
    "ota": {
        "pfet": (("M3", "M5", "M6", "M4"),),
        "nfet": (("M9", "M7", "M0<"), ("M1<", "M2<", "M2>", "M1>"), ("M0>", "M8", "M10")),
    },
    "bias": {
        "pfet": (("MP1", "MP2", "MP4", "MP0", "MP3"),),
        "nfet": (("MB1", "MB0", "MB2", "MN3", "MN4", "MN5", "MC"),),
    },
    # phase 1 on the left and phase 2 mirrored on the right, each delay next to its gates; the delay
    # capacitors (names ending in C) are pfets
    "clkgen": {
        kind: (tuple(f"{kind[0].upper()}{gate}" for gate in (
            "P1B", "B1", "P1", "A1", "F21", "F2C", "F22", "E1A", "E1B", "O11", "O1C", "O12", "AD1A", "AD1B",
            "BD1", "P1D", "P1DB", "CLKB", "CLKD", "P2DB", "P2D", "BD2", "AD2B", "AD2A", "O22", "O2C", "O21",
            "E2B", "E2A", "F12", "F1C", "F11", "A2", "P2", "B2", "P2B") if kind == "pfet" or not gate.endswith("C")),)
        for kind in ("pfet", "nfet")
    },
}


@dataclass(frozen=True)
class _Piece:
    name: str
    device: Device
    fingers: int

    @property
    def gate(self) -> int:  # sets the finger pitch
        length = _units(self.device.size.l)
        if self.fingers > 1:
            return max(length, _units(MIN_EFFECTIVE_L))
        return length

    @property
    def alternating(self) -> bool:
        return self.fingers > 1 and self.device.size.l < SHORT_GATE

    @property
    def pitch(self) -> int:
        # The generator rounds a stretched pitch up to the next even number of grid steps.
        pitch = self.gate + 2 * _units(STRIP_OFFSET)
        return pitch + pitch % 2

    @property
    def width(self) -> int:
        return _units(GATE_OFFSET + VIA / 2 + STRIP_OFFSET) + self.fingers * self.pitch


@dataclass
class _Column:
    x: int
    net: str
    start: int  # y where the jumper leaves its device or ring


@dataclass
class _Ring:
    kind: str
    net: str
    inner: tuple[int, int, int, int]


class _Drawing:
    def __init__(self):
        self.devices: list[tuple[str, str, tuple, str]] = []
        self.rects: list[tuple[str, int, int, int, int]] = []
        self.columns: dict[str, list[_Column]] = {"nfet": [], "pfet": []}
        self.rings: list[_Ring] = []

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _number(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


# FLOORPLAN

def _split(token: str, cell: Cell) -> tuple[Device, str, int]:
    half = token[-1] if token[-1] in "<>" else ""
    device = cell.device(token.rstrip("<>"))
    fingers = device.size.fingers
    if half == "<":
        return device, f"{device.name}_1", (fingers + 1) // 2
    if half == ">":
        return device, f"{device.name}_2", fingers // 2
    return device, device.name, fingers


def _covers(plan: dict, cell: Cell) -> bool:
    kinds = {device.name: device.kind for device in cell.devices}
    parts: dict[str, list[str]] = {}
    for kind, rings in plan.items():
        for ring in rings:
            for token in ring:
                name = token.rstrip("<>")
                if kinds.get(name) != kind:
                    return False
                parts.setdefault(name, []).append(token[len(name):])
    return set(parts) == set(kinds) and all(sorted(part) in ([""], ["<", ">"]) for part in parts.values())


def _floorplan(cell: Cell) -> dict[str, list[list[_Piece]]]:
    plan = FLOORPLANS.get(cell.name)
    if plan is not None and not _covers(plan, cell):
        raise MidtankError(f"{cell.name}: the floorplan does not place each device exactly once, in a row of its kind")
    if plan is not None:
        return {kind: [[_Piece(name, device, fingers)
                        for device, name, fingers in (_split(token, cell) for token in ring) if fingers]
                       for ring in rings]
                for kind, rings in plan.items()}
    return {kind: [[_Piece(device.name, device, device.size.fingers)
                    for device in cell.devices if device.kind == kind]]
            for kind in ("pfet", "nfet") if any(device.kind == kind for device in cell.devices)}


def _check(cell: Cell):
    for device in cell.devices:
        if device.kind not in FACING:
            raise MidtankError(f"{cell.name}.{device.name}: no layout for a device of kind '{device.kind}'")
        size = device.size
        for key, value in (("w", size.w), ("l", size.l)):
            if _units(value) % 2:
                raise MidtankError(
                    f"{cell.name}.{device.name}.{key}: {value} um must be a multiple of {2 * GRID} um, "
                    "because the generator centres each finger on the layout grid")
    substrate = {device.b for device in cell.devices if device.kind == "nfet"}
    if len(substrate) > 1:
        raise MidtankError(f"{cell.name}: nfet bulks {sorted(substrate)} would all tap the one substrate")


# DEVICES

def _piece(drawing: _Drawing, piece: _Piece, left: int, near: int, mirrored: bool) -> tuple[int, int]:
    device = piece.device
    kind = device.kind
    facing = FACING[kind]
    width = _units(device.size.w)
    pitch = piece.pitch
    strip = _units(STRIP_OFFSET)
    gate_offset = _units(GATE_OFFSET)
    half_via = _units(VIA) // 2
    half_contact = _units(CONTACT) // 2
    pad_poly = _units(PAD_POLY)

    if mirrored:
        first = left + strip
        gate_x = first + piece.fingers * pitch + gate_offset
    else:
        first = left + half_via + gate_offset
        gate_x = first - gate_offset
    last = first + piece.fingers * pitch
    far = near - facing * width
    pads = [near + facing * _units(PAD_OFFSET[kind])]
    if piece.alternating:
        pads.append(far - facing * _units(PAD_OFFSET[kind]))
    ends = [pads[0] + facing * pad_poly, pads[-1] - facing * pad_poly]
    if not piece.alternating:
        ends[1] = far - facing * _units(GATE_EXTENSION)

    # generator call, placed by its bounding box
    if kind == "nfet":
        box = (first - strip, ends[1], last + strip, ends[0])
        contacts = "topc 1 botc 1" if piece.alternating else "topc 1 botc 0"
    else:
        well = _units(DEVICE_WELL)
        top = pads[-1] if piece.alternating else far + _units(GATE_EXTENSION)
        box = (first - strip - well, pads[0] - well, last + strip + well, top + well)
        contacts = "topc 1 botc 1" if piece.alternating else "topc 0 botc 1"
    params = (f"w {_number(device.size.w)} l {_number(device.size.l)} nf {piece.fingers} "
              f"guard 0 {contacts} viagate 0")
    drawing.devices.append((device.model, piece.name, box, params))

    # source and drain strips, outer ones on the source unless mirrored with odd fingers
    nets = (device.s, device.d)
    if mirrored and piece.fingers % 2:
        nets = (device.d, device.s)
    for index in range(piece.fingers + 1):
        drawing.columns[kind].append(_Column(first + index * pitch, nets[index % 2], far))

    # gate contacts joined on local interconnect, one jumper beside the device
    pad_width = max(_units(device.size.l) - 2 * _units(PAD_SURROUND), _units(CONTACT)) + 2 * _units(PAD_SURROUND)
    inset = (pitch - pad_width) // 2
    for pad_y in pads:
        drawing.rect("locali", min(first + inset, gate_x - half_contact), pad_y - half_contact,
                     max(last - inset, gate_x + half_contact), pad_y + half_contact)
        drawing.rect("mcon", gate_x - half_contact, pad_y - half_contact,
                     gate_x + half_contact, pad_y + half_contact)
    drawing.columns[kind].append(
        _Column(gate_x, device.g, pads[-1] - facing * (half_contact + _units(MCON_OVERHANG))))
    return min(ends), max(ends)


def _row(drawing: _Drawing, kind: str, rings: list[list[_Piece]], near: int) -> tuple[int, int]:
    margin = _units(RING_MARGIN)
    tap = _units(CONTACT)
    space = _units(PIECE_SPACE)
    widths = [sum(piece.width for piece in ring) + space * (len(ring) - 1) + 2 * (margin + tap) for ring in rings]
    total = sum(widths) + _units(RING_SPACE) * (len(rings) - 1)
    left = -(total // 2)
    centre2 = 2 * left + total

    spans = []
    extents = []
    for ring, width in zip(rings, widths):
        x = left + tap + margin
        for piece in ring:
            extents.append(_piece(drawing, piece, x, near, 2 * x + piece.width > centre2))
            x += piece.width + space
        spans.append((left + tap, left + width - tap, ring))
        left += width + _units(RING_SPACE)
    bottom = min(low for low, _ in extents) - margin
    top = max(high for _, high in extents) + margin

    for x1, x2, ring in spans:
        nets = {piece.device.b for piece in ring}
        if len(nets) > 1:
            raise MidtankError(f"{ring[0].device.name}: one tap ring would serve bulks {sorted(nets)}")
        drawing.rings.append(_Ring(kind, nets.pop(), (x1, bottom, x2, top)))
    return bottom - tap, top + tap


def _ring(drawing: _Drawing, ring: _Ring):
    diffusion, contact = RING_LAYERS[ring.kind]
    tap = _units(CONTACT)
    inset = _units(TAP_INSET)
    x1, y1, x2, y2 = ring.inner
    sides = ((x1 - tap, y1 - tap, x2 + tap, y1), (x1 - tap, y2, x2 + tap, y2 + tap),
             (x1 - tap, y1, x1, y2), (x2, y1, x2 + tap, y2))
    for side in sides:
        drawing.rect(diffusion, *side)
        drawing.rect("locali", *side)
    drawing.rect(contact, x1 - tap + inset, y1 - tap, x2 + tap - inset, y1)
    drawing.rect(contact, x1 - tap + inset, y2, x2 + tap - inset, y2 + tap)
    drawing.rect(contact, x1 - tap, y1 - tap + inset, x1, y2 + tap - inset)
    drawing.rect(contact, x2, y1 - tap + inset, x2 + tap, y2 + tap - inset)
    if ring.kind == "pfet":
        overlap = _units(WELL_OVERLAP)
        drawing.rect("nwell", x1 - tap - overlap, y1 - tap - overlap, x2 + tap + overlap, y2 + tap + overlap)

    # supply jumpers from the corners that face the channel
    half = tap // 2
    y = y2 + half if FACING[ring.kind] > 0 else y1 - half
    for x in (x1 - half, x2 + half):
        drawing.rect("mcon", x - half, y - half, x + half, y + half)
        drawing.columns[ring.kind].append(
            _Column(x, ring.net, y - FACING[ring.kind] * (half + _units(MCON_OVERHANG))))


# CHANNEL

def _tracks(cell: Cell, rows: dict[str, list[list[_Piece]]]) -> dict[tuple[str, str], int]:
    order = cell.nets()
    nets = {kind: {net for ring in rings for piece in ring
                   for net in (piece.device.d, piece.device.g, piece.device.s, piece.device.b)}
            for kind, rings in rows.items()}
    lower, upper = nets.get("nfet", set()), nets.get("pfet", set())
    shared = lower & upper
    lower_rings = {piece.device.b for ring in rows.get("nfet", []) for piece in ring}
    upper_rings = {piece.device.b for ring in rows.get("pfet", []) for piece in ring}

    # supplies next to their rows, shared nets next to the other zone
    lower_order = sorted(lower, key=lambda net: (0 if net in lower_rings else 2 if net in shared else 1,
                                                 order.index(net)))
    upper_order = sorted(upper, key=lambda net: (2 if net in upper_rings else 0 if net in shared else 1,
                                                 order.index(net)))
    pitch = _units(TRACK_PITCH)
    tracks = {("nfet", net): index * pitch for index, net in enumerate(lower_order)}
    tracks.update({("pfet", net): (len(lower_order) + index) * pitch for index, net in enumerate(upper_order)})
    return tracks


def _bridge(net: str, span: tuple[int, int], reaches: list[tuple[int, str, int, int]],
            lower: list[int], upper: list[int]) -> int:
    clear = _units(VIA) + _units(METAL_SPACE)
    low, high = span

    def free(x: int) -> bool:
        for other, other_net, bottom, top in reaches:
            if other_net == net and other == x:
                continue
            if abs(other - x) < clear and bottom < high + _units(METAL_SPACE) and low < top + _units(METAL_SPACE):
                return False
        return True

    def stretch(x: int, xs: list[int]) -> int:
        return max(0, min(xs) - x) + max(0, x - max(xs))

    middle = (max(min(lower), min(upper)) + min(max(lower), max(upper))) // 2
    candidates = {middle, *lower, *upper}
    candidates.update(other + step for other, _, _, _ in reaches for step in (-clear, clear))
    return min((x for x in candidates if free(x)),
               key=lambda x: (stretch(x, lower) + stretch(x, upper), abs(x - middle), -abs(x)))


def _wires(drawing: _Drawing, cell: Cell, tracks: dict[tuple[str, str], int]) -> dict[tuple[str, str], tuple]:
    half_via = _units(VIA) // 2
    half_track = _units(TRACK) // 2
    vias: dict[tuple[str, str], set[int]] = {key: set() for key in tracks}
    reaches = []

    for kind, columns in drawing.columns.items():
        for column in columns:
            end = tracks[(kind, column.net)] + FACING[kind] * half_track
            drawing.rect("metal1", column.x - half_via, column.start, column.x + half_via, end)
            vias[(kind, column.net)].add(column.x)
            reaches.append((column.x, column.net, min(column.start, end), max(column.start, end)))

    # a net on both rows has a track in each zone, joined where a jumper fits without lengthening them
    for net in cell.nets():
        if ("nfet", net) not in tracks or ("pfet", net) not in tracks:
            continue
        span = (tracks[("nfet", net)] - half_track, tracks[("pfet", net)] + half_track)
        x = _bridge(net, span, reaches, sorted(vias[("nfet", net)]), sorted(vias[("pfet", net)]))
        drawing.rect("metal1", x - half_via, span[0], x + half_via, span[1])
        vias[("nfet", net)].add(x)
        vias[("pfet", net)].add(x)
        reaches.append((x, net, *span))

    overhang = half_via + _units(TRACK_OVERHANG)
    shapes = {}
    for key, xs in vias.items():
        y = tracks[key]
        for x in sorted(xs):
            drawing.rect("via1", x - half_via, y - half_via, x + half_via, y + half_via)
        shapes[key] = (min(xs) - overhang, y - half_track, max(xs) + overhang, y + half_track)
        drawing.rect("metal2", *shapes[key])
    return shapes


def _draw(cell: Cell) -> tuple[_Drawing, list[tuple[str, int, tuple]]]:
    _check(cell)
    rows = _floorplan(cell)
    drawing = _Drawing()
    half_track = _units(TRACK) // 2
    gap = _units(CHANNEL_GAP)

    top = 0
    if "nfet" in rows:
        _, top = _row(drawing, "nfet", rows["nfet"], 0)
    tracks = {key: top + gap + half_track + offset for key, offset in _tracks(cell, rows).items()}
    channel_top = max(tracks.values(), default=top + gap) + half_track
    if "pfet" in rows:
        near = (channel_top + gap + _units(CONTACT) + _units(RING_MARGIN)
                + _units(PAD_POLY) + _units(PAD_OFFSET["pfet"]))
        _row(drawing, "pfet", rows["pfet"], near)
    for ring in drawing.rings:
        _ring(drawing, ring)
    shapes = _wires(drawing, cell, tracks)

    pins = []
    for index, port in enumerate(cell.ports, start=1):
        key = ("nfet", port) if ("nfet", port) in shapes else ("pfet", port)
        if key not in shapes:
            raise MidtankError(f"{cell.name}: port {port} reaches no device, so it has no wire to be labelled on")
        pins.append((port, index, shapes[key]))
    return drawing, pins


# SCRIPT

PLACED = """\
proc placed {name box} {
    select cell $name
    set drawn [box values]
    if {$drawn ne $box} {
        error "midtank: $name drawn at {$drawn}, planned at {$box}"
    }
    select clear
}
"""


def tcl(cell: Cell) -> str:
    drawing, pins = _draw(cell)
    lines = [
        f"# {cell.name}, in Magic units of {GRID} um",
        "units internal",
        "snap internal",
        "drc off",
        f"load {cell.name} -silent",
        "",
        PLACED,
        "# DEVICES",
    ]
    for model, name, box, params in drawing.devices:
        corner = " ".join(map(str, box[:2]))
        lines += [
            f"box values {corner} {corner}",
            f"magic::gencell sky130::{model} {name} {{*}}[dict merge [sky130::{model}_defaults] {{{params}}}]",
            f"placed {name} {{{' '.join(map(str, box))}}}",
        ]

    lines += ["", "# TAPS AND WIRES"]
    for layer, x1, y1, x2, y2 in drawing.rects:
        lines += [f"box values {x1} {y1} {x2} {y2}", f"paint {layer}"]

    lines += ["", "# PORTS"]
    for net, index, shape in pins:
        lines += [f"box values {' '.join(map(str, shape))}", f"label {net} c metal2", f"port make {index}"]

    return "\n".join(lines + finish(cell.name)) + "\n"


def finish(name: str) -> list[str]:
    """Script tail that counts the full DRC errors of the top cell and writes its views; run() reads both lines."""
    return [
        "",
        "# CHECK",
        "select top cell",
        "drc style drc(full)",
        "drc on",
        "drc check",
        "drc catchup",
        "drc count total",
        "set errors 0",
        "foreach {why boxes} [drc listall why] {",
        "    incr errors [llength $boxes]",
        "    foreach area $boxes { puts \"midtank drc: $why at {$area}\" }",
        "}",
        "puts \"midtank drc errors: $errors\"",
        "",
        "# OUTPUT",
        "cellname delete (UNNAMED)",
        "writeall force",
        f"gds write {name}",
        "puts \"midtank done\"",
        "quit -noprompt",
    ]


# MAGIC RUN

MAGIC_SECONDS = 900
FAULT = re.compile(r"^(error|.*\berror:|invalid command|can't |couldn't )", re.IGNORECASE)


def write(cell: Cell, folder: Path, kit: str = "sky130") -> Path:
    return run(tcl(cell), cell.name, folder, kit)


def run(script: str, name: str, folder: Path, kit: str = "sky130") -> Path:
    """Runs a Magic script that draws cell name, counts its DRC errors and writes its GDS; returns the GDS."""
    rcfile = kits.magicrc(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    for stale in (gds, folder / f"{name}.mag"):
        stale.unlink(missing_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), path.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=MAGIC_SECONDS)
    except FileNotFoundError:
        raise MidtankError("magic is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MidtankError(f"magic did not finish {path} within {MAGIC_SECONDS} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    tail = "\n".join(log.splitlines()[-25:])

    if result.returncode != 0:
        raise MidtankError(f"magic exited with {result.returncode} on {path}:\n{tail}")
    faults = [line for line in log.splitlines() if FAULT.match(line.strip()) and not line.startswith("midtank drc")]
    if faults:
        raise MidtankError(f"magic reported a fault on {path}: {faults[0]}\n{tail}")
    if "midtank done" not in log.splitlines():
        raise MidtankError(f"magic stopped before the end of {path}:\n{tail}")
    count = re.search(r"^midtank drc errors: (\d+)$", log, re.MULTILINE)
    if count is None:
        raise MidtankError(f"no DRC count in the magic log of {path}:\n{tail}")
    if int(count.group(1)):
        rules = sorted({line for line in log.splitlines() if line.startswith("midtank drc:")})
        raise MidtankError(f"{name}: DRC errors in Magic's full rules: {count.group(1)}\n" + "\n".join(rules[:20]))
    if not gds.is_file():
        raise MidtankError(f"magic wrote no {gds}:\n{tail}")
    return gds
