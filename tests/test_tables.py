from pathlib import Path

import numpy as np
import pytest

from midtank import cli, spice, tables
from midtank.cells import MODELS
from midtank.errors import MidtankError
from midtank.spice import Corner

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", 27)

# SYNTHETIC TABLES
AXES = {
    "l": np.array([0.2, 0.5, 1.0]),
    "vsb": np.array([0.0, 0.5]),
    "vds": np.array([0.0, 0.5, 1.0]),
    "vgs": np.round(np.arange(0.0, 1.5001, 0.02), 6),
    "noise_l": np.array([0.2, 0.5, 1.0]),
    "noise_vsb": np.array([0.0, 0.5]),
    "noise_vds": np.array([0.5, 1.0]),
    "noise_vgs": np.array([0.0, 0.5, 1.0, 1.5]),
}
SLOPE = 1.3 * 0.02585  # n UT, V


def ekv(l, vsb, vds, vgs):
    """Drain current per um and gm per um of a simple long-channel model."""
    x = (vgs - (0.4 + 0.2 * vsb + 0.02 / l)) / (2 * SLOPE)
    f = np.logaddexp(0.0, x)
    scale = 1e-6 / l * np.tanh(vds / 0.05) * (1 + 0.1 * vds)
    return scale * f**2, scale * f / SLOPE / (1 + np.exp(-x))


def synthetic(**changes) -> dict[str, np.ndarray]:
    l, vsb, vds, vgs = np.meshgrid(AXES["l"], AXES["vsb"], AXES["vds"], AXES["vgs"], indexing="ij")
    current, gm = ekv(l, vsb, vds, vgs)
    noise_shape = tuple(AXES[name].size for name in ("noise_l", "noise_vsb", "noise_vds", "noise_vgs"))
    arrays = dict(
        format=np.array(tables.FORMAT), kit=np.array("sky130"), device=np.array("nfet"), model=np.array(MODELS["nfet"]),
        process=np.array("tt"), temp=np.array(27.0), width=np.array(5.0), **AXES,
        id=current, gm=gm, gds=0.05 * current + 1e-12, gmb=0.2 * gm, cgg=np.full(l.shape, 2e-15), cgs=np.full(l.shape, 1.5e-15),
        cgd=np.full(l.shape, 3e-16), cdd=np.full(l.shape, 1e-15), vth=0.4 + 0.2 * vsb, vdsat=np.full(l.shape, 0.1),
        gamma=np.full(noise_shape, 0.8), flicker=np.full(noise_shape, 1e-20), flicker_slope=np.full(noise_shape, 1.0),
    )
    arrays.update(changes)
    return arrays


def write_set(root: Path, **changes) -> Path:
    folder = root / "sky130"
    folder.mkdir(parents=True, exist_ok=True)
    for device in tables.DEVICES:
        np.savez(folder / f"tt_27C_{device}.npz", **synthetic(device=np.array(device), **changes))
    return folder


@pytest.fixture
def synthetic_set(tmp_path) -> tables.TableSet:
    write_set(tmp_path)
    return tables.load("sky130", TT, tmp_path)


# FILE FAULTS
def test_missing_set_asks_for_make_tables(tmp_path):
    with pytest.raises(MidtankError, match="make tables"):
        tables.load("sky130", TT, tmp_path)


def test_missing_file_is_named(tmp_path):
    folder = write_set(tmp_path)
    (folder / "tt_27C_pfet.npz").unlink()
    with pytest.raises(MidtankError, match="tt_27C_pfet.npz is missing"):
        tables.load("sky130", TT, tmp_path)


def test_truncated_file_is_named(tmp_path):
    folder = write_set(tmp_path)
    path = folder / "tt_27C_nfet.npz"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(MidtankError, match="tt_27C_nfet.npz cannot be read"):
        tables.load("sky130", TT, tmp_path)


def test_wrong_shape_is_named(tmp_path):
    write_set(tmp_path, gds=np.zeros((3, 2, 3, 5)))
    with pytest.raises(MidtankError, match=r"tt_27C_nfet.npz has gds of shape \(3, 2, 3, 5\)"):
        tables.load("sky130", TT, tmp_path)


