"""The parasitic capacitance across each integrating capacitor in the resonator that the last
`signoff run` extracted with wire resistance (its netlists/resonator.spice)."""
from pathlib import Path

from midtank import capbank, parasitics

NETLIST = Path(__file__).resolve().parents[2] / "build" / "signoff" / "resonator" / "netlists" / "resonator.spice"


def test_worst_parasitic_across_an_integrating_capacitor_is_under_the_limit():
    rows = parasitics.table(NETLIST)
    assert sorted(name for name, *_ in rows) == ["c1+", "c1-", "c2+", "c2-"]
    name, _, _, fraction = max(rows, key=lambda row: row[3])
    assert fraction < capbank.ACROSS_LIMIT, f"{name}: {fraction:.3%}"
