import math

import pytest

from midtank import cells, design, ota, spec, spice
from midtank import sizing as size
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
    held = (70e-15 / caps["c1"], 70e-15 / caps["c2"])
    meets = design.resonance(2, 1, gain, s1, s2, held=held)
    short = design.resonance(2, 1, gain * 0.98, s1, s2, held=held)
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
                   for integrator in size._integrators(SPEC, caps, amplifier, mim=design.MIM_HIGH))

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
    view = root / "views" / "if5m" / "parasitics.toml"
    code = cli.main(["size", str(root / "specs" / "if5m.toml"), "--design", str(root / "designs" / "hand.toml"),
                     "--tables", str(root / "build" / "tables"), "--out", str(out), "--parasitics", str(view)])
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by midtank size") and lines[0].endswith(f"the drawn parasitics of {view}")
    assert any(line.startswith("unit_ff = ") for line in lines)
    drawn = lines[lines.index("[drawn]"):]
    assert [line.split()[0] for line in drawn if "f0_error_pct" in line] == [corner.name for corner in spice.corners()]
    assert "criterion sqrt(3) f0/BW = 8.66" in capsys.readouterr().out


def test_size_command_stops_at_once_on_a_missing_view(tmp_path, capsys):
    from pathlib import Path

    from midtank import cli

    root = Path(__file__).resolve().parents[1]
    code = cli.main(["size", str(root / "specs" / "if5m.toml"), "--parasitics", str(tmp_path / "parasitics.toml"),
                     "--out", str(tmp_path / "design.toml")])
    assert code == 2
    assert "parasitics view" in capsys.readouterr().err
    assert not (tmp_path / "design.toml").exists()


# SWITCHES

def test_the_smaller_switch_is_taken_when_both_meet_the_share():
    small, large = cells.Switch(1, 1), cells.Switch(2, 3)
    worst = {small: 899.0, large: 400.0}
    for options in ([small, large], [large, small]):
        chosen = size.choose_switch("top", 1000.0, lambda option: worst[option], sorted(options, key=lambda s: s.n + s.p))
        assert (chosen.n, chosen.p) == (1, 1)
        assert chosen.ron == 1000.0


def test_the_larger_switch_is_taken_when_only_it_meets_the_share():
    small, large = cells.Switch(1, 1), cells.Switch(2, 3)
    worst = {small: 901.0, large: 400.0}  # just outside the table margin of the 1 kOhm bound
    for options in ([small, large], [large, small]):
        chosen = size.choose_switch("top", 1000.0, lambda option: worst[option], sorted(options, key=lambda s: s.n + s.p))
        assert (chosen.n, chosen.p) == (2, 3)


def test_a_share_no_finger_count_meets_stops_with_a_clear_error():
    with pytest.raises(MidtankError, match="no vcm switch of up to 16 nfet and 16 pfet fingers meets .* 0.01 kOhm"):
        size.choose_switch("vcm", 10.0, lambda option: 1e3 / (option.n + option.p))


def test_candidates_come_fewest_fingers_first():
    found = size.candidates(3)
    totals = [option.n + option.p for option in found]
    assert totals == sorted(totals) and len(found) == 9
    assert (found[0].n, found[0].p) == (1, 1)


@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": 3.0, "c": 2.0}, ("b", 3.0)),
    ({"c": 2.0, "b": 3.0, "a": 1.0}, ("b", 3.0)),
])
def test_greatest_in_either_order(values, expected):
    assert size.greatest(values) == expected


@pytest.mark.parametrize("bad", [{}, {"a": float("nan")}, {"a": 1.0, "b": None}])
def test_greatest_refuses_nothing_or_garbage(bad):
    with pytest.raises(MidtankError):
        size.greatest(bad)


def _fake_corner(name: str) -> size.Corner:
    return size.Corner(name, 27, _amplifier(), tables=name)


@pytest.mark.parametrize("high_at", ["first", "second"])
def test_worst_resistance_is_the_greatest_over_corners_and_nodes(high_at):
    corners = [_fake_corner("first"), _fake_corner("second")]

    def resistance(table, switch, node, vdd):
        base = 1000.0 if table == high_at else 500.0
        return base + 100.0 * abs(node - 1.0)  # greatest at the far end of 0.7 V to 1.1 V

    where, value = size.worst_resistance(corners, cells.Switch(1, 1), (0.7, 1.1), 1.8, resistance)
    assert where == (high_at, pytest.approx(0.7))
    assert value == pytest.approx(1030.0)


def test_nodes_take_both_ends_and_refuse_an_upside_down_range():
    points = size.nodes((0.7, 1.1))
    assert points[0] == 0.7 and points[-1] == pytest.approx(1.1) and len(points) == size.SWITCH_POINTS
    with pytest.raises(MidtankError, match="upside down"):
        size.nodes((1.1, 0.7))


