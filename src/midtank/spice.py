import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kits
from .errors import MidtankError

# Sizing corners: process section of the model library and temperature
SIZING_CORNERS = (("tt", 27), ("ss", 85), ("ss", -40), ("ff", -40), ("ff", 85))

# A vector that a deck asks for but does not exist is only a warning in ngspice, and is taken as an error here
ERROR = re.compile(
    r"^\s*(Error|ERROR|fatal)\b|Warning from checkvalid|could not find a valid modelname|singular matrix"
    r"|Timestep too small|simulation\(s\) aborted", re.MULTILINE)


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float

    @property
    def name(self) -> str:
        return f"{self.process}_{self.temp:g}C"


def corners() -> tuple[Corner, ...]:
    return tuple(Corner(process, temp) for process, temp in SIZING_CORNERS)


def header(kit: str, corner: Corner) -> str:
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise MidtankError(f"unknown process corner '{corner.process}'")
    return (
        f".lib {kits.spice_lib(kit)} {corner.process}\n"
        f".temp {corner.temp:g}\n"
    )


def run(deck: str, folder: Path, name: str = "deck") -> str:
    """Runs one ngspice deck in batch mode in its own folder and returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
            stdin=subprocess.DEVNULL, env=environment,
        )
    except FileNotFoundError:
        raise MidtankError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise MidtankError(f"ngspice exited with {result.returncode} on {path}:\n{output[-2000:]}")
    fault = ERROR.search(output)
    if fault:
        line = output[fault.start():].splitlines()[0]
        raise MidtankError(f"ngspice reported an error on {path}: {line}")
    return output


def values(output: str, names: list[str]) -> dict[str, float]:
    """Reads 'name = number' lines; a name that is missing or not a number fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if not matches:
            raise MidtankError(f"ngspice printed no value for {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise MidtankError(f"ngspice printed '{matches[-1]}' for {name}, which is not a number") from None
    return found
