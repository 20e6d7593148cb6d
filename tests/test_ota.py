from pathlib import Path

import pytest

from midtank import benches, cells, ota, spice, tables
from midtank.errors import MidtankError

ROOT = Path(__file__).resolve().parents[1]
TT = spice.Corner("tt", 27)


@pytest.fixture(scope="module")
def design():
    return cells.load(ROOT / "designs" / "hand.toml")


@pytest.fixture(scope="module")
def netlists(design, tmp_path_factory):
    from midtank import netlist

    folder = tmp_path_factory.mktemp("netlist")
    for cell in design.cells():
        netlist.write(cell, folder, "designs/hand.toml")
    return folder


@pytest.fixture(scope="module")
def typical():
    return tables.load("sky130", TT)


# WORST CORNER

def _figures(gain_db: float, idd: float) -> ota.Figures:
    return ota.Figures(gain_db=gain_db, ugf_hz=2e8, pole_hz=6e8, pm_deg=70, noise_v_rthz=1e-8,
                       static_noise_v_rthz=4e-8, idd=idd, gate_area_um2=100)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_gain_in_either_order(order):
    values = {"a": _figures(62.0, 150e-6), "b": _figures(66.0, 170e-6)}
    by_corner = {name: values[name] for name in order}
    assert ota.worst(by_corner, "gain_db", "min") == ("a", 62.0)
    assert ota.worst(by_corner, "idd", "max") == ("b", 170e-6)


def test_worst_needs_corners_and_a_sense():
    with pytest.raises(MidtankError):
        ota.worst({}, "gain_db", "min")
    with pytest.raises(MidtankError):
        ota.worst({"a": _figures(60, 1e-4)}, "gain_db", "lowest")


# STATIC BENCH PARSING

def test_regions_are_read_and_saturation_is_judged():
    found = benches.regions("region xdut.m1 300 299.9\nregion xdut.m0 500 200\n", 2)
    benches.check_saturated(found)
    with pytest.raises(MidtankError, match="xdut.m1"):
        benches.check_saturated(benches.regions("region xdut.m1 300 300\nregion xdut.m0 500 200\n", 2))


def test_regions_fail_on_garbled_or_missing_lines():
    with pytest.raises(MidtankError, match="not two numbers"):
        benches.regions("region xdut.m1 300 nan?\n", 1)
    with pytest.raises(MidtankError, match="1 devices, not 2"):
        benches.regions("region xdut.m1 300 200\n", 2)


# MODEL AGAINST NGSPICE

def test_model_against_the_ota_bench_at_typical(design, netlists, typical, tmp_path):
    model = ota.figures(ota.operating_point(design, typical), ota.Load(), temp=27)
    simulated = benches.ota_ac(netlists, TT, tmp_path)
    assert model.gain_db == pytest.approx(simulated["gain_db"], abs=3)
    assert model.ugf_hz / 1e6 == pytest.approx(simulated["ugf_mhz"], rel=0.2)
    assert model.idd * 1e6 == pytest.approx(simulated["idd_ua"], rel=0.05)
    assert model.pm_deg == pytest.approx(simulated["pm_deg"], abs=5)


def test_model_margins_against_the_static_case(design, netlists, typical, tmp_path):
    op = ota.operating_point(design, typical)
    devices = sum(not device.capacitor for device in (*design.ota.devices, *design.bias.devices))
    _, found = benches.static_case(netlists, TT, tmp_path, devices)
    for name, prefix in (("M0", "xdut"), ("M1", "xdut"), ("M3", "xdut"), ("M5", "xdut"), ("M7", "xdut"),
                         ("M9", "xdut"), ("MB2", "xbias"), ("MP0", "xbias"), ("MP3", "xbias")):
        vds, vdsat = found[f"{prefix}.{name.lower()}"]
        assert op.points[name].margin * 1e3 == pytest.approx(vds - vdsat, abs=30), name


def test_model_noise_against_the_static_case(design, netlists, typical, tmp_path):
    model = ota.figures(ota.operating_point(design, typical), ota.Load(), temp=27)
    devices = sum(not device.capacitor for device in (*design.ota.devices, *design.bias.devices))
    simulated, _ = benches.static_case(netlists, TT, tmp_path, devices)
    assert model.static_noise_v_rthz == pytest.approx(simulated, rel=0.2)


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
def test_static_case_is_saturated_at_every_sizing_corner(design, netlists, corner, tmp_path):
    devices = sum(not device.capacitor for device in (*design.ota.devices, *design.bias.devices))
    density, found = benches.static_case(netlists, corner, tmp_path, devices)
    assert density > 0 and len(found) == devices


def test_model_margins_hold_at_every_sizing_corner(design):
    for corner in spice.corners():
        op = ota.operating_point(design, tables.load("sky130", corner))
        low = min(op.margins().values())
        assert low > 0.05, f"{corner.name}: least saturation margin {low * 1e3:.0f} mV"


# SIZING DIRECTION

def test_sizing_from_gm_id_returns_the_hand_widths(design, typical):
    op = ota.operating_point(design, typical)
    p = op.points
    groups = {group: ota.Group(p[name].gm_id, p[name].l, p[name].id)
              for group, name in (("pair", "M1"), ("tail", "M0"), ("source", "M3"), ("pcascode", "M5"),
                                  ("ncascode", "M7"), ("sink", "M9"))}
    sized = ota.size(groups, typical, design)
    for name in ("M1", "M0", "M3", "M9"):
        drawn = design.ota.device(name).size
        new = sized.ota.device(name).size
        assert new.w * new.fingers == pytest.approx(drawn.w * drawn.fingers, rel=0.15), name
    for name in ("MB0", "MB1", "MP0", "MP2", "MN4"):
        drawn = design.bias.device(name).size
        new = sized.bias.device(name).size
        assert new.w * new.fingers == pytest.approx(drawn.w * drawn.fingers, rel=0.15), name


def test_sizing_refuses_an_unknown_group(design, typical):
    with pytest.raises(MidtankError, match="unknown"):
        ota.size({"mirror": ota.Group(10, 1.0, 1e-5)}, typical, design)
