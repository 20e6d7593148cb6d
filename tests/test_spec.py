import tomllib
from pathlib import Path

import pytest

from midtank import spec
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
IF5M = ROOT / "specs" / "if5m.toml"


def test_if5m_is_the_default_spec():
    assert spec.load(IF5M) == spec.Spec(fs=20e6, f0=5e6, q_min=20)


def test_limits_equal_the_locked_limits():
    locked = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "resonator.limits.toml").read_text())["spec"]}
    mine = spec.load(IF5M)
    assert (locked["f0"]["min"], locked["f0"]["max"]) == (-mine.f0_error_pct, mine.f0_error_pct)
    assert locked["q"]["min"] == mine.q_min
    assert locked["idd"]["max"] * 1e-6 == pytest.approx(mine.idd_max, rel=1e-12)
    assert locked["noise"]["max"] * 1e-9 == pytest.approx(mine.noise_max, rel=1e-12)
    assert locked["settle1"]["max"] == locked["settle2"]["max"] == mine.settle_error_pct
    assert locked["area"]["max"] == mine.area_max_um2
    assert locked["sndr"]["min"] == mine.sndr_min_db
    assert locked["hd3"]["max"] == mine.hd3_max_dbc


def test_derived_figures():
    requirements = spec.Spec()
    assert requirements.settle_time == pytest.approx(22e-9)
    assert requirements.osr == pytest.approx(10)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('fs = "20 MHz"', 'fs = "20 mV"', r"clock\.fs: '20 mV' is a voltage, expected a frequency"),
        ('fs = "20 MHz"', 'fs = "20 Mhz"', r"clock\.fs: unknown unit 'Mhz'"),
        ('fs = "20 MHz"', "fs = 20e6", r"clock\.fs: expected a value with a unit"),
        ('fs = "20 MHz"', 'fs = "twenty MHz"', r"clock\.fs: 'twenty MHz' is not a number"),
        ('fs = "20 MHz"', "", r"clock\.fs: missing"),
        ("q_min = 20", 'q_min = "20"', r"limits\.q_min: expected a plain number"),
        ('f0 = "5 MHz"', 'f0 = "5.001 MHz"', r"not fs/4"),
        ('f0 = "5 MHz"', 'f0 = "4.999 MHz"', r"not fs/4"),
        ('temperature = ["-40 C", "85 C"]', 'temperature = ["85 C", "-40 C"]', r"temperature: the first value must be the lower"),
        ('temperature = ["-40 C", "85 C"]', 'temperature = ["-40 C"]', r"resonator\.temperature: expected two values"),
        ("[margins]", "[margin]", r"unknown section \[margin\]"),
        ("noise = 0.85", "noise = 0.85\nspare = 1", r"margins\.spare: unknown field"),
    ],
)
def test_bad_fields_are_named(tmp_path, old, new, message):
    text = IF5M.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MidtankError, match=message):
        spec.load(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MidtankError, match="does not exist"):
        spec.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[clock\nfs = 1\n")
    with pytest.raises(MidtankError, match="not valid TOML"):
        spec.load(garbled)


def test_constructor_refuses_other_ratios_and_bad_values():
    with pytest.raises(MidtankError, match="fs/4"):
        spec.Spec(fs=20e6, f0=4e6)
    with pytest.raises(MidtankError, match="q_min"):
        spec.Spec(q_min=0)
    with pytest.raises(MidtankError, match="vdd"):
        spec.Spec(vdd=float("nan"))