def test_unknown_kit_names_the_kits(tmp_path, capsys):
    with pytest.raises(MidtankError, match="unknown kit 'nokit'.*sky130"):
        tables.load("nokit", TT, tmp_path)
    assert cli.main(["tables", "--pdk", "nokit", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and "sky130" in error


# RANGE EDGES
@pytest.mark.parametrize("name, edge, outward", [
    ("l", 0.2, -1), ("l", 1.0, 1), ("vds", 0.0, -1), ("vds", 1.0, 1), ("vsb", 0.0, -1), ("vsb", 0.5, 1), ("vgs", 0.0, -1), ("vgs", 1.5, 1),
])
def test_range_edges(synthetic_set, name, edge, outward):
    query = {"l": 0.5, "vds": 0.5, "vsb": 0.2, "vgs": 0.8}
    device = synthetic_set.nfet
    for inside in (edge, edge - outward * 1e-6):
        assert np.isfinite(device.lookup("gm", **dict(query, **{name: inside})))
    with pytest.raises(MidtankError, match=f"{name.upper()} = .* is outside the nfet DC table"):
        device.lookup("gm", **dict(query, **{name: edge + outward * 1e-6}))


def test_noise_range_edges(synthetic_set):
    device = synthetic_set.pfet
    assert device.lookup("gamma", 0.5, 0.5, 0.0, vgs=0.8) == pytest.approx(0.8)
    with pytest.raises(MidtankError, match="VDS = 0.4999.* outside the pfet noise table"):
        device.lookup("flicker", 0.5, 0.5 - 1e-4, 0.0, vgs=0.8)


def test_gm_id_and_current_edges(synthetic_set):
    device = synthetic_set.nfet
    point = dict(l=0.5, vds=0.5, vsb=0.0)
    largest = float(device.lookup("gm_id", vgs=0.0, **point))
    smallest = float(device.lookup("gm_id", vgs=1.5, **point))
    for inside in (largest, largest * (1 - 1e-6), smallest, smallest * (1 + 1e-6)):
        assert 0.0 <= device.lookup("vgs", gm_id=inside, **point) <= 1.5
    for outside in (largest * (1 + 1e-6), smallest * (1 - 1e-6)):
        with pytest.raises(MidtankError, match="gm/ID = .* is outside the nfet table"):
            device.lookup("vgs", gm_id=outside, **point)

    top = float(device.lookup("id", vgs=1.5, **point))
    assert device.vgs_for_current(top, **point) == pytest.approx(1.5)
    with pytest.raises(MidtankError, match="ID/W = .* is outside"):
        device.vgs_for_current(top * (1 + 1e-6), **point)


# SOLVERS
def test_gm_id_recovers_a_known_vgs(synthetic_set):
    vgs = np.array([0.45, 0.6, 0.7531, 0.98, 1.21])
    l, vds, vsb = 0.5, 0.5, 0.0
    current, gm = ekv(l, vsb, vds, vgs)
    solved = synthetic_set.nfet.lookup("vgs", l, vds, vsb, gm_id=gm / current)
    assert np.abs(solved - vgs).max() < 1e-3

    between = synthetic_set.nfet.lookup("vgs", 0.7, 0.8, 0.3, gm_id=gm / current)
    assert synthetic_set.nfet.lookup("gm_id", 0.7, 0.8, 0.3, vgs=between) == pytest.approx(gm / current, rel=1e-9)


def test_vgs_for_current_inverts_id(synthetic_set):
    rng = np.random.default_rng(7)
    l, vds, vsb, vgs = rng.uniform(0.2, 1.0, 50), rng.uniform(0.05, 1.0, 50), rng.uniform(0, 0.5, 50), rng.uniform(0.3, 1.4, 50)
    current = synthetic_set.nfet.lookup("id_w", l, vds, vsb, vgs=vgs)
    assert np.abs(synthetic_set.nfet.vgs_for_current(current, l, vds, vsb) - vgs).max() < 1e-9


def test_lookup_keeps_the_query_shape(synthetic_set):
    result = synthetic_set.device("nfet").lookup("ft", np.full((4, 5), 0.5), 0.5, np.zeros((1, 5)), vgs=0.9)
    assert result.shape == (4, 5)


# AGAINST NGSPICE
# Three 5 um fingers, 15 um in all. A single finger of another width sits elsewhere in the
# model's width dependence, which tables per um of one finger width do not follow.
FINGERS = 3
POINTS = {
    "nfet": [(0.4, 0.8125, 0.63, 0.0), (1.0, 1.0, 0.9, 0.3), (2.2, 0.67, 1.23, 0.2)],
    "pfet": [(0.4, 1.2125, 0.63, 0.0), (1.0, 1.2, 0.9, 0.3), (2.2, 1.07, 1.23, 0.2)],
}
PARAMETERS = ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


def real_tables() -> tables.TableSet:
    try:
        return tables.load("sky130", TT, ROOT / "build" / "tables")
    except MidtankError as error:
        pytest.fail(f"the ngspice checks need the real tables: {error}")


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory) -> dict[str, float]:
    lines = ["* gm/ID table check, one device per point", spice.header("sky130", TT)]
    names = []
    for device, points in POINTS.items():
        sign = 1 if device == "nfet" else -1
        for index, (length, vgs, vds, vsb) in enumerate(points):
            tag = f"{device[0]}{index}"
            lines += [
                f"VG{tag} g{tag} 0 {sign * vgs:g}",
                f"VD{tag} d{tag} 0 {sign * vds:g}",
                f"VB{tag} b{tag} 0 {-sign * vsb:g}",
                f"X{tag} d{tag} g{tag} 0 b{tag} {MODELS[device]} W=5 L={length:g} m={FINGERS} ad=1.45 as=1.45 pd=10.58 ps=10.58",
            ]
            names += [f"@m.x{tag}.m{MODELS[device]}[{name}]" for name in PARAMETERS]
    lines += [".control", "set num_threads=1", "op"] + [f"print {name}" for name in names] + [".endc", ".end", ""]
    output = spice.run("\n".join(lines), tmp_path_factory.mktemp("tables_op"), "op")
    return spice.values(output, names)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_lookup_matches_ngspice(operating_points, device):
    table = real_tables().device(device)
    width = 5.0 * FINGERS
    for index, (length, vgs, vds, vsb) in enumerate(POINTS[device]):
        found = {name: operating_points[f"@m.x{device[0]}{index}.m{MODELS[device]}[{name}]"] for name in PARAMETERS}
        expected = {
            "gm": found["gm"],
            "gds": found["gds"],
            "cgg": found["cgg"] + found["cgso"] + found["cgdo"] + found["cgbo"],
        }
        for name, value in expected.items():
            looked_up = float(table.lookup(name, length, vds, vsb, vgs=vgs)) * width
            assert looked_up == pytest.approx(value, rel=0.02), f"{device} {name} at L={length} VGS={vgs} VDS={vds} VSB={vsb}"
