from pathlib import Path

import pytest

from midtank import predict
from midtank.errors import MidtankError

HEADER = "row,where,value,unit,netlist\n"


def _values(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read_by_row_and_place(tmp_path):
    path = _values(tmp_path, HEADER + "f0,tt sample 1,0.49,%,schematic\nidd,ss_hot,527.7,uA,schematic\n")
    values = predict.read_values(path)
    assert predict.figure(values, "f0", "tt sample 1") == pytest.approx(0.49)
    assert predict.figure(values, "idd", "ss_hot") == pytest.approx(527.7)
    with pytest.raises(MidtankError, match="no idd at tt"):
        predict.figure(values, "idd", "tt")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MidtankError, match="cannot read"):
        predict.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "not signoff's values table"),
    ("row,where,value\nidd,tt,1\n", "not signoff's values table"),
    (HEADER + "idd,tt,abc,uA,schematic\n", "not a number"),
    (HEADER + "idd,tt,nan,uA,schematic\n", "not finite"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(MidtankError, match=message):
        predict.read_values(_values(tmp_path, text))


@pytest.mark.parametrize("measured, inside", [(0.149, True), (0.151, False), (-0.449, True), (-0.451, False)])
def test_f0_band_is_three_tenths_of_a_point_either_way(measured, inside):
    assert predict.f0_within(measured, -0.15) is inside


@pytest.mark.parametrize("measured, inside", [(124, True), (126, False), (76, True), (74, False)])
def test_ratio_band_either_way(measured, inside):
    assert predict.ratio_within(measured, 100, predict.Q_RATIO) is inside


def test_ratio_band_refuses_a_figure_that_is_not_positive():
    with pytest.raises(MidtankError):
        predict.ratio_within(-1, 100, predict.IDD_RATIO)


@pytest.mark.parametrize("measured, inside", [(0.0149, True), (0.0151, False), (0.00667, True), (0.00666, False)])
def test_settling_band_is_a_factor_of_one_and_a_half_either_way(measured, inside):
    assert predict.settle_within(measured, 0.01, floor=1e-5) is inside


def test_under_ten_times_the_floor_the_figure_must_be_under_the_floor():
    assert predict.settle_within(0.9e-5, 5e-5, floor=1e-5)
    assert not predict.settle_within(1.1e-5, 5e-5, floor=1e-5)
    with pytest.raises(MidtankError):
        predict.settle_within(1e-3, 1e-3, floor=0)


def test_an_unknown_corner_has_no_prediction():
    with pytest.raises(MidtankError, match="no sizing corner stands for 'slow'"):
        predict.predict(Path("views/if5m/design.toml"), Path("build/tables"), "slow", (0.45, 0.45), None)
