import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import MidtankError

# Project kit name, folder under PDK_ROOT
KITS = {"sky130": "sky130A"}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MidtankError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise MidtankError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_dir(kit: str) -> Path:
    if kit not in KITS:
        raise MidtankError(f"unknown kit '{kit}'; the kits on this machine are: {', '.join(sorted(KITS))}")
    path = pdk_root() / KITS[kit]
    if not path.is_dir():
        raise MidtankError(f"kit '{kit}' is not installed: {path} does not exist")
    return path


def magicrc(kit: str) -> Path:
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{KITS[kit]}.magicrc"
    if not path.is_file():
        raise MidtankError(f"Magic start-up file {path} is missing")
    return path


def spice_lib(kit: str) -> Path:
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise MidtankError(f"model library {path} is missing")
    return path


# JUNCTIONS

JUNCTION_KEYS = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")
_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class Junction:
    """Source and drain junction of a transistor model: bottom (F/m2), sidewall and gate-edge sidewall (F/m),
    each with its grading and built-in voltage."""
    cjs: float
    mjs: float
    pbs: float
    cjsws: float
    mjsws: float
    pbsws: float
    cjswgs: float
    mjswgs: float
    pbswgs: float

    def capacitance(self, area_um2: float, perimeter_um: float, width_um: float, reverse: float) -> float:
        """F of a terminal at the given reverse bias; the perimeter includes the gate edge (permod = 1)."""
        def graded(value: float, built_in: float, grading: float) -> float:
            return value * (1 + max(reverse, 0.0) / built_in) ** -grading

        return (graded(self.cjs, self.pbs, self.mjs) * area_um2 * 1e-12
                + graded(self.cjsws, self.pbsws, self.mjsws) * max(perimeter_um - width_um, 0.0) * 1e-6
                + graded(self.cjswgs, self.pbswgs, self.mjswgs) * width_um * 1e-6)


def read_junction(text: str, model: str) -> Junction:
    """The junction parameters of a model card; every bin must give the same, and a value written as
    {number*name} takes the number (the names are mismatch and corner factors near one)."""
    found = {}
    for key in JUNCTION_KEYS:
        values = set(re.findall(rf"^\+\s*{key}\s*=\s*\{{?{_NUMBER}", text, flags=re.MULTILINE | re.IGNORECASE))
        if not values:
            raise MidtankError(f"{model}: the model card has no {key}")
        numbers = {float(value) for value in values}
        if len(numbers) != 1:
            raise MidtankError(f"{model}: the bins give {key} as {', '.join(sorted(values))}")
        found[key] = numbers.pop()
    return Junction(**found)


@functools.lru_cache(maxsize=16)
def junction(kit: str, model: str) -> Junction:
    path = kit_dir(kit) / "libs.ref" / "sky130_fd_pr" / "spice" / f"{model}.pm3.spice"
    if not path.is_file():
        raise MidtankError(f"model card {path} is missing")
    return read_junction(path.read_text(), model)
