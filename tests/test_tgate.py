import tomllib

import pytest

from midtank import benches, cells, netlist, spice, tables
from midtank import sizing as size
from midtank.errors import MidtankError

from conftest import ROOT

SIZED = ROOT / "views" / "if5m" / "design.toml"
DECK = ROOT / "benches" / "tgate.sp"
TT = spice.Corner("tt", 27)


@pytest.fixture(scope="module")
def sized() -> cells.Design:
    return cells.load(SIZED)


@pytest.fixture(scope="module")
def typical_bench(sized, tmp_path_factory) -> dict:
    folder = tmp_path_factory.mktemp("tgate")
    for cell in sized.tgates():
        netlist.write(cell, folder / "netlist", str(SIZED))
    return benches.tgate(folder / "netlist", TT, folder / "run")


# AGAINST THE TABLES

def test_table_resistance_against_the_bench_at_both_ends(sized, typical_bench):
    typical = tables.load("sky130", TT, ROOT / "build" / "tables")
    ranges = benches.tgate_ranges(DECK.read_text())
    for kind, switch in sized.switches.items():
        for end, node in zip(("low", "high"), ranges[kind]):
            predicted = size.switch_resistance(typical, switch, node, 1.8)
            simulated = typical_bench[kind][end]
            assert predicted == pytest.approx(simulated, rel=0.2), f"{kind} at {node} V"


def test_every_kind_meets_what_sizing_allowed_at_typical(sized, typical_bench):
    for kind, switch in sized.switches.items():
        assert typical_bench[kind]["worst"] <= switch.ron, kind


# THE DECK, THE ROWS AND THE SIZED DESIGN

def test_deck_ranges_are_the_sized_design_ranges():
    written = tomllib.loads(SIZED.read_text())["requirements"]["switch_volts"]
    ranges = benches.tgate_ranges(DECK.read_text())
    assert ranges == {kind: tuple(pytest.approx(value) for value in written[kind]) for kind in cells.SWITCH_KINDS}


def test_sign_off_rows_hold_what_sizing_allowed(sized):
    # A row may be tighter than the bound sizing allowed, never looser: the refresh row stayed at its
    # earlier 7.895 kOhm when smaller refresh capacitors raised the bound.
    rows = tomllib.loads((ROOT / "signoff" / "resonator.toml").read_text())["spec"]
    limits = {row["figure"]: row["max"] for row in rows if row["figure"].startswith("tgate.")}
    assert set(limits) == {f"tgate.ron_{kind}_kohm" for kind in cells.SWITCH_KINDS}
    for kind, switch in sized.switches.items():
        assert limits[f"tgate.ron_{kind}_kohm"] <= switch.ron / 1e3 + 5e-4, kind


# OUTPUT PARSING

GOOD = "\n".join(
    [f"ron_{kind}_kohm = 0.5 at= 1" for kind in cells.SWITCH_KINDS]
    + [f"{kind}_low_kohm = 0.3" for kind in cells.SWITCH_KINDS]
    + [f"{kind}_high_kohm = 0.5" for kind in cells.SWITCH_KINDS])


def test_good_output_reads_in_ohm():
    figures = benches.tgate_figures(GOOD)
    assert figures["top"] == {"worst": 500.0, "low": 300.0, "high": 500.0}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ron_vcm_kohm = 0.5 at= 1\n", ""), "no value for ron_vcm_kohm"),
    (lambda text: text.replace("cmfb_high_kohm = 0.5", "cmfb_high_kohm = nan(ind)"), "not a number"),
    (lambda text: text.replace("input_high_kohm = 0.5", "input_high_kohm = 0.7"), "not a worst case"),
    (lambda text: text.replace("top_low_kohm = 0.3", "top_low_kohm = -0.3"), "not a worst case"),
])
def test_missing_or_garbled_output_fails(change, message):
    with pytest.raises(MidtankError, match=message):
        benches.tgate_figures(change(GOOD))


def test_a_deck_without_a_range_fails():
    text = DECK.read_text().replace(".param cmfb_low = 0.64 cmfb_high = 1.1", "")
    with pytest.raises(MidtankError, match="no cmfb_low and cmfb_high"):
        benches.tgate_ranges(text)
