"""The area model of midtank.floorplan against the resonator's area in the last `signoff run`
(report.json, figure resonator.area_um2), within 5% (architecture, section Layout)."""
import json
from pathlib import Path

from midtank import cells, floorplan

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "resonator" / "report.json"
DESIGN = ROOT / "views" / "if5m" / "design.toml"


def test_model_within_five_percent_of_signoffs_area():
    figures = json.loads(REPORT.read_text())["figures"]
    assert "resonator.area_um2" in figures, f"{REPORT} gives no resonator.area_um2"
    measured = figures["resonator.area_um2"]
    model = floorplan.estimate(cells.load(DESIGN)).area_um2
    assert abs(model / measured - 1) < 0.05, f"model {model:.0f} um2 against signoff's {measured:.0f} um2"
