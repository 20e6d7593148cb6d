import argparse
import sys
from pathlib import Path

from . import capbank
from .errors import MidtankError


def table(path: Path) -> list[tuple[str, float, float, float]]:
    """(capacitor, value fF, parasitic across it fF, fraction) of each integrating capacitor and side."""
    found = capbank.across(capbank.read_extraction_file(path))
    return [(name, value, parasitic, parasitic / value) for name, (value, parasitic) in found.items()]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m midtank.parasitics",
                                     description="Parasitic capacitance across each integrating capacitor.")
    parser.add_argument("netlist", help="extracted netlist, such as build/signoff/resonator/netlists/resonator.spice")
    args = parser.parse_args(argv)
    try:
        rows = table(Path(args.netlist))
    except MidtankError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print(f"{'capacitor':>9s} {'value fF':>9s} {'across fF':>9s} {'share %':>8s} {'limit %':>8s}")
    for name, value, parasitic, fraction in rows:
        print(f"{name:>9s} {value:9.2f} {parasitic:9.3f} {100 * fraction:8.3f} {100 * capbank.ACROSS_LIMIT:8.1f}")
    worst = max(rows, key=lambda row: row[3])
    if worst[3] >= capbank.ACROSS_LIMIT:
        print(f"parasitics: {worst[0]} is at or over the limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
