import pytest

from midtank import spice
from midtank.errors import MidtankError


def test_values_are_read_by_name():
    output = "gain_db             =  6.591207e+01\nugf_mhz = 2.1e+02\n"
    assert spice.values(output, ["gain_db", "ugf_mhz"]) == {"gain_db": 65.91207, "ugf_mhz": 210.0}


def test_a_missing_or_garbled_value_fails():
    with pytest.raises(MidtankError, match="no value for pm_deg"):
        spice.values("gain_db = 60\n", ["pm_deg"])
    with pytest.raises(MidtankError, match="not a number"):
        spice.values("gain_db = nan(ind)x\n", ["gain_db"])


def test_the_last_value_printed_counts():
    assert spice.values("gain_db = 1\ngain_db = 2\n", ["gain_db"]) == {"gain_db": 2.0}


def test_an_unknown_process_corner_fails():
    with pytest.raises(MidtankError, match="unknown process corner"):
        spice.header("sky130", spice.Corner("xx", 27))


def test_an_ngspice_error_fails(tmp_path):
    deck = "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(MidtankError, match="error"):
        spice.run(deck, tmp_path)


def test_a_clean_deck_returns_its_output(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert spice.values(spice.run(deck, tmp_path), ["v(b)"]) == {"v(b)": 0.5}
