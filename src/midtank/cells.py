import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MidtankError, read_text

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}

# Drawing limits of the 1.8 V devices and the layout grid, um
W_MIN = {"nfet": 0.42, "pfet": 0.42}
L_MIN = 0.15
GRID = 0.005
SIZE_STEP = 0.01  # the device generators shift an odd 5 nm size by one grid step


@dataclass(frozen=True)
class Size:
    w: float  # finger width, um
    l: float
    fingers: int


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    size: Size
    d: str
    g: str
    s: str
    b: str
    lvt: bool = False  # low-threshold flavour of the same 1.8 V device

    @property
    def flavour(self) -> str:
        return f"{self.kind}_lvt" if self.lvt else self.kind

    @property
    def model(self) -> str:
        return MODELS[self.flavour]

    @property
    def capacitor(self) -> bool:
        """A MOS capacitor: drain and source on one net, so it carries no current to bias."""
        return self.d == self.s


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self) -> list[str]:
        seen = {}
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
                seen.setdefault(net, None)
        return list(seen)


# DEVICE GROUPS
OTA_GROUPS = {
    "pair": "nfet", "tail": "nfet", "source": "pfet",
    "pcascode": "pfet", "ncascode": "nfet", "sink": "nfet",
}
BIAS_GROUPS = {
    "reference": "nfet", "mirror": "nfet", "vbp_mirror": "nfet", "pdiode": "pfet", "pdiode_cascode": "pfet", "pmirror": "pfet",
    "pcascode_diode": "pfet", "ncascode_diode": "nfet",
    "pair_replica": "nfet", "tail_replica": "nfet", "vcmi_decap": "nfet",
}

OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMFB", "VBN", "VBP", "VCP", "VCN")
BIAS_PORTS = ("VDD", "VSS", "IBIAS", "VBP", "VCP", "VCN", "VCMI")

# SWITCHES
# Every switch is a CMOS transmission gate of low-threshold devices in whole 5 um fingers, the finger of
# the gm/ID tables, at the least length of each. The standard devices leave a gap near 1 V at ss -40 C,
# where one finger of each has some 40 kOhm. G drives the nfet and GB, the complement, the pfet.
SWITCH_KINDS = ("top", "vcm", "input", "output", "cmfb")
SWITCH_W = 5.0
SWITCH_L = {"nfet": 0.15, "pfet": 0.35}
SWITCH_FINGERS_MAX = 16
TGATE_PORTS = ("VDD", "VSS", "A", "B", "G", "GB")


def _on_grid(value: float) -> bool:
    return abs(value / SIZE_STEP - round(value / SIZE_STEP)) < 1e-6


