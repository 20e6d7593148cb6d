import argparse
import math
import os
import sys
from pathlib import Path

from . import cells, kits, netlist
from .errors import MidtankError


def _default_out(path: Path) -> Path:
    """build/<name>: a sized design views/NAME/design.toml builds under build/NAME, where signoff reads it."""
    return Path("build") / (path.parent.name if path.stem == "design" else path.stem)


def _build(args) -> int:
    design = cells.load(args.design)
    out = Path(args.out) if args.out else _default_out(design.path)
    for cell in design.cells():
        path = netlist.write(cell, out / "netlist", str(design.path))
        print(f"netlist {path}")
    if design.bank is not None:
        from . import capbank

        path = netlist.write_text("capbank", capbank.subckt(design.bank), out / "netlist", str(design.path))
        print(f"netlist {path}")
        if design.switches:
            from . import resonator

            path = netlist.write_text("resonator", resonator.subckt(design), out / "netlist", str(design.path))
            print(f"netlist {path}")
    if not args.no_layout:
        _draw(design, out / "layout", args.kit)
    return 0


def _draw(design, folder: Path, kit: str):
    from . import capbank, layout, top

    for cell in design.cells():
        print(f"layout  {layout.write(cell, folder, kit=kit)}")
    if design.bank is not None:
        print(f"layout  {capbank.write_layout(design.bank, folder, kit=kit)}")
        if design.switches:
            print(f"layout  {top.write(design, folder, kit=kit)}")


def _layout(args) -> int:
    design = cells.load(args.design)
    out = Path(args.out) if args.out else _default_out(design.path)
    _draw(design, out / "layout", args.kit)
    return 0


SIGNOFF_CONFIG = "signoff/resonator.toml"


def _signoff(rest: list[str]) -> int:
    """Hands over to signoff run; a first argument that is no option names the configuration."""
    config, rest = (rest[0], rest[1:]) if rest and not rest[0].startswith("-") else (SIGNOFF_CONFIG, rest)
    command = ["signoff", "run", config, *rest]
    try:
        os.execvp(command[0], command)
    except OSError as error:
        raise MidtankError(f"cannot start signoff: {error.strerror}") from None
    return 2


def _startup(args) -> int:
    from . import startup

    for path in startup.write(tuple(args.corners.split(",")), schematic=args.schematic):
        print(f"wrote {path}")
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


def _size(args) -> int:
    from . import design, sizing as size, spec

    requirements = spec.load(args.spec)
    name = Path(args.spec).stem
    view = Path(args.parasitics) if args.parasitics else Path("views") / name / "parasitics.toml"
    if args.parasitics and not view.is_file():
        raise MidtankError(f"parasitics view {view} does not exist")
    corners = size.corners_from_tables(Path(args.design), Path(args.tables), args.kit)
    result = size.plan(requirements, corners, design.ratios())
    out = Path(args.out) if args.out else Path("build") / name / "design.toml"
    drawn = None
    if args.parasitics or view.exists():
        sized = cells.parse(size.design_text(result, corners, args.spec, args.design), out)
        drawn = size.drawn(result, corners, requirements, sized, view)
    size.write(result, corners, args.spec, args.design, out, drawn, str(view))

    ratio = result.ratio
    print(f"criterion sqrt(3) f0/BW = {design.q_criterion(requirements.f0, requirements.bandwidth):.2f}, "
          f"Q target {max(requirements.q_min, requirements.q_margin * design.q_criterion(requirements.f0, requirements.bandwidth)):.1f}")
    print(f"coefficients a1 = {ratio.a1}, a2 = {ratio.a2}, b = {ratio.b}; units c1 {ratio.c1} cin {ratio.cin} "
          f"cb {ratio.cb} c2 {ratio.c2} ca {ratio.ca}; swing |V2|/|V1| = {ratio.swing:.2f}")
    print(f"unit capacitor {result.unit * 1e15:.1f} fF nominal; noise {result.worst['noise'][1] * 1e9:.0f} nV/rtHz "
          f"at {result.worst['noise'][0]}, low capacitor corner")
    for part, value in result.noise.items():
        print(f"  {part:6s} {value ** 0.5 * 1e9:6.1f} nV/rtHz")
    print(f"least OTA gain {20 * math.log10(result.gain):.1f} dB, least pair gm {result.gm * 1e6:.0f} uS")
    print(f"sub-units a unit {result.split}; common-mode sense and refresh capacitors {result.sense * 1e15:.1f} fF each")
    for kind, switch in result.switches.items():
        low, high = result.ranges[kind]
        print(f"  switch {kind:6s} {switch.n:2d} nfet + {switch.p:2d} pfet fingers, at most {switch.ron / 1e3:.3f} kOhm "
              f"from {low:.2f} V to {high:.2f} V")
    print(f"{'corner':>8s} {'OTA gain dB':>11s} {'OTA gm uS':>9s} {'f0 error %':>10s} {'Q':>6s} {'settle1 %':>9s} {'settle2 %':>9s}")
    for corner in corners:
        f0, q = result.resonance[corner.name]
        settle = result.settle[corner.name]
        print(f"{corner.name:>8s} {corner.amplifier.gain_db:11.1f} {corner.amplifier.gm * 1e6:9.0f} {f0:10.3f} {q:6.1f} "
              f"{settle[0]:9.2e} {settle[1]:9.2e}")
    short = [corner for corner in corners if corner.amplifier.gm < result.gm]
    if short:
        weakest = min(short, key=lambda corner: corner.amplifier.gm)
        print(f"the OTA of {args.design} is short of gm at {len(short)} of {len(corners)} corners: "
              f"{weakest.amplifier.gm * 1e6:.0f} uS at {weakest.name} against {result.gm * 1e6:.0f} uS")
    print(f"wrote {out}")
    return 0


