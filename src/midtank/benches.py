import re
from pathlib import Path

from . import spice
from .cells import SWITCH_KINDS
from .errors import MidtankError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
REGION = re.compile(r"^region\s+(\S+)\s+(.*)$", re.MULTILINE)


def deck(bench: Path, netlists: list[Path], corner: spice.Corner, kit: str = "sky130", vdd: float = 1.8) -> str:
    """A bench deck with the models, the supply and the schematic subcircuits put in, as signoff does."""
    try:
        title, body = bench.read_text().split("\n", 1)
    except FileNotFoundError:
        raise MidtankError(f"bench {bench} does not exist") from None
    parts = [title, spice.header(kit, corner), f".param vdd={vdd:g}"]
    for path in netlists:
        try:
            parts.append(path.read_text())
        except FileNotFoundError:
            raise MidtankError(f"netlist {path} does not exist; run make") from None
    return "\n".join(parts) + "\n" + body


def _netlists(folder: Path) -> list[Path]:
    return [folder / "ota.spice", folder / "bias.spice"]


def ota_ac(netlist_folder: Path, corner: spice.Corner, run_folder: Path) -> dict[str, float]:
    text = deck(BENCHES / "ota_ac.sp", _netlists(netlist_folder), corner)
    output = spice.run(text, run_folder, "ota_ac")
    return spice.values(output, ["gain_db", "ugf_mhz", "pm_deg", "idd_ua"])


def regions(output: str, expected: int) -> dict[str, tuple[float, float]]:
    """Reads 'region NAME VDS VDSAT' lines in mV; a garbled line or a missing device fails."""
    found = {}
    for name, rest in REGION.findall(output):
        fields = rest.split()
        try:
            vds, vdsat = (float(value) for value in fields)
        except ValueError:
            raise MidtankError(f"region line of {name} is not two numbers: '{rest}'") from None
        found[name] = (vds, vdsat)
    if len(found) != expected:
        raise MidtankError(f"the bench printed the region of {len(found)} devices, not {expected}")
    return found


def check_saturated(found: dict[str, tuple[float, float]]) -> None:
    out = [f"{name} ({vds:.0f} mV against {vdsat:.0f} mV)" for name, (vds, vdsat) in found.items() if vds <= vdsat]
    if out:
        raise MidtankError("not saturated: " + ", ".join(out))


def static_case(netlist_folder: Path, corner: spice.Corner, run_folder: Path, devices: int) -> tuple[float, dict]:
    """Input-referred density of the static integrator at 5 MHz in V/rtHz, and every device's VDS and VDSAT
    in mV, once every device is saturated."""
    text = deck(BENCHES / "ota_noise.sp", _netlists(netlist_folder), corner)
    output = spice.run(text, run_folder, "ota_noise")
    found = regions(output, devices)
    check_saturated(found)
    return spice.values(output, ["vin_nv_rthz"])["vin_nv_rthz"] * 1e-9, found



# SWITCHES

TGATE_PARAMETER = re.compile(r"\b(\w+)_(low|high)\s*=\s*(\S+)")


def tgate_ranges(text: str) -> dict[str, tuple[float, float]]:
    """Node voltage range of each switch kind, from the .param lines of the tgate deck."""
    found: dict[str, dict[str, float]] = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for kind, end, value in TGATE_PARAMETER.findall(line):
            try:
                found.setdefault(kind, {})[end] = float(value)
            except ValueError:
                raise MidtankError(f"tgate deck: {kind}_{end} = {value} is not a number") from None
    ranges = {}
    for kind in SWITCH_KINDS:
        ends = found.get(kind, {})
        if set(ends) != {"low", "high"}:
            raise MidtankError(f"tgate deck: no {kind}_low and {kind}_high parameters")
        ranges[kind] = (ends["low"], ends["high"])
    return ranges


def tgate_figures(output: str) -> dict[str, dict[str, float]]:
    """Worst on-resistance of each kind and its value at both ends of the range, in Ohm."""
    names = [f"ron_{kind}_kohm" for kind in SWITCH_KINDS]
    names += [f"{kind}_{end}_kohm" for kind in SWITCH_KINDS for end in ("low", "high")]
    values = spice.values(output, names)
    figures = {}
    for kind in SWITCH_KINDS:
        found = {"worst": values[f"ron_{kind}_kohm"], "low": values[f"{kind}_low_kohm"], "high": values[f"{kind}_high_kohm"]}
        if min(found.values()) <= 0 or found["worst"] < max(found["low"], found["high"]) * (1 - 1e-6):
            raise MidtankError(f"tgate bench: the {kind} figures {found} are not a worst case over positive values")
        figures[kind] = {key: value * 1e3 for key, value in found.items()}
    return figures


def tgate(netlist_folder: Path, corner: spice.Corner, run_folder: Path) -> dict[str, dict[str, float]]:
    netlists = [netlist_folder / f"tgate_{kind}.spice" for kind in SWITCH_KINDS]
    output = spice.run(deck(BENCHES / "tgate.sp", netlists, corner), run_folder, "tgate")
    return tgate_figures(output)
