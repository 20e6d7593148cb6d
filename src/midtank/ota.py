import math
from dataclasses import dataclass, field

from .cells import OTA_GROUPS, SIZE_STEP, W_MIN, Design, Size, bias as bias_cell, ota as ota_cell
from .errors import MidtankError

BOLTZMANN = 1.380649e-23
VDD = 1.8
IBIAS = 10e-6
VOCM = 0.9
ITERATIONS = 60


@dataclass(frozen=True)
class Point:
    """One device at its operating point, totals for its whole width."""
    name: str
    kind: str
    w: float  # total width, um
    l: float
    vgs: float  # magnitudes for a pfet
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    vdsat: float
    gamma: float
    flicker: float  # drain current density at 1 kHz, A2/Hz
    flicker_slope: float  # density falls as f to this power

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat

    @property
    def gm_id(self) -> float:
        return self.gm / self.id


def _total_width(size: Size) -> float:
    return size.w * size.fingers


def _point(table, name: str, kind: str, size: Size, vgs: float, vds: float, vsb: float) -> Point:
    w = _total_width(size)
    look = lambda quantity: float(table.lookup(quantity, l=size.l, vds=vds, vsb=vsb, vgs=vgs))
    return Point(
        name, kind, w, size.l, vgs, vds, vsb,
        id=look("id") * w, gm=look("gm") * w, gds=look("gds") * w, gmb=look("gmb") * w,
        cgg=look("cgg") * w, cgs=look("cgs") * w, cgd=look("cgd") * w, cdd=look("cdd") * w,
        vdsat=look("vdsat"), gamma=look("gamma"), flicker=look("flicker") * w,
        flicker_slope=look("flicker_slope"),
    )


def _vgs(table, size: Size, current: float, vds: float, vsb: float) -> float:
    return float(table.vgs_for_current(current / _total_width(size), l=size.l, vds=vds, vsb=vsb))


def _current(table, size: Size, vgs: float, vds: float, vsb: float) -> float:
    return float(table.lookup("id", l=size.l, vds=vds, vsb=vsb, vgs=vgs)) * _total_width(size)


def _diode(table, size: Size, current: float, vsb: float = 0.0) -> float:
    vgs = 0.8
    for _ in range(ITERATIONS):
        vgs = _vgs(table, size, current, vds=vgs, vsb=vsb)
    return vgs


# OPERATING POINT

@dataclass
class OperatingPoint:
    nodes: dict[str, float]
    points: dict[str, Point]
    gate_area_um2: float

    def margins(self) -> dict[str, float]:
        return {name: point.margin for name, point in self.points.items()}


def operating_point(design: Design, tables) -> OperatingPoint:
    """Solves the bias cell and the OTA from the tables alone, with the outputs at VOCM."""
    nfet, pfet = tables.nfet, tables.pfet
    ota, bias = design.ota, design.bias
    size = lambda cell, name: cell.device(name).size

    vbn = _diode(nfet, size(bias, "MB0"), IBIAS)

    # BIAS LINES
    vbp = vcp = vcn = 0.9
    pa, rep, vcmi = 1.45, 0.6, 1.4
    for _ in range(ITERATIONS):
        i_vcp = _current(nfet, size(bias, "MB2"), vbn, vds=vcp, vsb=0)
        vcp = VDD - _vgs(pfet, size(bias, "MP1"), i_vcp, vds=VDD - vcp, vsb=0)
        i_vbp = _current(nfet, size(bias, "MB1"), vbn, vds=vbp, vsb=0)
        pa = vcp + _vgs(pfet, size(bias, "MP4"), i_vbp, vds=pa - vbp, vsb=VDD - pa)
        vbp = VDD - _vgs(pfet, size(bias, "MP0"), i_vbp, vds=VDD - pa, vsb=0)
        i_vcn = _current(pfet, size(bias, "MP2"), VDD - vbp, vds=VDD - vcn, vsb=0)
        vcn = _vgs(nfet, size(bias, "MN3"), i_vcn, vds=vcn, vsb=0)
        i_vcmi = _current(pfet, size(bias, "MP3"), VDD - vbp, vds=VDD - vcmi, vsb=0)
        rep = _vgs(nfet, size(bias, "MN5"), i_vcmi, vds=rep, vsb=0)
        vcmi = rep + _vgs(nfet, size(bias, "MN4"), i_vcmi, vds=vcmi - rep, vsb=rep)

    # OTA NODES
    xn, tail, yn = 1.45, 0.6, 0.3
    for _ in range(ITERATIONS):
        i_source = _current(pfet, size(ota, "M3"), VDD - vbp, vds=VDD - xn, vsb=0)
        i_tail = _current(nfet, size(ota, "M0"), vbn, vds=tail, vsb=0)
        tail = vcmi - _vgs(nfet, size(ota, "M1"), i_tail / 2, vds=xn - tail, vsb=tail)
        i_branch = i_source - i_tail / 2
        if i_branch <= 0:
            raise MidtankError("ota: the PMOS sources carry less than half the tail current")
        xn = vcp + _vgs(pfet, size(ota, "M5"), i_branch, vds=xn - VOCM, vsb=VDD - xn)
        yn = vcn - _vgs(nfet, size(ota, "M7"), i_branch, vds=VOCM - yn, vsb=yn)
    cmfb = _vgs(nfet, size(ota, "M9"), i_branch, vds=yn, vsb=0)

    nodes = dict(VBN=vbn, VBP=vbp, PA=pa, VCP=vcp, VCN=vcn, VCMI=vcmi, REP=rep, XN=xn, TAIL=tail, YN=yn, CMFB=cmfb)
    points = {
        "M0": _point(nfet, "M0", "nfet", size(ota, "M0"), vbn, tail, 0),
        "M1": _point(nfet, "M1", "nfet", size(ota, "M1"), vcmi - tail, xn - tail, tail),
        "M3": _point(pfet, "M3", "pfet", size(ota, "M3"), VDD - vbp, VDD - xn, 0),
        "M5": _point(pfet, "M5", "pfet", size(ota, "M5"), xn - vcp, xn - VOCM, VDD - xn),
        "M7": _point(nfet, "M7", "nfet", size(ota, "M7"), vcn - yn, VOCM - yn, yn),
        "M9": _point(nfet, "M9", "nfet", size(ota, "M9"), cmfb, yn, 0),
        "MB1": _point(nfet, "MB1", "nfet", size(bias, "MB1"), vbn, vbp, 0),
        "MB2": _point(nfet, "MB2", "nfet", size(bias, "MB2"), vbn, vcp, 0),
        "MP0": _point(pfet, "MP0", "pfet", size(bias, "MP0"), VDD - vbp, VDD - pa, 0),
        "MP4": _point(pfet, "MP4", "pfet", size(bias, "MP4"), pa - vcp, pa - vbp, VDD - pa),
        "MP2": _point(pfet, "MP2", "pfet", size(bias, "MP2"), VDD - vbp, VDD - vcn, 0),
        "MP3": _point(pfet, "MP3", "pfet", size(bias, "MP3"), VDD - vbp, VDD - vcmi, 0),
    }
    area = sum(_total_width(device.size) * device.size.l for cell in design.cells() for device in cell.devices)
    return OperatingPoint(nodes, points, area)