def _size(table: dict, where: str, kind: str) -> Size:
    if not isinstance(table, dict):
        raise MidtankError(f"{where}: expected a table with w, l and fingers")
    for key in table:
        if key not in ("w", "l", "fingers"):
            raise MidtankError(f"{where}.{key}: unknown field")
    values = {}
    for key in ("w", "l"):
        if key not in table:
            raise MidtankError(f"{where}.{key}: missing")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MidtankError(f"{where}.{key}: expected a number in um, got {value!r}")
        if not _on_grid(value):
            raise MidtankError(f"{where}.{key}: {value} um is not a multiple of {SIZE_STEP} um")
        values[key] = float(value)
    if "fingers" not in table:
        raise MidtankError(f"{where}.fingers: missing")
    fingers = table["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MidtankError(f"{where}.fingers: expected a whole number of at least 1, got {fingers!r}")
    if values["w"] < W_MIN[kind]:
        raise MidtankError(f"{where}.w: {values['w']} um is below the {W_MIN[kind]} um minimum")
    if values["l"] < L_MIN:
        raise MidtankError(f"{where}.l: {values['l']} um is below the {L_MIN} um minimum")
    return Size(values["w"], values["l"], fingers)


def _groups(data: dict, section: str, groups: dict) -> dict[str, Size]:
    if section not in data:
        raise MidtankError(f"[{section}]: missing")
    table = data[section]
    if not isinstance(table, dict):
        raise MidtankError(f"[{section}]: expected a table")
    for key in table:
        if key not in groups:
            raise MidtankError(f"{section}.{key}: unknown device group")
    sizes = {}
    for key, kind in groups.items():
        if key not in table:
            raise MidtankError(f"{section}.{key}: missing")
        sizes[key] = _size(table[key], f"{section}.{key}", kind)
    return sizes


def ota(sizes: dict[str, Size]) -> Cell:
    if sizes["pair"].fingers % 2:
        raise MidtankError("ota.pair.fingers: must be even, because each side is drawn as two halves of the quad")
    n, p = "nfet", "pfet"
    devices = (
        Device("M1", n, sizes["pair"], "XN", "INP", "TAIL", "VSS"),
        Device("M2", n, sizes["pair"], "XP", "INN", "TAIL", "VSS"),
        Device("M0", n, sizes["tail"], "TAIL", "VBN", "VSS", "VSS"),
        Device("M3", p, sizes["source"], "XN", "VBP", "VDD", "VDD"),
        Device("M4", p, sizes["source"], "XP", "VBP", "VDD", "VDD"),
        Device("M5", p, sizes["pcascode"], "OUTN", "VCP", "XN", "VDD"),
        Device("M6", p, sizes["pcascode"], "OUTP", "VCP", "XP", "VDD"),
        Device("M7", n, sizes["ncascode"], "OUTN", "VCN", "YN", "VSS"),
        Device("M8", n, sizes["ncascode"], "OUTP", "VCN", "YP", "VSS"),
        Device("M9", n, sizes["sink"], "YN", "CMFB", "VSS", "VSS"),
        Device("M10", n, sizes["sink"], "YP", "CMFB", "VSS", "VSS"),
    )
    return Cell("ota", OTA_PORTS, devices)


def bias(sizes: dict[str, Size]) -> Cell:
    n, p = "nfet", "pfet"
    devices = (
        Device("MB0", n, sizes["reference"], "IBIAS", "IBIAS", "VSS", "VSS"),
        Device("MB1", n, sizes["vbp_mirror"], "VBP", "IBIAS", "VSS", "VSS"),
        Device("MB2", n, sizes["mirror"], "VCP", "IBIAS", "VSS", "VSS"),
        Device("MP0", p, sizes["pdiode"], "PA", "VBP", "VDD", "VDD"),
        Device("MP4", p, sizes["pdiode_cascode"], "VBP", "VCP", "PA", "VDD"),
        Device("MP1", p, sizes["pcascode_diode"], "VCP", "VCP", "VDD", "VDD"),
        Device("MP2", p, sizes["pmirror"], "VCN", "VBP", "VDD", "VDD"),
        Device("MP3", p, sizes["pmirror"], "VCMI", "VBP", "VDD", "VDD"),
        Device("MN3", n, sizes["ncascode_diode"], "VCN", "VCN", "VSS", "VSS"),
        Device("MN4", n, sizes["pair_replica"], "VCMI", "VCMI", "REP", "VSS"),
        Device("MN5", n, sizes["tail_replica"], "REP", "REP", "VSS", "VSS"),
        # MOS capacitor on VCMI: each phase switches the top plates of the sampling capacitors onto VCMI,
        # and without it the node fell 70 mV at every edge (resonator note, Charge injection)
        Device("MC", n, sizes["vcmi_decap"], "VSS", "VCMI", "VSS", "VSS"),
    )
    return Cell("bias", BIAS_PORTS, devices)


@dataclass(frozen=True)
class Switch:
    n: int  # nfet fingers
    p: int  # pfet fingers
    ron: float = 0.0  # Ohm, the worst on-resistance that sizing assumed

    @property
    def nfet(self) -> Size:
        return Size(SWITCH_W, SWITCH_L["nfet"], self.n)

    @property
    def pfet(self) -> Size:
        return Size(SWITCH_W, SWITCH_L["pfet"], self.p)


def tgate(kind: str, switch: Switch) -> Cell:
    if kind not in SWITCH_KINDS:
        raise MidtankError(f"unknown switch kind '{kind}'; the kinds are {', '.join(SWITCH_KINDS)}")
    devices = (
        Device("MN", "nfet", switch.nfet, "A", "G", "B", "VSS", lvt=True),
        Device("MP", "pfet", switch.pfet, "A", "GB", "B", "VDD", lvt=True),
    )
    return Cell(f"tgate_{kind}", TGATE_PORTS, devices)


def _switches(data: dict) -> dict[str, Switch]:
    table = data["switches"]
    if not isinstance(table, dict):
        raise MidtankError("[switches]: expected a table")
    for key in table:
        if key not in SWITCH_KINDS:
            raise MidtankError(f"switches.{key}: unknown switch kind; the kinds are {', '.join(SWITCH_KINDS)}")
    found = {}
    for kind in SWITCH_KINDS:
        where = f"switches.{kind}"
        if kind not in table:
            raise MidtankError(f"{where}: missing")
        entry = table[kind]
        if not isinstance(entry, dict):
            raise MidtankError(f"{where}: expected a table with n, p and ron_kohm")
        for key in entry:
            if key not in ("n", "p", "ron_kohm"):
                raise MidtankError(f"{where}.{key}: unknown field")
        counts = {}
        for key in ("n", "p"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= SWITCH_FINGERS_MAX:
                raise MidtankError(f"{where}.{key}: expected a whole number of fingers from 1 to {SWITCH_FINGERS_MAX}, got {value!r}")
            counts[key] = value
        ron = entry.get("ron_kohm")
        if isinstance(ron, bool) or not isinstance(ron, (int, float)) or not math.isfinite(ron) or ron <= 0:
            raise MidtankError(f"{where}.ron_kohm: expected a positive number, got {ron!r}")
        found[kind] = Switch(counts["n"], counts["p"], ron * 1e3)
    return found


@dataclass(frozen=True)
class Design:
    path: Path
    ota: Cell
    bias: Cell
    switches: dict = field(default_factory=dict)  # kind -> Switch, empty in a hand design
    bank: object = None  # capbank.Bank of a sized design

    def tgates(self) -> tuple[Cell, ...]:
        return tuple(tgate(kind, self.switches[kind]) for kind in SWITCH_KINDS if kind in self.switches)

    def cells(self) -> tuple[Cell, ...]:
        """Every transistor-level cell; the capacitor array is drawn on its own."""
        found = [self.ota, self.bias, *self.tgates()]
        if self.switches:
            from . import clkgen

            found.append(clkgen.cell(self.switches))
        return tuple(found)


# Sections of a design file; [requirements], [predicted] and [drawn] are notes of the sizing and are not read
SECTIONS = ("ota", "bias", "switches", "capbank", "requirements", "predicted", "drawn")


def load(path: str | Path) -> Design:
    return parse(read_text(path, "design file"), path)


def parse(text: str, path: str | Path) -> Design:
    """A design from the text of a design file; the path names it in messages."""
    path = Path(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MidtankError(f"design file {path} is not valid TOML: {error}") from None
    for key in data:
        if key not in SECTIONS:
            raise MidtankError(f"{path}: unknown section [{key}]; a design file holds only {', '.join(SECTIONS)}")
    switches = _switches(data) if "switches" in data else {}
    bank = None
    if "capbank" in data:
        from . import capbank

        bank = capbank.load(data["capbank"], "capbank")
    return Design(path, ota(_groups(data, "ota", OTA_GROUPS)), bias(_groups(data, "bias", BIAS_GROUPS)), switches, bank)
