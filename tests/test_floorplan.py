"""The floorplan's checks and the area model against the drawn top cell (architecture, section Layout)."""
import subprocess
import sys
from pathlib import Path

import pytest

from midtank import cells, floorplan, top
from midtank.cells import GRID
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "views" / "if5m" / "design.toml"
CASES = ROOT / "tests" / "cases"
SIZINGS = {"sized": DESIGN, "unit_small": CASES / "unit_small.toml", "unit_large": CASES / "unit_large.toml"}
BAND = 0.05  # the area model against the drawn box (architecture, section Layout)


def units(um: float) -> int:
    return round(um / GRID)


def spot(name: str, x1: float, y1: float, x2: float, y2: float) -> floorplan.Spot:
    return floorplan.Spot(name, "cell", 0, 0, False, False, (units(x1), units(y1), units(x2), units(y2)))


@pytest.fixture(scope="module")
def sized():
    design = cells.load(DESIGN)
    geometry = top._cell_geometry(design)
    names = {name: cell for name, (cell, _) in top._instances_of(design).items()}
    boxes = {cell: box for cell, (box, _, _) in geometry.items()}
    return names, boxes


# CHECKS

def test_two_cells_that_overlap_are_refused():
    with pytest.raises(MidtankError, match="A and B overlap"):
        floorplan.check({"A": spot("A", 0, 0, 10, 10), "B": spot("B", 9.99, 5, 20, 8)})


def test_cells_that_touch_are_taken():
    floorplan.check({"A": spot("A", 0, 0, 10, 10), "B": spot("B", 10, 0, 20, 10), "C": spot("C", 0, 10, 10, 20)})


def test_a_cell_inside_a_wider_one_is_refused_whichever_starts_first():
    with pytest.raises(MidtankError, match="overlap"):
        floorplan.check({"wide": spot("wide", 0, 0, 50, 5), "late": spot("late", 30, 1, 31, 2)})
    with pytest.raises(MidtankError, match="overlap"):
        floorplan.check({"late": spot("late", 30, 1, 31, 2), "wide": spot("wide", 0, 0, 50, 5)})


@pytest.mark.parametrize("heights", [(24.59, 115.8), (115.8, 24.59)])
def test_the_lower_row_takes_the_taller_cell_in_both_orders(sized, heights):
    # the OTAs and the array with unequal heights either way round, tops level
    names, boxes = sized
    ota, array = heights
    boxes = {**boxes, "ota": (0, -units(ota), units(50), 0), "capbank": (0, -units(array), units(90), 0)}
    spots = floorplan.place(names, boxes, (0, 10))
    lower = [spots[name].placed for name in floorplan.LOWER]
    assert max(box[3] for box in lower) - min(box[1] for box in lower) == units(115.8)


def test_a_missing_cell_size_fails(sized):
    names, boxes = sized
    boxes = {cell: box for cell, box in boxes.items() if cell != "tgate_cmfb"}
    with pytest.raises(MidtankError, match="no size is given for that cell"):
        floorplan.place(names, boxes, (0, 10))


def test_a_size_without_area_fails(sized):
    names, boxes = sized
    boxes = {**boxes, "ota": (0, 0, 0, 100)}
    with pytest.raises(MidtankError, match="not a box with area"):
        floorplan.place(names, boxes, (0, 10))


def test_a_missing_or_unknown_instance_fails(sized):
    names, boxes = sized
    with pytest.raises(MidtankError, match="no Xbias"):
        floorplan.place({name: cell for name, cell in names.items() if name != "Xbias"}, boxes, (0, 10))
    with pytest.raises(MidtankError, match="XSEXTRA have no place"):
        floorplan.place({**names, "XSEXTRA": "tgate_top"}, boxes, (0, 10))


def test_the_supply_ring_from_its_widths():
    # a 100 um by 50 um core with 5.8 um of ring on each side: 111.6 um by 61.6 um
    outer = floorplan.ring((0, 0, units(100), units(50)))
    assert floorplan.area_um2(outer) == pytest.approx(111.6 * 61.6)
    # VSS inside: 1 um of margin and its 1.6 um strap; VDD outside it, past 1.6 um of space
    straps = floorplan.straps((0, 0, units(100), units(50)))
    assert straps["VSS"] == (-units(2.6), -units(2.6), units(102.6), units(52.6))
    assert straps["VDD"] == outer == (-units(5.8), -units(5.8), units(105.8), units(55.8))


def test_the_plan_keeps_the_rows_in_order(sized):
    names, boxes = sized
    spots = floorplan.place(names, boxes, (0, 10))
    cap = spots["Xcap"].placed
    assert spots["Xota1"].placed[2] < cap[0] and cap[2] < spots["Xota2"].placed[0]
    assert spots["Xota1"].placed[3] == cap[3] == spots["Xota2"].placed[3]


# THE AREA MODEL

@pytest.mark.parametrize("name", SIZINGS)
def test_model_within_five_percent_of_the_plan(name):
    design = cells.load(SIZINGS[name])
    model = floorplan.estimate(design).area_um2
    drawn = floorplan.area_um2(top.plan(design).core)
    assert abs(model / drawn - 1) < BAND, f"{name}: model {model:.0f} um2, plan {drawn:.0f} um2"


def test_parts_add_up_to_the_box():
    estimate = floorplan.estimate(cells.load(DESIGN))
    assert sum(estimate.parts.values()) == pytest.approx(estimate.area_um2)
    assert all(value > 0 for value in estimate.parts.values())


def gds_box_um2(path: Path) -> float:
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


@pytest.mark.parametrize("name", ["unit_small", "unit_large"])
def test_model_within_five_percent_of_the_drawn_box(name, tmp_path):
    """Each sizing drawn by `midtank build` from its own design file; its GDS box against the model."""
    result = subprocess.run([sys.executable, "-m", "midtank", "build", str(SIZINGS[name]), "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    drawn = gds_box_um2(tmp_path / "layout" / "resonator.gds")
    model = floorplan.estimate(cells.load(SIZINGS[name])).area_um2
    assert abs(model / drawn - 1) < BAND, f"{name}: model {model:.0f} um2, drawn {drawn:.0f} um2"