# SMALL SIGNAL

@dataclass(frozen=True)
class Load:
    output: float = 600e-15  # each side
    c_in: float = 200e-15  # static noise case
    c_integrate: float = 200e-15
    c_feedback: float = 280e-15


@dataclass(frozen=True)
class Figures:
    gain_db: float
    ugf_hz: float
    pole_hz: float
    pm_deg: float
    noise_v_rthz: float  # OTA differential input-referred density at the noise frequency
    static_noise_v_rthz: float  # the same referred to the input of the static integrator
    idd: float  # the OTA's own supply current
    gate_area_um2: float
    margins: dict = field(default_factory=dict)
    gm: float = 0.0  # pair device
    i_tail: float = 0.0
    i_source: float = 0.0
    c_in: float = 0.0  # each input
    c_out: float = 0.0  # each output, the OTA's own
    thermal_v_rthz: float = 0.0  # the white part of noise_v_rthz
    c_in_miller: float = 0.0  # each input, with the pair's Cgd times its gain to the folding node


def _parallel(*values: float) -> float:
    return 1 / sum(1 / value for value in values)


def figures(op: OperatingPoint, load: Load, temp: float, frequency: float = 5e6) -> Figures:
    p = op.points
    pair, source, pcas, ncas, sink = p["M1"], p["M3"], p["M5"], p["M7"], p["M9"]

    up = 1 / pcas.gds + _parallel(1 / pair.gds, 1 / source.gds) * (1 + (pcas.gm + pcas.gmb) / pcas.gds)
    down = 1 / ncas.gds + (1 / sink.gds) * (1 + (ncas.gm + ncas.gmb) / ncas.gds)
    rout = _parallel(up, down)
    gain = pair.gm * rout

    c_out = load.output + pcas.cdd + ncas.cdd
    c_fold = pair.cdd + source.cdd + pcas.cgs
    pole = (pcas.gm + pcas.gmb) / (2 * math.pi * c_fold)
    dominant = 1 / (2 * math.pi * rout * c_out)

    def magnitude(f: float) -> float:
        return gain / math.hypot(1, f / dominant) / math.hypot(1, f / pole)

    low, high = dominant, 100 * pole
    if magnitude(low) < 1:
        raise MidtankError("ota: gain below one at the dominant pole")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    pm = 180 - math.degrees(math.atan(ugf / dominant)) - math.degrees(math.atan(ugf / pole))

    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    thermal = sum(kt4 * device.gamma * device.gm for device in (pair, source, sink))
    flicker = sum(device.flicker * (1e3 / frequency) ** device.flicker_slope for device in (pair, source, sink))
    noise = math.sqrt(2 * (thermal + flicker)) / pair.gm
    c_sum = load.c_in + load.c_integrate + load.c_feedback + pair.cgg
    return Figures(
        gain_db=20 * math.log10(gain), ugf_hz=ugf, pole_hz=pole, pm_deg=pm,
        noise_v_rthz=noise, static_noise_v_rthz=noise * c_sum / load.c_in,
        idd=2 * source.id, gate_area_um2=op.gate_area_um2, margins=op.margins(),
        gm=pair.gm, i_tail=p["M0"].id, i_source=source.id, c_in=pair.cgg, c_out=pcas.cdd + ncas.cdd,
        thermal_v_rthz=math.sqrt(2 * thermal) / pair.gm,
        c_in_miller=pair.cgg + pair.cgd * pair.gm / (pcas.gm + pcas.gmb),
    )


