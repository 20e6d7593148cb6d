import math
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .errors import MidtankError

# UNITS
# Each unit: its dimension and its factor to the base unit of that dimension
UNITS = {
    "Hz": ("frequency", 1.0), "kHz": ("frequency", 1e3), "MHz": ("frequency", 1e6), "GHz": ("frequency", 1e9),
    "s": ("time", 1.0), "ns": ("time", 1e-9), "ps": ("time", 1e-12), "us": ("time", 1e-6),
    "V": ("voltage", 1.0), "mV": ("voltage", 1e-3),
    "A": ("current", 1.0), "mA": ("current", 1e-3), "uA": ("current", 1e-6),
    "F": ("capacitance", 1.0), "pF": ("capacitance", 1e-12), "fF": ("capacitance", 1e-15),
    "C": ("temperature", 1.0),
    "%": ("percent", 1.0),
    "nV/rtHz": ("density", 1e-9), "uV/rtHz": ("density", 1e-6),
    "um2": ("area", 1.0), "mm2": ("area", 1e6),
    "dB": ("decibel", 1.0), "dBc": ("decibel_carrier", 1.0),
}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S+)\s*$")


def quantity(text, dimension: str, where: str) -> float:
    """A value such as '20 MHz' in base units; a plain number for a dimensionless field."""
    if dimension == "number":
        if isinstance(text, bool) or not isinstance(text, (int, float)) or not math.isfinite(text):
            raise MidtankError(f"{where}: expected a plain number, got {text!r}")
        return float(text)
    if not isinstance(text, str):
        raise MidtankError(f"{where}: expected a value with a unit of {dimension}, such as '{_example(dimension)}', got {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise MidtankError(f"{where}: '{text}' is not a number followed by a unit")
    number, unit = match.groups()
    if unit not in UNITS:
        raise MidtankError(f"{where}: unknown unit '{unit}'")
    found, factor = UNITS[unit]
    if found != dimension:
        raise MidtankError(f"{where}: '{text}' is a {found}, expected a {dimension}")
    return float(f"{float(number) * factor:.12g}")  # '10 uA' reads as 1e-05 exactly


def _example(dimension: str) -> str:
    for unit, (found, _) in UNITS.items():
        if found == dimension:
            return f"1 {unit}"
    return "1"


# SPECIFICATION

@dataclass(frozen=True)
class Spec:
    fs: float = 20e6
    f0: float = 5e6
    q_min: float = 20.0
    bandwidth: float = 1e6
    vdd: float = 1.8
    vcm: float = 0.9
    ibias: float = 10e-6
    output_load: float = 150e-15
    settle_step: float = 0.4
    nonoverlap: float = 1e-9
    edges: float = 2e-9
    temp_min: float = -40.0
    temp_max: float = 85.0
    f0_error_pct: float = 1.0
    idd_max: float = 800e-6
    noise_max: float = 300e-9
    settle_error_pct: float = 0.1
    area_max_um2: float = 30000.0
    sndr_min_db: float = 40.0
    hd3_max_dbc: float = -60.0
    q_margin: float = 2.31
    f0_margin: float = 0.5
    noise_margin: float = 0.85
    settle_margin: float = 0.7

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MidtankError(f"{item.name}: expected a number, got {value!r}")
        for name in ("fs", "f0", "bandwidth", "vdd", "ibias", "output_load", "settle_step", "q_min", "noise_max", "idd_max"):
            if getattr(self, name) <= 0:
                raise MidtankError(f"{name}: must be positive, got {getattr(self, name)!r}")
        if abs(self.f0 / self.fs - 0.25) > 1e-9:
            raise MidtankError(
                f"f0 = {self.f0:g} Hz is not fs/4 = {self.fs / 4:g} Hz; the equations of this release hold for f0 = fs/4 only")
        if self.temp_min >= self.temp_max:
            raise MidtankError("temperature: the first value must be the lower")

    @property
    def period(self) -> float:
        return 1 / self.fs

    @property
    def settle_time(self) -> float:
        """Time an integrator has to settle: half a period less the non-overlap and the edges."""
        return self.period / 2 - self.nonoverlap - self.edges

    @property
    def osr(self) -> float:
        return self.fs / (2 * self.bandwidth)


# FILE

FIELDS = {
    ("clock", "fs"): ("fs", "frequency"),
    ("clock", "nonoverlap"): ("nonoverlap", "time"),
    ("clock", "edges"): ("edges", "time"),
    ("resonator", "f0"): ("f0", "frequency"),
    ("resonator", "bandwidth"): ("bandwidth", "frequency"),
    ("resonator", "vdd"): ("vdd", "voltage"),
    ("resonator", "vcm"): ("vcm", "voltage"),
    ("resonator", "ibias"): ("ibias", "current"),
    ("resonator", "output_load"): ("output_load", "capacitance"),
    ("resonator", "settle_step"): ("settle_step", "voltage"),
    ("limits", "f0_error"): ("f0_error_pct", "percent"),
    ("limits", "q_min"): ("q_min", "number"),
    ("limits", "idd_max"): ("idd_max", "current"),
    ("limits", "noise_max"): ("noise_max", "density"),
    ("limits", "settle_error_max"): ("settle_error_pct", "percent"),
    ("limits", "area_max"): ("area_max_um2", "area"),
    ("limits", "sndr_min"): ("sndr_min_db", "decibel"),
    ("limits", "hd3_max"): ("hd3_max_dbc", "decibel_carrier"),
    ("margins", "q_criterion"): ("q_margin", "number"),
    ("margins", "f0_error"): ("f0_margin", "number"),
    ("margins", "noise"): ("noise_margin", "number"),
    ("margins", "settle_error"): ("settle_margin", "number"),
}


def load(path: str | Path) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MidtankError(f"specification {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise MidtankError(f"specification {path} is not valid TOML: {error}") from None

    sections = {section for section, _ in FIELDS}
    for section, table in data.items():
        if section not in sections or not isinstance(table, dict):
            raise MidtankError(f"{path}: unknown section [{section}]")
        for key in table:
            if (section, key) not in FIELDS and (section, key) != ("resonator", "temperature"):
                raise MidtankError(f"{section}.{key}: unknown field")

    values = {}
    for (section, key), (name, dimension) in FIELDS.items():
        table = data.get(section, {})
        if key not in table:
            raise MidtankError(f"{section}.{key}: missing")
        values[name] = quantity(table[key], dimension, f"{section}.{key}")

    temperature = data.get("resonator", {}).get("temperature")
    if not isinstance(temperature, list) or len(temperature) != 2:
        raise MidtankError("resonator.temperature: expected two values, such as ['-40 C', '85 C']")
    values["temp_min"], values["temp_max"] = (
        quantity(text, "temperature", f"resonator.temperature[{index}]") for index, text in enumerate(temperature))
    return Spec(**values)
