import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import MidtankError

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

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

    @property
    def model(self) -> str:
        return MODELS[self.kind]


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
    "pair_replica": "nfet", "tail_replica": "nfet",
}

OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMFB", "VBN", "VBP", "VCP", "VCN")
BIAS_PORTS = ("VDD", "VSS", "IBIAS", "VBP", "VCP", "VCN", "VCMI")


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
    )
    return Cell("bias", BIAS_PORTS, devices)


@dataclass(frozen=True)
class Design:
    path: Path
    ota: Cell
    bias: Cell

    def cells(self) -> tuple[Cell, ...]:
        return (self.ota, self.bias)


def load(path: str | Path) -> Design:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MidtankError(f"design file {path} does not exist") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MidtankError(f"design file {path} is not valid TOML: {error}") from None
    for key in data:
        if key not in ("ota", "bias"):
            raise MidtankError(f"{path}: unknown section [{key}]")
    return Design(path, ota(_groups(data, "ota", OTA_GROUPS)), bias(_groups(data, "bias", BIAS_GROUPS)))