# SIZING

@dataclass(frozen=True)
class Group:
    gm_id: float  # S/A
    l: float  # um
    current: float  # A, each device of the group

# Bias plan of the folded cascode at typical: drain-source and source-bulk voltages per group
PLAN = {
    "pair": (0.85, 0.6), "tail": (0.6, 0.0), "source": (0.35, 0.0),
    "pcascode": (0.55, 0.35), "ncascode": (0.6, 0.3), "sink": (0.3, 0.0),
}
FINGER_MAX = 5.0  # um
REFERENCE = 10e-6
REPLICA_DENSITY = 0.75  # pair replica against the pair, current a finger


def width(table, group: Group, vds: float, vsb: float) -> float:
    """Total width in um that carries the group's current at its gm/ID."""
    density = float(table.lookup("id", l=group.l, vds=vds, vsb=vsb, gm_id=group.gm_id))
    return group.current / density


def _fingers(kind: str, total: float, l: float, even: bool = False) -> Size:
    fingers = max(1, math.ceil(total / FINGER_MAX - 1e-9))
    if even and fingers % 2:
        fingers += 1
    w = max(W_MIN[kind], round(total / fingers / SIZE_STEP) * SIZE_STEP)
    return Size(round(w, 2), l, fingers)


def size(groups: dict[str, Group], tables, fixed: Design) -> Design:
    """OTA widths from gm/ID, L and current at the typical corner; the bias cell follows by current density."""
    sizes = {}
    for name, group in groups.items():
        if name not in OTA_GROUPS:
            raise MidtankError(f"ota group '{name}' is unknown")
        vds, vsb = PLAN[name]
        total = width(tables.device(OTA_GROUPS[name]), group, vds, vsb)
        sizes[name] = _fingers(OTA_GROUPS[name], total, group.l, even=name == "pair")
    missing = set(OTA_GROUPS) - set(sizes)
    if missing:
        raise MidtankError(f"ota groups missing: {', '.join(sorted(missing))}")

    def scaled(group: str, current: float) -> Size:
        total = sizes[group].w * sizes[group].fingers * current / groups[group].current
        return _fingers(OTA_GROUPS[group], total, sizes[group].l)

    # Branch currents keep the fixed design's mirror ratios; each device runs at the density of the
    # OTA group it copies, but the pair replica takes whole fingers of the pair, so that it stays on
    # the finger width of the tables at some three quarters of the pair's density.
    bias_sizes = _bias_sizes(fixed)
    total = lambda key: bias_sizes[key].w * bias_sizes[key].fingers
    i_vbp = REFERENCE * total("vbp_mirror") / total("reference")
    i_mirror = i_vbp * total("pmirror") / total("pdiode")
    bias_sizes["reference"] = bias_sizes["mirror"] = scaled("tail", REFERENCE)
    bias_sizes["vbp_mirror"] = scaled("tail", i_vbp)
    bias_sizes["pdiode"] = scaled("source", i_vbp)
    bias_sizes["pmirror"] = scaled("source", i_mirror)
    per_finger = groups["pair"].current / sizes["pair"].fingers
    replica = max(1, round(i_mirror / (REPLICA_DENSITY * per_finger)))
    bias_sizes["pair_replica"] = Size(sizes["pair"].w, sizes["pair"].l, replica)
    return Design(fixed.path, ota_cell(sizes), bias_cell(bias_sizes))


def _bias_sizes(design: Design) -> dict[str, Size]:
    bias = design.bias
    return {
        "reference": bias.device("MB0").size, "mirror": bias.device("MB2").size, "vbp_mirror": bias.device("MB1").size,
        "pdiode": bias.device("MP0").size, "pdiode_cascode": bias.device("MP4").size, "pmirror": bias.device("MP2").size,
        "pcascode_diode": bias.device("MP1").size, "ncascode_diode": bias.device("MN3").size,
        "pair_replica": bias.device("MN4").size, "tail_replica": bias.device("MN5").size,
        "vcmi_decap": bias.device("MC").size,
    }


# WORST CORNER

def worst(by_corner: dict, figure: str, sense: str):
    """The corner and value where a figure is worst: sense 'min' for a lower bound, 'max' for an upper."""
    if not by_corner:
        raise MidtankError("no corner to pick a worst case from")
    if sense not in ("min", "max"):
        raise MidtankError(f"unknown sense '{sense}'")
    pick = min if sense == "min" else max
    corner = pick(by_corner, key=lambda name: getattr(by_corner[name], figure))
    return corner, getattr(by_corner[corner], figure)