def _parasitics(args) -> int:
    from . import parasitics

    view = parasitics.read(args.netlist, args.kit)
    path = parasitics.write(view, Path(args.out), args.netlist)
    for line in parasitics.summary(view):
        print(line)
    print(f"wrote {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="midtank", description="Switched-capacitor resonator sizing and layout on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write netlists and layouts from a design file")
    build.add_argument("design", help="design file, such as designs/hand.toml")
    build.add_argument("--out", help="output folder (default build/<design name>, build/if5m for views/if5m/design.toml)")
    build.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    build.add_argument("--no-layout", action="store_true", help="write the netlists only")
    build.set_defaults(run=_build)

    drawing = commands.add_parser("layout", help="draw every cell and the resonator top cell with Magic")
    drawing.add_argument("design", nargs="?", default="views/if5m/design.toml",
                         help="design file (default views/if5m/design.toml)")
    drawing.add_argument("--out", help="output folder (default build/<design name>, build/if5m for views/if5m/design.toml)")
    drawing.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    drawing.set_defaults(run=_layout)

    # listed for the help text; main() hands every argument after "signoff" to signoff run unread
    commands.add_parser("signoff", help="hand over to signoff run [CONFIG] [ARGUMENTS]; its last line is the verdict")

    start = commands.add_parser("startup", help="write the start-up state of the resonator benches from a long run at each corner")
    start.add_argument("--corners", default="tt,ss_hot,ff_cold", help="corners (default tt,ss_hot,ff_cold)")
    start.add_argument("--schematic", action="store_true", help="the schematic's state, for benches run with --schematic")
    start.set_defaults(run=_startup)

    sweep = commands.add_parser("tables", help="sweep the devices with ngspice and write the gm/ID tables")
    sweep.add_argument("--pdk", required=True, help="process kit, such as sky130")
    sweep.add_argument("--out", default=str(Path("build") / "tables"), help="output folder (default build/tables)")
    sweep.add_argument("--jobs", type=int, help="parallel ngspice runs (default the cores this process may use)")
    sweep.set_defaults(run=_tables)

    sizing = commands.add_parser("size", help="capacitors and the OTA's least gain and gm from a specification")
    sizing.add_argument("spec", help="specification, such as specs/if5m.toml")
    sizing.add_argument("--design", default="designs/hand.toml", help="design file whose OTA is checked (default designs/hand.toml)")
    sizing.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    sizing.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    sizing.add_argument("--out", help="output file (default build/<spec name>/design.toml)")
    sizing.add_argument("--parasitics", help="parasitics view of a drawn layout, for its predictions "
                                             "(default views/<spec name>/parasitics.toml where it exists)")
    sizing.set_defaults(run=_size)

    model = commands.add_parser("model", help="OTA figures from the gm/ID tables at the five sizing corners")
    model.add_argument("design", help="design file, such as designs/hand.toml")
    model.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    model.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    model.add_argument("--load", type=float, default=600, help="load on each output in fF (default 600)")
    model.set_defaults(run=_model)

    wiring = commands.add_parser("parasitics", help="wiring capacitance and resistance of the resonator's nets, "
                                                    "from the netlist that signoff extracted")
    wiring.add_argument("netlist", help="extracted netlist, such as build/signoff/resonator/netlists/resonator.spice")
    wiring.add_argument("--out", default="views/if5m/parasitics.toml",
                        help="view to write (default views/if5m/parasitics.toml)")
    wiring.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    wiring.set_defaults(run=_parasitics)

    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["signoff"]:
        try:
            return _signoff(argv[1:])
        except MidtankError as error:
            print(f"midtank: {error}", file=sys.stderr)
            return 2
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except MidtankError as error:
        print(f"midtank: {error}", file=sys.stderr)
        return 2
