import argparse
import sys
from pathlib import Path

from . import cells, netlist
from .errors import MidtankError


def _build(args) -> int:
    design = cells.load(args.design)
    out = Path(args.out) if args.out else Path("build") / design.path.stem
    for cell in design.cells():
        path = netlist.write(cell, out / "netlist", str(design.path))
        print(f"netlist {path}")
    if not args.no_layout:
        from . import layout

        for cell in design.cells():
            path = layout.write(cell, out / "layout", kit=args.kit)
            print(f"layout  {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="midtank", description="Switched-capacitor resonator sizing and layout on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write netlists and layouts from a design file")
    build.add_argument("design", help="design file, such as designs/hand.toml")
    build.add_argument("--out", help="output folder (default build/<design name>)")
    build.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    build.add_argument("--no-layout", action="store_true", help="write the netlists only")
    build.set_defaults(run=_build)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except MidtankError as error:
        print(f"midtank: {error}", file=sys.stderr)
        return 2
