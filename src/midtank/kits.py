import os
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
