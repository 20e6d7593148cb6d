"""Runs a resonator bench from the state at rest of the corner that signoff names: corner_run.py DECK [POST].

The state differs from corner to corner and between the schematic and the extracted netlist, so the deck
includes the typical state of the extracted resonator (startup/tt.spice) and this script puts in the
corner's own, from startup/schematic/ for the schematic.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank.errors import MidtankError  # noqa: E402

TYPICAL = "startup/tt.spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Lines of an ngspice log that void a run, as an error voids a deck that signoff runs itself.
VOIDING = ("error", "aborted", "timestep too small", "no such vector")


def schematic(netlist: str) -> bool:
    """The schematic keeps the resonator's cells as subcircuits; the extracted resonator is flat."""
    return re.search(r"^\.subckt\s+ota\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


def deck(text: str, corner: str, header: str, netlist: str, folder: Path, drawn: bool = True) -> str:
    """The deck for one corner: signoff's netlist first, the corner's start-up state in place of the
    typical one, every other include found from the deck's own folder, and signoff's header last before
    the control section, so that its parameters win over the deck's defaults as in a plain deck."""
    own = folder / "startup" / ("" if drawn else "schematic") / f"{corner}.spice"
    if not own.is_file():
        raise MidtankError(f"there is no start-up state for the corner {corner}: {own} is missing")
    if not re.search(rf"^\.include\s+{re.escape(TYPICAL)}[ \t]*$", text, re.IGNORECASE | re.MULTILINE):
        raise MidtankError(f"the deck does not include {TYPICAL}, so the corner's start-up state has no place")
    circuit, found, control = text.partition("\n.control\n")
    if not found:
        raise MidtankError("the deck has no .control section")

    def placed(match) -> str:
        name = match.group(1)
        path = own if name == TYPICAL else folder / name
        if not path.is_file():
            raise MidtankError(f"the deck includes {name}, which is not in {folder}")
        return f".include {path}"

    title, _, circuit = circuit.partition("\n")
    return (f"{title}\n.include {netlist}\n{INCLUDE.sub(placed, circuit)}\n.include {header}\n"
            f".control\n{INCLUDE.sub(placed, control)}")


def voided(log: str) -> str | None:
    """The first line of an ngspice log that voids its run, or None."""
    for line in log.splitlines():
        if any(word in line.lower() for word in VOIDING):
            return line.strip()
    return None


def values(log: str) -> list[str]:
    """The 'name = number' lines of an ngspice log."""
    return [f"{match.group(1)} = {match.group(2)}" for line in log.splitlines() if (match := VALUE.match(line))]


def run(folder: Path, source: Path, corner: str, header: str, netlist: str) -> str:
    """Runs the deck in folder; returns ngspice's log."""
    drawn = not schematic(Path(netlist).read_text(errors="replace"))
    (folder / "run.sp").write_text(deck(source.read_text(), corner, header, netlist, source.parent, drawn))
    with open(folder / "run.log", "w") as log:
        try:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise MidtankError("ngspice is not installed or not on PATH") from None
    text = (folder / "run.log").read_text(errors="replace")
    if code:
        raise MidtankError(f"ngspice exited with {code} (see {folder}/run.log)")
    if (line := voided(text)) is not None:
        raise MidtankError(f"{line} (see {folder}/run.log)")
    return text


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print("usage: corner_run.py DECK [POST]", file=sys.stderr)
        return 1
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"corner_run: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = run(folder, Path(argv[0]).resolve(), os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"])
    except (MidtankError, OSError) as error:
        print(f"corner_run: {error}", file=sys.stderr)
        return 1
    for line in values(log):
        print(line)
    if len(argv) == 2:
        sys.stdout.flush()
        return subprocess.run([sys.executable, argv[1]], env=os.environ).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
