import klayout.db as db
import pytest

from midtank import cells, layout
from midtank.checks import guard
from midtank.errors import MidtankError

from conftest import ROOT

TAP = 0.17


# SYNTHETIC CELL

def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def stack(cell, x, y, net, extra=1.5):
    """Contact stack from tap or poly up to a labelled met2 strip, centred on a 0.17 um cut at x, y."""
    half = TAP / 2
    for spec in (guard.LICON, (67, 44), (68, 44)):
        box(cell, spec, x - half, y - half, x + half, y + half)
    for spec in ((67, 20), (68, 20)):
        box(cell, spec, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, (69, 20), x - 0.2, y - 0.2, x + extra, y + 0.2)
    if net:
        label = cell.layout().layer(69, 5)
        cell.shapes(label).insert(db.DText(net, db.DTrans(db.DPoint(x + extra / 2, y))))


def ring(cell, implant, x1, y1, x2, y2, net, gap=False):
    sides = [(x1 - TAP, y2, x2 + TAP, y2 + TAP), (x1 - TAP, y1, x1, y2), (x2, y1, x2 + TAP, y2)]
    if gap:
        middle = (x1 + x2) / 2
        sides += [(x1 - TAP, y1 - TAP, middle, y1), (middle + TAP, y1 - TAP, x2 + TAP, y1)]
    else:
        sides.append((x1 - TAP, y1 - TAP, x2 + TAP, y1))
    for side in sides:
        box(cell, guard.TAP, *side)
        box(cell, (67, 20), *side)
    for frame in ((x1 - 0.3, y1 - 0.3, x2 + 0.3, y1 + 0.13), (x1 - 0.3, y2 - 0.13, x2 + 0.3, y2 + 0.3),
                  (x1 - 0.3, y1, x1 + 0.13, y2), (x2 - 0.13, y1, x2 + 0.3, y2)):
        box(cell, implant, *frame)
    stack(cell, x1 + 1.0, y2 + TAP / 2, net)


def write(tmp_path, pair_gap=False, pair_net="VSS", pmos_open=False, devices=True):
    layout_ = db.Layout()
    layout_.dbu = 0.001
    cell = layout_.create_cell("pair")

    # nfet pair, two fingers each, in a P+ ring
    if devices:
        box(cell, guard.DIFF, 1.0, 1.0, 9.0, 3.0)
        box(cell, guard.NSDM, 0.8, 0.8, 9.2, 3.2)
        for net, left in (("INP", 2.0), ("INN", 6.0)):
            box(cell, guard.POLY, left, 0.8, left + 0.25, 4.0)
            box(cell, guard.POLY, left + 1.0, 0.8, left + 1.25, 4.0)
            box(cell, guard.POLY, left, 3.5, left + 1.25, 4.0)
            stack(cell, left + 0.6, 3.75, net, extra=1.0)
    ring(cell, guard.PSDM, 0.0, 0.0, 10.0, 6.0, pair_net, gap=pair_gap)

    # pfet in its own n-well and N+ ring
    box(cell, guard.NWELL, 20.0, -1.0, 32.0, 8.0)
    if devices:
        box(cell, guard.DIFF, 22.0, 1.0, 30.0, 3.0)
        box(cell, guard.PSDM, 21.8, 0.8, 30.2, 3.2)
        box(cell, guard.POLY, 25.0, 0.8, 25.25, 4.0)
    ring(cell, guard.NSDM, 21.0, 0.0, 31.0, 6.0, "VDD", gap=pmos_open)

    path = tmp_path / "pair.gds"
    layout_.write(str(path))
    return path


# RULES

def test_closed_rings_on_their_supplies_pass(tmp_path):
    report = guard.check(write(tmp_path))
    assert report.pair == {"INP": 2, "INN": 2}
    assert report.pmos == 1
    assert [ring.net for ring in report.enclosed["pair"]] == ["VSS"]
    assert [ring.net for ring in report.enclosed["pmos"]] == ["VDD"]


def test_ring_with_a_minimum_gap_fails(tmp_path):
    with pytest.raises(MidtankError, match=r"4 input-pair gates not enclosed by a closed P\+ tap ring"):
        guard.check(write(tmp_path, pair_gap=True))


@pytest.mark.parametrize("net, found", [("VDD", "on VDD"), (None, "on no labelled net")])
def test_pair_ring_on_another_net_fails(tmp_path, net, found):
    with pytest.raises(MidtankError, match=f"{found}, which must be on VSS"):
        guard.check(write(tmp_path, pair_net=net))


def test_open_pmos_ring_fails(tmp_path):
    with pytest.raises(MidtankError, match=r"1 PMOS gate not enclosed by a closed N\+ tap ring"):
        guard.check(write(tmp_path, pmos_open=True))


def test_cell_without_devices_fails(tmp_path):
    with pytest.raises(MidtankError, match="no MOS gate"):
        guard.check(write(tmp_path, devices=False))


def test_gds_without_a_cell_fails(tmp_path):
    empty = db.Layout()
    path = tmp_path / "empty.gds"
    empty.write(str(path))
    with pytest.raises(MidtankError, match="holds no cell"):
        guard.check(path)


# FILES AND EXIT CODES

def test_missing_and_garbage_files_are_not_checked(tmp_path, capsys):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 4)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(guard.GDS_HEADER + bytes(range(60)))
    for path in (tmp_path / "missing.gds", garbage, truncated, tmp_path):
        with pytest.raises(guard.NotChecked):
            guard.check(path)
    assert guard.main([str(tmp_path / "missing.gds")]) == 2
    assert "does not exist" in capsys.readouterr().out


def test_command_exits_1_on_a_failed_cell(tmp_path, capsys):
    assert guard.main([str(write(tmp_path, pair_gap=True))]) == 1
    assert "FAIL: " in capsys.readouterr().out


# DRAWN OTA

def test_drawn_ota_passes(tmp_path):
    design = cells.load(ROOT / "views" / "if5m" / "design.toml")
    report = guard.check(layout.write(design.ota, tmp_path))
    assert report.pair == {"INP": 8, "INN": 8}
    assert report.pmos > 0
    assert {ring.net for group in ("pair", "pmos") for ring in report.enclosed[group]} == {"VSS", "VDD"}
