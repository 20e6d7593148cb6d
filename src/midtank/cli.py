import argparse
import sys
from pathlib import Path

from . import cells, kits, netlist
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


def _tables(args) -> int:
    from . import tables

    kits.kit_dir(args.pdk)
    if args.jobs is not None and args.jobs < 1:
        raise MidtankError(f"--jobs must be at least 1, not {args.jobs}")
    tables.build(args.pdk, Path(args.out), jobs=args.jobs)
    return 0


def _model(args) -> int:
    from . import ota, spice, tables

    design = cells.load(args.design)
    load = ota.Load(output=args.load * 1e-15)
    rows = []
    for corner in spice.corners():
        op = ota.operating_point(design, tables.load(args.kit, corner, root=Path(args.tables)))
        figures = ota.figures(op, load, temp=corner.temp)
        device, margin = min(op.margins().items(), key=lambda item: item[1])
        rows.append((corner.name, f"{figures.gain_db:.1f}", f"{figures.ugf_hz / 1e6:.0f}", f"{figures.pole_hz / 1e6:.0f}",
                     f"{figures.pm_deg:.1f}", f"{figures.noise_v_rthz * 1e9:.1f}", f"{figures.idd * 1e6:.0f}",
                     f"{op.nodes['VCMI']:.3f}", f"{margin * 1e3:.0f} ({device})"))
    header = ("corner", "gain dB", "UGF MHz", "pole MHz", "PM deg", "noise nV/rtHz", "idd uA", "VCMI V", "least margin mV")
    widths = [max(len(header[column]), *(len(row[column]) for row in rows)) for column in range(len(header))]
    for row in (header, *rows):
        print("  ".join(text.rjust(width) for text, width in zip(row, widths)))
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

    sweep = commands.add_parser("tables", help="sweep the devices with ngspice and write the gm/ID tables")
    sweep.add_argument("--pdk", required=True, help="process kit, such as sky130")
    sweep.add_argument("--out", default=str(Path("build") / "tables"), help="output folder (default build/tables)")
    sweep.add_argument("--jobs", type=int, help="parallel ngspice runs (default the number of CPUs)")
    sweep.set_defaults(run=_tables)

    model = commands.add_parser("model", help="OTA figures from the gm/ID tables at the five sizing corners")
    model.add_argument("design", help="design file, such as designs/hand.toml")
    model.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    model.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    model.add_argument("--load", type=float, default=600, help="load on each output in fF (default 600)")
    model.set_defaults(run=_model)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except MidtankError as error:
        print(f"midtank: {error}", file=sys.stderr)
        return 2