def test_sense_capacitors_load_the_output():
    caps = size._capacitors(design.Ratio(2, 1, 1, 1, 1), 200e-15)
    bare, sensed = (size._integrators(SPEC, caps, _amplifier(), sense) for sense in (0.0, 100e-15))
    for plain, loaded in zip(bare, sensed):
        assert loaded.c_load == pytest.approx(plain.c_load + 100e-15)
    slow = size._settle_errors(SPEC, caps, _amplifier(), 100e-15)
    fast = size._settle_errors(SPEC, caps, _amplifier(), 0.0)
    assert all(loaded.error > plain.error for loaded, plain in zip(slow, fast))


def test_switch_bound_settles_just_so():
    corners = [size.Corner("hot", 85, _amplifier(gm=1.5e-3))]
    caps = size._capacitors(design.Ratio(2, 1, 1, 1, 1), 180e-15)
    share = 5e-4
    bound = size.switch_bound(SPEC, caps, corners, 90e-15, share)
    at = lambda value: size._worst_settling(SPEC, caps, corners, 90e-15, {kind: value for kind in cells.SWITCH_KINDS})
    assert at(bound) <= share < at(bound * 1.02)


def test_switch_bound_fails_when_the_ota_alone_misses_the_share():
    corners = [size.Corner("hot", 85, _amplifier(gm=0.2e-3))]
    caps = size._capacitors(design.Ratio(2, 1, 1, 1, 1), 180e-15)
    with pytest.raises(MidtankError, match="even with ideal switches"):
        size.switch_bound(SPEC, caps, corners, 90e-15, 5e-4)


def test_refresh_bound_hand_check():
    # 22 ns through two switches into 100 fF to 0.05%: R = 22 ns / (2 x 100 fF x ln 2000)
    assert size.refresh_bound(SPEC, 100e-15, 5e-4) == pytest.approx(22e-9 / (2 * 100e-15 * math.log(2000)))


def test_size_command_stops_when_no_finger_count_meets_a_switch_share(tmp_path, capsys, monkeypatch):
    from pathlib import Path

    from midtank import cli

    # a share of 2% of each bound is past what sixteen fingers of each device can reach
    monkeypatch.setattr(size, "TABLE_MARGIN", 0.02)
    root = Path(__file__).resolve().parents[1]
    code = cli.main(["size", str(root / "specs" / "if5m.toml"), "--design", str(root / "designs" / "hand.toml"),
                     "--tables", str(root / "build" / "tables"), "--out", str(tmp_path / "design.toml")])
    assert code == 2
    assert "no top switch of up to 16 nfet and 16 pfet fingers meets its on-resistance share" in capsys.readouterr().err
    assert not (tmp_path / "design.toml").exists()


def test_a_plan_without_switch_sizes_is_not_written(tmp_path):
    corners = [size.Corner("hot", 85, _amplifier(gm=3e-3))]
    result = size.plan(SPEC, corners, design.ratios(6))
    assert result.switches == {}
    with pytest.raises(MidtankError, match="no size for every switch kind"):
        size.write(result, corners, "specs/if5m.toml", "designs/hand.toml", tmp_path / "design.toml")
    assert not (tmp_path / "design.toml").exists()


# MODEL MENDS OF STEP 4B

def test_settling_takes_the_high_mim_corner():
    # The kit's high corner is 2.23 against 2.0 fF/um2: every array capacitor and the sense capacitor scale.
    caps = size._capacitors(design.Ratio(2, 1, 1, 1, 1), 200e-15)
    plain, high = (size._integrators(SPEC, caps, _amplifier(), 100e-15, mim=mim)[0] for mim in (1.0, design.MIM_HIGH))
    assert high.c_integrate == pytest.approx(1.115 * plain.c_integrate)
    assert high.c_sampling == pytest.approx(1.115 * plain.c_sampling)
    assert high.c_load - SPEC.output_load == pytest.approx(1.115 * (plain.c_load - SPEC.output_load))
    assert high.c_parasitic == pytest.approx(plain.c_parasitic)  # the pair's gate and the wiring do not scale


@pytest.mark.parametrize("corner, factor", [("ss_85C", 1.115), ("ss_-40C", 1.115), ("ff_-40C", 0.89), ("tt_27C", 1.0)])
def test_mim_corner_follows_the_process(corner, factor):
    assert size.mim_for(corner) == pytest.approx(factor)


def test_switch_gate_capacitance_loads_the_virtual_ground_and_the_output():
    # One nfet finger (5 um x 0.15 um) and three pfet fingers (5 um x 0.35 um), by hand from the fitted
    # gate capacitance: 5 x 0.35 + 5 x 0.15 x 7.8 = 7.60 fF and 3 x (5 x 0.24 + 5 x 0.35 x 7.47) = 42.8 fF.
    gate = size.channel_capacitance({"top": cells.Switch(1, 3), "output": cells.Switch(1, 3)})
    assert gate["top"] == pytest.approx(50.4e-15, rel=2e-3)
    caps = size._capacitors(design.Ratio(2, 1, 1, 1, 1), 200e-15)
    bare, loaded = (size._integrators(SPEC, caps, _amplifier(), channel=channel)[0] for channel in (None, gate))
    assert loaded.c_parasitic - bare.c_parasitic == pytest.approx(gate["top"])
    assert loaded.c_load - bare.c_load == pytest.approx(gate["output"] / 2)
    assert loaded.beta < bare.beta
