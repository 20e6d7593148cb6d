from pathlib import Path

import pytest

from midtank import parasitics, predict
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


@pytest.mark.parametrize("measured, inside", [(-124, True), (-126, False), (-76, True), (-74, False), (100, False)])
def test_q_band_of_a_growing_ring_needs_a_growing_prediction(measured, inside):
    assert predict.q_within(measured, -100) is inside


@pytest.mark.parametrize("measured, predicted", [(124, -100), (-124, 100)])
def test_q_of_opposite_signs_is_outside_the_band(measured, predicted):
    assert not predict.q_within(measured, predicted)


@pytest.mark.parametrize("measured, predicted", [(0, 100), (100, float("inf")), (float("nan"), 100)])
def test_q_band_refuses_a_zero_or_an_endless_q(measured, predicted):
    with pytest.raises(MidtankError):
        predict.q_within(measured, predicted)


# DRAWN PARASITICS

def _net(total, couplings=None, paths=None, diffusion=None):
    return parasitics.Net(total, 0.0, couplings or {}, paths or {}, diffusion or {})


def _view(**changes):
    nets = {name: _net(10.0) for name in parasitics.NETS}
    nets.update(changes)
    return parasitics.Parasitics(nets, {})


def test_opposite_side_coupling_counts_twice_and_a_plate_of_its_own_capacitor_not_at_all():
    # VG1P: 100 fF in all, 20 fF of it to VG1N, 9 fF to OUT1P (C1's own met4) and 5 fF to TOP1P, which it joins
    view = _view(VG1P=_net(100.0, {"VG1N": 20.0, "OUT1P": 9.0, "TOP1P": 5.0}),
                 VG1N=_net(60.0, {"VG1P": 20.0}))
    found = predict.half_circuit(view)
    assert found["vg1"] == pytest.approx(((100 - 9 - 5 + 20) + (60 + 20)) / 2 * 1e-15)


def test_crossed_feedback_takes_out2n_as_the_opposite_of_dfbp():
    view = _view(DFBP=_net(50.0, {"OUT2N": 12.0, "OUT2P": 3.0}), DFBN=_net(50.0))
    found = predict.half_circuit(view)
    # sampling OUT2N, DFBP carries OUT2N's signal and OUT2P's is opposite
    assert found["dfb_sample"] == pytest.approx(((50 - 12 + 3) + 50) / 2 * 1e-15)


def test_wire_resistance_is_the_mean_of_both_sides_and_of_the_capacitors_a_top_plate_reaches():
    nets = {name: _net(10.0, paths=_all_paths(name)) for name in parasitics.NETS}
    nets["TOP1P"] = _net(10.0, paths=_all_paths("TOP1P") | {"switch VG1P to capacitor DINP": 100.0,
                                                            "switch VG1P to capacitor DFBP": 120.0})
    nets["TOP1N"] = _net(10.0, paths=_all_paths("TOP1N") | {"switch VG1N to capacitor DINN": 80.0,
                                                            "switch VG1N to capacitor DFBN": 60.0})
    assert predict.wire_resistance(parasitics.Parasitics(nets, {}))["top1"] == pytest.approx(90.0)


def test_a_missing_path_fails():
    nets = {name: _net(10.0, paths=_all_paths(name)) for name in parasitics.NETS}
    nets["OUT2N"] = _net(10.0)
    with pytest.raises(MidtankError, match="no path 'switch DFBP to drains' on OUT2N"):
        predict.wire_resistance(parasitics.Parasitics(nets, {}))


def _all_paths(net: str) -> dict:
    """Every path the loop model reads, at 1 Ohm, on one net."""
    found = {}
    for first, switch, ends in predict.WIRE_PATHS.values():
        if net == first:
            found |= {f"{switch} to {end}": 1.0 for end in ends}
        elif net == predict._other_side(first):
            found |= {f"{predict._swap_group(switch)} to {predict._swap_group(end)}": 1.0 for end in ends}
    return found


def test_junction_grows_as_the_reverse_bias_falls():
    diffusion = {"sky130_fd_pr__nfet_01v8_lvt": parasitics.Diffusion(1.45, 10.58, 5.0)}
    view = _view(TOP1P=_net(10.0, diffusion=diffusion))
    low, high = (predict.junction(view, "TOP1P", volts, 1.8) for volts in (0.9, 0.1))
    # an nfet's bulk is at VSS, so its node voltage is its reverse bias
    assert high > low > 0


def test_the_drawn_loop_needs_the_otas_miller_input():
    from midtank import ota

    with pytest.raises(MidtankError, match="Miller"):
        predict.drawn_loop(None, ota.Figures(66, 3e8, 9e8, 65, 1e-8, 4e-8, 1e-4, 600, c_in=66e-15), _view(), None,
                           1.0, {}, {}, 1.39)
