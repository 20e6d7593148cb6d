import pytest

from midtank import cells, kits
from midtank.errors import MidtankError

CASES = cells.Path(__file__).parent / "cases"


def test_hand_design_loads(hand_design):
    design = cells.load(hand_design)
    assert [cell.name for cell in design.cells()] == ["ota", "bias"]
    assert design.ota.device("M1").size == cells.Size(5.0, 0.25, 8)
    assert design.ota.ports == cells.OTA_PORTS


def test_pair_is_symmetric(hand_design):
    ota = cells.load(hand_design).ota
    for left, right in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10")):
        assert ota.device(left).size == ota.device(right).size


def test_mirrors_are_ratioed_by_equal_fingers(hand_design):
    # 10 uA reference: 140 uA tail; 40 uA into the VBP diode of three fingers, 93 uA in each source
    design = cells.load(hand_design)
    pairs = (("M0", "MB0", 14), ("M3", "MP0", 7 / 3))
    for mirrored, reference, ratio in pairs:
        big, small = design.ota.device(mirrored).size, design.bias.device(reference).size
        assert (big.w, big.l) == (small.w, small.l)
        assert big.fingers / small.fingers == pytest.approx(ratio)
    assert design.bias.device("MB1").size.fingers == 4


def test_missing_field_is_named():
    with pytest.raises(MidtankError, match=r"ota\.pair\.w: missing"):
        cells.load(CASES / "missing_width.toml")


def test_garbled_file_fails():
    with pytest.raises(MidtankError, match="not valid TOML"):
        cells.load(CASES / "garbled.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MidtankError, match="does not exist"):
        cells.load(tmp_path / "none.toml")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("w = 5.0, l = 0.25, fingers = 8", 'w = "5.0", l = 0.25, fingers = 8', r"ota\.pair\.w: expected a number"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 5.0, l = 0.25, fingers = 2.5", r"ota\.pair\.fingers: expected a whole number"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 5.0, l = 0.25, fingers = 0", r"ota\.pair\.fingers"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 5.0, l = 0.25, fingers = 3", r"ota\.pair\.fingers: must be even"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 5.005, l = 0.25, fingers = 8", r"ota\.pair\.w: .* not a multiple"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 0.41, l = 0.25, fingers = 8", r"ota\.pair\.w: .* below"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 5.0, l = 0.14, fingers = 8", r"ota\.pair\.l: .* below"),
        ("w = 5.0, l = 0.25, fingers = 8", "w = 5.0, l = 0.25, fingers = 8, nf = 2", r"ota\.pair\.nf: unknown field"),
        ("[bias]", "[biass]", r"unknown section \[biass\]"),
    ],
)
def test_bad_fields_are_named(tmp_path, hand_text, old, new, message):
    assert old in hand_text
    path = tmp_path / "design.toml"
    path.write_text(hand_text.replace(old, new, 1))
    with pytest.raises(MidtankError, match=message):
        cells.load(path)


def test_limits_just_inside_pass(tmp_path, hand_text):
    path = tmp_path / "design.toml"
    path.write_text(hand_text.replace("w = 5.0, l = 0.25, fingers = 8", "w = 0.42, l = 0.15, fingers = 2", 1))
    assert cells.load(path).ota.device("M1").size == cells.Size(0.42, 0.15, 2)


def test_unknown_kit_names_the_kits_here():
    with pytest.raises(MidtankError, match="unknown kit 'nokit'.*sky130"):
        kits.kit_dir("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MidtankError, match="PDK_ROOT is not set"):
        kits.kit_dir("sky130")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MidtankError, match="not installed"):
        kits.magicrc("sky130")
