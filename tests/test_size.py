import math

import pytest

from midtank import design, ota, size, spec
from midtank.errors import MidtankError

SPEC = spec.Spec()


def _amplifier(noise: float = 15e-9, gm: float = 1e-3, gain_db: float = 66.0) -> ota.Figures:
    return ota.Figures(gain_db=gain_db, ugf_hz=2.3e8, pole_hz=1e9, pm_deg=75, noise_v_rthz=noise,
                       static_noise_v_rthz=4 * noise, idd=190e-6, gate_area_um2=200,
                       gm=gm, i_tail=140e-6, i_source=93e-6, c_in=60e-15, c_out=20e-15,
                       thermal_v_rthz=0.7 * noise)


def _corners(first: float, second: float, order: tuple) -> list[size.Corner]:
    corners = {"a": size.Corner("a", 85, _amplifier(noise=first)), "b": size.Corner("b", 85, _amplifier(noise=second)),
               "cold": size.Corner("cold", -40, _amplifier(noise=40e-9))}
    return [corners[name] for name in order]


@pytest.mark.parametrize("order", [("a", "b", "cold"), ("cold", "b", "a")])
def test_the_noisier_hot_corner_is_taken_in_either_order(order):
    ratio = design.Ratio(2, 1, 1, 1, 1)
    name, parts = size.worst_noise(SPEC, ratio, 200e-15, _corners(14e-9, 18e-9, order))
    assert name == "b"
    name, _ = size.worst_noise(SPEC, ratio, 200e-15, _corners(18e-9, 14e-9, order))
    assert name == "a"


def test_the_cold_corner_is_left_out_of_the_noise_budget():
    ratio = design.Ratio(2, 1, 1, 1, 1)
    name, _ = size.worst_noise(SPEC, ratio, 200e-15, _corners(14e-9, 14e-9, ("cold", "a", "b")))
    assert name in ("a", "b")


def test_unit_capacitor_meets_its_share_just_so():
    ratio = design.Ratio(2, 1, 1, 1, 1)
    corners = [size.Corner("hot", 85, _amplifier())]
    unit = size.unit_capacitor(SPEC, ratio, corners)
    bound = SPEC.noise_margin * SPEC.noise_max
    assert math.sqrt(size.worst_noise(SPEC, ratio, unit, corners)[1]["total"]) <= bound
    assert math.sqrt(size.worst_noise(SPEC, ratio, unit * 0.99, corners)[1]["total"]) > bound


def test_least_gain_meets_the_q_target_just_so():
    ratio = design.Ratio(2, 1, 1, 1, 1)
    caps = size._capacitors(ratio, 200e-15)
    gain = size.least_gain(SPEC, ratio, caps, 70e-15)
    s1, s2 = (caps["cin"] + caps["cb"] + 70e-15) / caps["c1"], (caps["ca"] + 70e-15) / caps["c2"]
    meets = design.resonance(2, 1, gain, s1, s2)
    short = design.resonance(2, 1, gain * 0.98, s1, s2)
    assert meets.q >= 20 and abs(meets.f0_error_pct) <= 0.5
    assert short.q < 20 or abs(short.f0_error_pct) > 0.5


def test_least_gm_settles_just_so():
    ratio = design.Ratio(2, 1, 1, 1, 1)
    caps = size._capacitors(ratio, 200e-15)
    amplifier = _amplifier()
    gm = size.least_gm(SPEC, caps, amplifier)
    bound = SPEC.settle_margin * SPEC.settle_error_pct / 100

    def worst(value):
        return max(design.settling(integrator, size._amplifier(amplifier, value), SPEC.settle_step, SPEC.settle_time).error
                   for integrator in size._integrators(SPEC, caps, amplifier))

    assert worst(gm) <= bound < worst(gm * 0.98)


def test_plan_takes_the_least_capacitance_that_the_ota_settles():
    corners = [size.Corner("hot", 85, _amplifier(gm=3e-3)), size.Corner("cold", -40, _amplifier(gm=3e-3))]
    result = size.plan(SPEC, corners, design.ratios(6))
    assert result.ratio.a1 * result.ratio.a2 == 2
    assert size.SWING[0] <= result.ratio.swing <= size.SWING[1]
    assert math.sqrt(result.noise["total"]) <= SPEC.noise_margin * SPEC.noise_max * 1.0001
    assert result.gm <= 3e-3


def test_plan_needs_corners():
    with pytest.raises(MidtankError, match="no corner"):
        size.plan(SPEC, [], design.ratios(6))


def test_size_command_writes_the_design_file(tmp_path, capsys):
    from pathlib import Path

    from midtank import cli

    root = Path(__file__).resolve().parents[1]
    out = tmp_path / "design.toml"
    code = cli.main(["size", str(root / "specs" / "if5m.toml"), "--design", str(root / "designs" / "hand.toml"),
                     "--tables", str(root / "build" / "tables"), "--out", str(out)])
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by midtank size")
    assert any(line.startswith("unit_ff = ") for line in lines)
    assert "criterion sqrt(3) f0/BW = 8.66" in capsys.readouterr().out
