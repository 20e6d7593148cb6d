"""The parasitic capacitance across each integrating capacitor in the resonator that the last
`signoff run` extracted with wire resistance (its netlists/resonator.spice), and the committed
parasitics view against that extraction."""
from pathlib import Path

from midtank import capbank, parasitics

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "signoff" / "resonator" / "netlists" / "resonator.spice"
VIEW = ROOT / "views" / "if5m" / "parasitics.toml"


def test_worst_parasitic_across_an_integrating_capacitor_is_under_the_limit():
    rows = parasitics.table(NETLIST)
    assert sorted(name for name, *_ in rows) == ["c1+", "c1-", "c2+", "c2-"]
    name, _, _, fraction = max(rows, key=lambda row: row[3])
    assert fraction < capbank.ACROSS_LIMIT, f"{name}: {fraction:.3%}"


def test_committed_view_matches_the_fresh_extraction():
    differences = parasitics.compare(parasitics.load(VIEW), parasitics.read(NETLIST))
    assert not differences, "\n".join(differences)
