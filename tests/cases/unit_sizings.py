"""Writes the two design files of the area model's test: the sized design with its unit capacitor 30%
smaller and 30% larger, every sub-unit's side drawn for that value, nothing else changed.

Run from the project's root: python tests/cases/unit_sizings.py
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from midtank import capbank, cells  # noqa: E402

SOURCE = ROOT / "views" / "if5m" / "design.toml"
SCALES = {"small": 0.7, "large": 1.3}


def main() -> None:
    text = SOURCE.read_text()
    design = cells.load(SOURCE)
    for name, scale in SCALES.items():
        unit = design.bank.unit_ff * scale
        side = round(capbank.side_um(unit / design.bank.split * 1e-15), 2)
        body = text.split("\n", 1)[1]
        body = re.sub(r"^unit_ff = [0-9.]+", f"unit_ff = {unit:.2f}", body, count=1, flags=re.M)
        body = re.sub(r"^side = [0-9.]+", f"side = {side:.2f}", body, count=1, flags=re.M)
        header = (f"# written by tests/cases/unit_sizings.py from views/if5m/design.toml: the unit capacitor "
                  f"{scale:g} times the sized one\n")
        (ROOT / "tests" / "cases" / f"unit_{name}.toml").write_text(header + body)


if __name__ == "__main__":
    main()
