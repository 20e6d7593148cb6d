from pathlib import Path

import pytest

from midtank import cells, cli, resonator, top
from midtank.cells import GRID
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "views" / "if5m" / "design.toml"


@pytest.fixture(scope="module")
def design():
    return cells.load(DESIGN)


@pytest.fixture(scope="module")
def plan(design):
    return top.plan(design)


def overlap(first, second) -> int:
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return width * height if width > 0 and height > 0 else 0


def test_plan_is_deterministic(design, plan):
    assert top.plan(design).rects == plan.rects


def test_every_port_is_labelled_once_on_metal(plan):
    names = [name for name, _, _ in plan.labels]
    assert names == list(resonator.PORTS)
    assert {layer for _, layer, _ in plan.labels} <= {"metal4", "metal5"}


def test_every_subcell_is_placed_once_without_overlap(design, plan):
    instances = {line.split()[0] for line in resonator.subckt(design).splitlines() if line.startswith("X")}
    assert sorted(instance.name for instance in plan.instances) == sorted(instances)
    boxes = [instance.placed for instance in plan.instances]
    for index, box in enumerate(boxes):
        assert all(overlap(box, other) == 0 for other in boxes[index + 1:])


def test_array_in_the_middle_with_an_ota_on_each_side(plan):
    placed = {instance.name: instance.placed for instance in plan.instances}
    assert placed["Xota1"][2] < placed["Xcap"][0] and placed["Xcap"][2] < placed["Xota2"][0]
    switches = [box for name, box in placed.items() if name.startswith("XS")]
    edge = [placed["Xclk"], placed["Xbias"]]
    # switches above the array and the OTAs, the clock generator and bias cell on the top edge
    assert min(box[1] for box in switches) > placed["Xcap"][3]
    assert min(box[1] for box in edge) > max(box[3] for box in switches)


def test_no_output_runs_over_its_own_virtual_ground(plan):
    # a crossing of a column and a track is allowed; any longer overlap is not
    crossing = round(top.COLUMN / GRID) * round(top.TRACK / GRID)
    for stage in "12":
        for ground in (f"VG{stage}P", f"VG{stage}N"):
            for output in (f"OUT{stage}P", f"OUT{stage}N"):
                for net, layer, shape in plan.wires:
                    if net != ground:
                        continue
                    for other, other_layer, other_shape in plan.wires:
                        if other == output and other_layer != layer:
                            assert overlap(shape, other_shape) <= crossing


def test_clock_lines_lie_above_the_switches_and_every_ground_below(plan):
    switches = [instance.placed for instance in plan.instances if instance.name.startswith("XS")]
    row_top = max(box[3] for box in switches)
    row_bottom = min(box[1] for box in switches)
    for net, layer, shape in plan.wires:
        if layer == "metal4" and net in top.CLOCKS:
            assert shape[1] > row_top
        if net.startswith("VG"):
            assert shape[3] < row_bottom or layer == "metal3" and shape[1] < row_bottom


def test_clock_channel_is_shielded(plan):
    # the lowest and highest clock tracks each have a VSS track next to them
    tracks = sorted((shape[1], net) for net, layer, shape in plan.wires if layer == "metal4" and net in top.CLOCKS)
    assert tracks
    pitch = round(top.PITCH / GRID)
    rects = {(layer, y1) for layer, _, y1, _, _ in plan.rects if layer == "metal4"}
    assert ("metal4", tracks[0][0] - pitch) in rects
    assert ("metal4", tracks[-1][0] + pitch) in rects
    # supply tracks are not among the signal wires, so the neighbours are supplies
    signals = {shape[1] for _, layer, shape in plan.wires if layer == "metal4"}
    assert tracks[0][0] - pitch not in signals and tracks[-1][0] + pitch not in signals


def test_area_is_the_box_of_the_cell(design, plan):
    x1, y1, x2, y2 = plan.core
    assert top.area_um2(design) == pytest.approx((x2 - x1) * (y2 - y1) * GRID * GRID)
    for layer, *shape in plan.rects:
        assert x1 <= shape[0] and shape[2] <= x2 and y1 <= shape[1] and shape[3] <= y2


def test_design_without_switches_has_no_top_cell(tmp_path):
    design = cells.load(ROOT / "designs" / "hand.toml")
    with pytest.raises(MidtankError, match="sized design"):
        top.plan(design)


def test_layout_command_names_an_unknown_cell(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text() + "\n[mixer]\nlo = { w = 5.0, l = 0.15, fingers = 1 }\n")
    assert cli.main(["layout", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "unknown section [mixer]" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_signoff_command_reports_a_missing_tool(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert cli.main(["signoff"]) == 2
    assert "cannot start signoff" in capsys.readouterr().err


def test_layout_command_draws_where_signoff_reads():
    assert cli._default_out(DESIGN.relative_to(ROOT)) == Path("build") / "if5m"
    assert cli._default_out(Path("designs") / "hand.toml") == Path("build") / "hand"


@pytest.mark.parametrize("argv, command", [
    ([], ["signoff", "run", "signoff/resonator.toml"]),
    (["--only", "drc,lvs"], ["signoff", "run", "signoff/resonator.toml", "--only", "drc,lvs"]),
    (["signoff/other.toml", "-v"], ["signoff", "run", "signoff/other.toml", "-v"]),
])
def test_signoff_command_hands_every_argument_over(monkeypatch, argv, command):
    handed = []

    def execvp(file, args):
        handed.append((file, args))
        raise SystemExit(0)

    monkeypatch.setattr(cli.os, "execvp", execvp)
    with pytest.raises(SystemExit):
        cli.main(["signoff", *argv])
    assert handed == [("signoff", command)]
