import pytest

from midtank import kits
from midtank.errors import MidtankError

CARD = """.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ cjs = {0.001209*sky130_fd_pr__nfet_01v8_lvt__ajunction_mult}
+ mjs = 0.42197
+ pbs = 0.7477
+ cjsws = {3.6224e-011*sky130_fd_pr__nfet_01v8_lvt__pjunction_mult}
+ mjsws = 0.001
+ pbsws = 0.1
+ cjswgs = {2.0132e-010*sky130_fd_pr__nfet_01v8_lvt__pjunction_mult}
+ mjswgs = 0.8000
+ pbswgs = 0.79644
"""


def test_junction_parameters_of_a_card():
    found = kits.read_junction(CARD + CARD.replace("model.0", "model.1"), "nfet")
    assert found.cjs == pytest.approx(0.001209)
    assert found.cjswgs == pytest.approx(2.0132e-10)
    assert found.mjswgs == pytest.approx(0.8)


def test_bins_that_disagree_fail():
    with pytest.raises(MidtankError, match="the bins give mjs"):
        kits.read_junction(CARD + CARD.replace("mjs = 0.42197", "mjs = 0.5"), "nfet")


def test_a_missing_parameter_fails():
    with pytest.raises(MidtankError, match="no pbswgs"):
        kits.read_junction(CARD.replace("+ pbswgs = 0.79644\n", ""), "nfet")


def test_terminal_capacitance_hand_check():
    # one 5 um finger, 1.45 um2 and 10.58 um around it: bottom 1.753 fF, sidewall 0.201 fF and gate edge
    # 1.007 fF at zero bias; at 0.7477 V the bottom alone falls by 2^0.42197
    junction = kits.read_junction(CARD, "nfet")
    assert junction.capacitance(1.45, 10.58, 5.0, 0.0) == pytest.approx((1.753 + 0.201 + 1.007) * 1e-15, rel=1e-3)
    with_bias = junction.capacitance(1.45, 10.58, 5.0, 0.7477)
    bottom = 1.753e-15 / 2 ** 0.42197
    gate_edge = 1.007e-15 * (1 + 0.7477 / 0.79644) ** -0.8
    sidewall = 0.201e-15 * (1 + 0.7477 / 0.1) ** -0.001
    assert with_bias == pytest.approx(bottom + gate_edge + sidewall, rel=1e-3)


def test_an_unknown_kit_has_no_junction():
    with pytest.raises(MidtankError, match="unknown kit 'nokit'"):
        kits.junction("nokit", "sky130_fd_pr__nfet_01v8_lvt")
